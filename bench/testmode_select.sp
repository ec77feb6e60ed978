lumen test mode with a dark photodiode selected: the test step with each photodiode on x against the step with none

* The step falls 4 us after the start sample, as in the test frame. With a
* photodiode on x the loop's feedback factor falls to about a tenth and the
* step settles with about 9.4 us at fast, so phase 4 is 80 us long, which
* leaves about 8 time constants before t2.
.param tint=80e-6
.param seq_tint={floor(tint*1e6+0.5)} seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=0 seq_test=1
.param step_delay=4e-6
.param step_at={3.5e-6 + 30e-6 + seq_t3*1e-6 + step_delay}
.param step_size=0 chosen=0
.csparam step_at={step_at}

.include ../spice/lumen_channel.spice
.include photodiode.spice
.include sequencer.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefsrc vref_src 0 0.8
rref vref_src vref 1k
rtest vtest_src vtest 1k
ibias ibias 0 10n

* DARK PHOTODIODES
xpd1 pd1 0 lumen_pd iph=0
xpd2 pd2 0 lumen_pd iph=0
xpd3 pd3 0 lumen_pd iph=0
xpd4 pd4 0 lumen_pd iph=0

* FIXED SELECTION
* The sequencer selects no photodiode in test mode, so its select lines are
* left unconnected and photodiode number chosen is held on x for the whole
* frame (none at 0).
vchoose1 choose1_src 0 {chosen == 1 ? vdd : 0}
vchoose2 choose2_src 0 {chosen == 2 ? vdd : 0}
vchoose3 choose3_src 0 {chosen == 3 ? vdd : 0}
vchoose4 choose4_src 0 {chosen == 4 ? vdd : 0}
rchoose1 choose1_src choose1 1k
rchoose2 choose2_src choose2 1k
rchoose3 choose3_src choose3 1k
rchoose4 choose4_src choose4 1k

* CHANNEL AND ITS LOAD
xdut pd1 pd2 pd3 pd4 ibias vref vtest out rst choose1 choose2 choose3 choose4
+ ref1 trk1 trk2 clr xfer rd test vdd 0 lumen_channel
cload out 0 1p

* The step has a 1 us edge.
vtestsrc vtest_src 0 pwl(0 0.8 {step_at} 0.8 {step_at+1u} {0.8-step_size})

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out vtest ref1 trk1 trk2 clr rd xfer rst vdd test

* NO PHOTODIODE SELECTED
alterparam chosen=0
alterparam step_size=0
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
set dark_out = "$&step"
set dark_vo = "$&vo_t2"
alterparam step_size=0.3
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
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
let unit_ratio = (vo_t2 - $dark_vo) / drive_step
echo "out_step_0_v = $&out_step"
echo "unit_ratio_0 = $&unit_ratio"
set out_step_0 = "$&out_step"

* PD1 SELECTED
alterparam chosen=1
alterparam step_size=0
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
set dark_out = "$&step"
set dark_vo = "$&vo_t2"
alterparam step_size=0.3
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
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
let unit_ratio = (vo_t2 - $dark_vo) / drive_step
echo "out_step_1_v = $&out_step"
echo "unit_ratio_1 = $&unit_ratio"
set out_step_1 = "$&out_step"

* PD2 SELECTED
alterparam chosen=2
alterparam step_size=0
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
set dark_out = "$&step"
set dark_vo = "$&vo_t2"
alterparam step_size=0.3
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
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
let unit_ratio = (vo_t2 - $dark_vo) / drive_step
echo "out_step_2_v = $&out_step"
echo "unit_ratio_2 = $&unit_ratio"
set out_step_2 = "$&out_step"

* PD3 SELECTED
alterparam chosen=3
alterparam step_size=0
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
set dark_out = "$&step"
set dark_vo = "$&vo_t2"
alterparam step_size=0.3
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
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
let unit_ratio = (vo_t2 - $dark_vo) / drive_step
echo "out_step_3_v = $&out_step"
echo "unit_ratio_3 = $&unit_ratio"
set out_step_3 = "$&out_step"

* PD4 SELECTED
alterparam chosen=4
alterparam step_size=0
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
set dark_out = "$&step"
set dark_vo = "$&vo_t2"
alterparam step_size=0.3
reset
tran 0.1u $&seq_frame_end 0 0.5u
.include measure_frame.spice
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
let unit_ratio = (vo_t2 - $dark_vo) / drive_step
echo "out_step_4_v = $&out_step"
echo "unit_ratio_4 = $&unit_ratio"
set out_step_4 = "$&out_step"

* CHANGE AGAINST NO SELECTION
compose steps values $out_step_1 $out_step_2 $out_step_3 $out_step_4
let change = 100 * vecmax(abs(steps / $out_step_0 - 1))
echo "step_change_pct = $&change"
.endc
.end
