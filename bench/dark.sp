lumen dark signal: dark frames of 1 ms and 40 us, and the kit photodiode's case

.param seq_tint=1000 seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0
.csparam frame_length={(30 + seq_t3 + seq_tint - seq_trim + seq_t5) * 1e-6}

.include channel_rig.spice
.include sequencer.spice
xpd1 pd1 0 lumen_pd iph=0
xpd4 pd4 0 lumen_pd_kit iph=0
vtestsrc vtest_src 0 0.8

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd

* LEADING FRAMES
* A frame that follows a frame is the channel's normal state, so each figure
* is read in the second frame of its run, and the rise of vo is printed for
* both 1 ms frames to show that the start has settled.

* The fixed offset of the switches is taken out with a 40 us frame, and the
* difference is scaled to 1 ms.
alterparam seq_tint=40
reset
let lead = 1
let run_end = seq_frame_end + lead * frame_length
let from = 3.5u + lead * frame_length - 1u
set frame_from = "$&from"
tran 0.2u $&run_end 0 0.5u
.include measure_frame.spice
set short_step = "$&step"
set short_tint = "$&t2"
set short_t1 = "$&t1"
let dark_40us_mv = 1e3 * step
echo "dark_40us_mv = $&dark_40us_mv"

* BENCH PHOTODIODE, 1 MS
alterparam seq_tint=1000
reset
let lead = 1
let run_end = seq_frame_end + lead * frame_length
let from = 3.5u + lead * frame_length - 1u
set frame_from = "$&from"
tran 0.2u $&run_end 0 0.5u
.include measure_frame.spice
let scale = 1e-3 / ((t2 - t1) - ($short_tint - $short_t1))
set frame_scale = "$&scale"
let signal = 1e3 * abs(step - $short_step) * scale
let dark_1ms_mv = 1e3 * step
echo "dark_1ms_mv = $&dark_1ms_mv"
echo "signal_mv = $&signal"

* EACH 1 MS FRAME
* vo in reset and the rise of vo from t1 to t2 in every frame of the run
let frame = 0
while frame <= lead
  let from = 3.5u + frame * frame_length - 1u
  set frame_from = "$&from"
  .include measure_frame.spice
  let at_reset = rst_fall - 0.5u
  meas tran vo_reset find v(xdut.xcore.vo) at=$&at_reset
  let rise = 1e3 * (vo_t2 - vo_t1)
  set index = "$&frame"
  echo "frame{$index}_vo_reset_v = $&vo_reset"
  echo "frame{$index}_rise_mv = $&rise"
  let frame = frame + 1
end

* KIT PHOTODIODE, 1 MS
* The fourth input carries the kit's photodiode device. Its leakage is
* picoamperes, far above the drift of vg, so its first frame is read.
alterparam seq_mask=8
reset
set frame_from = "0"
tran 0.2u $&seq_frame_end 0 0.5u
.include measure_frame.spice
let kit = 1e3 * abs(step - $short_step) * $frame_scale
echo "kit_pd_mv = $&kit"
* The kit model leaks picoamps at 70 C, so vo may reach its rail here.
echo "kit_pd_vo_peak_v = $&vo_peak"
.endc
.end
