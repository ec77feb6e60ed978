lumen model: frames through the sequencer with a photocurrent step from frame step_frame on

.param tint=40 frames=3 step_frame=2 iph_first=0 iph_next=58p
.param seq_tint={tint} seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0
.param frame_length={(30 + seq_t3 + seq_tint - seq_trim + seq_t5) * 1e-6}
.param step_at={3.5e-6 + step_frame * frame_length + 15e-6}
.csparam frames={frames} frame_length={frame_length} run_end={3.5e-6 + frames * frame_length + 8e-6}

.include $ROOT/bench/channel_rig.spice
.include $ROOT/bench/sequencer.spice
xpd1 pd1 0 lumen_pd iph={iph_first}
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 0.8

* PHOTOCURRENT STEP
* The photocurrent of frame step_frame (counted from 0) is switched in
* during its reset, so it is constant from rst falling to the end sample.
istep pd1 0 pwl(0 0 {step_at} 0 {step_at + 1n} {iph_next - iph_first})

.include $ROOT/bench/held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd
tran 0.2u $&run_end 0 0.5u
set frame = 0
repeat $&frames
  let from = 3.5u + $frame * frame_length - 1u
  set frame_from = "$&from"
  .include $ROOT/bench/measure_frame.spice
  echo "frame{$frame}_out = $&out_result"
  echo "frame{$frame}_vo_t1 = $&vo_t1"
  echo "frame{$frame}_vo_t2 = $&vo_t2"
  echo "frame{$frame}_vo_peak = $&vo_peak"
  let tint_s = t2 - t1
  echo "frame{$frame}_tint_s = $&tint_s"
  let next = $frame + 1
  set frame = "$&next"
end
.endc
.end
