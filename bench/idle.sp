lumen supply current with the buffer off, and average power over a 1 ms frame with its read

.param seq_tint=1000 seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0

.include channel_rig.spice
.include sequencer.spice
xpd1 pd1 0 lumen_pd iph=0
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 0.8

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd i(vdd)
* Run into the second frame to find its start.
let idle_end = seq_frame_end + 14e-6
tran 0.2u $&idle_end 0 0.5u
.include measure_frame.spice
* rst is high from the sequencer's reset into the first frame, so the frame
* is taken from one rise of trk1, in phase 2, to the next.
let trk1_rise = -1
let trk1_rise2 = -1
meas tran trk1_rise when v(trk1)=$&half rise=1
meas tran trk1_rise2 when v(trk1)=$&half rise=2
if trk1_rise2 < 0
  echo "second_frame_missing = 1"
  quit 1
end

* Phase 4 with the buffer off, clear of the edges at t1 and t2.
let quiet_from = t1 + 100e-6
let quiet_to = t2 - 100e-6
meas tran idle_current avg i(vdd) from=$&quiet_from to=$&quiet_to
let ivdd = -1e9 * idle_current
echo "ivdd_na = $&ivdd"

* One whole frame.
meas tran frame_current avg i(vdd) from=$&trk1_rise to=$&trk1_rise2
let frame_power = -1e9 * frame_current * v(vdd)[0]
let frame_us = 1e6 * (trk1_rise2 - trk1_rise)
echo "frame_period_us = $&frame_us"
echo "frame_power_nw = $&frame_power"
.endc
.end
