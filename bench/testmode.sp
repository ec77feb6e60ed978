lumen test mode: vtest steps 0.3 V across Ct in phase 4, against a frame without the step

.param tint=40e-6
.param seq_tint={floor(tint*1e6+0.5)} seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=0 seq_test=1

* A tester steps vtest a fixed 4 us after the start sample, two clocks after
* ref1 closes again, so the step misses the start sample's three edges and
* the loop has 36 us of a 40 us phase 4 to settle. In the middle of phase 4
* it had 20 us, and the unit ratio at fast read 0.990 against about 1.006
* settled.
.param step_delay=4e-6
.param step_at={3.5e-6 + 30e-6 + seq_t3*1e-6 + step_delay}
.param step_size=0
.csparam step_at={step_at}

.include channel_rig.spice
.include sequencer.spice
xpd1 pd1 0 lumen_pd iph=0
xpd4 pd4 0 lumen_pd iph=0

* The step has a 1 us edge.
vtestsrc vtest_src 0 pwl(0 0.8 {step_at} 0.8 {step_at+1u} {0.8-step_size})

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out vtest ref1 trk1 trk2 clr rd xfer rst vdd test

* FRAME WITHOUT THE STEP
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
set dark_out = "$&step"
set dark_cds = "$&cds_step"
set dark_vo = "$&vo_t2"

* FRAME WITH THE STEP
alterparam step_size=0.3
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
set wr_singlescale
set wr_vecnames
wrdata testmode_wave.dat v(xdut.xcore.vo) v(xdut.cds) v(out) v(vtest)
if step_at < t1
  echo "step_before_t1 = 1"
  quit 1
end
meas tran ref1_close when v(ref1)=$&half rise=1 td=$&t1
if step_at < ref1_close
  echo "step_before_ref1_close = 1"
  quit 1
end
if step_at + 1e-6 > t2
  echo "step_after_t2 = 1"
  quit 1
end
meas tran vtest_before find v(vtest) at=$&t1
meas tran vtest_after find v(vtest) at=$&t2
let drive_step = vtest_before - vtest_after
let out_step = step - $dark_out
let cds_test_step = cds_step - $dark_cds
let vo_step = vo_t2 - $dark_vo
let step_error = 100 * abs(out_step / drive_step - 1)
let stack_gain = cds_test_step / vo_step
let follower_gain = out_step / cds_test_step
let unit_ratio = vo_step / drive_step
echo "drive_step_v = $&drive_step"
echo "out_step_v = $&out_step"
echo "unit_ratio = $&unit_ratio"
echo "stack_gain = $&stack_gain"
echo "follower_gain = $&follower_gain"
echo "step_error_pct = $&step_error"
.endc
.end
