lumen frame: a dark leading frame and one conversion through the sequencer, then again with phases 3 and 5 doubled

.param tint=1e-3 iph=5.8e-12
.param seq_tint={floor(tint*1e6+0.5)} seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0
.param cfb_nominal=10f
.param vo_headroom=0.44
.param lead_tint=40
.param lead_length={(30 + seq_t3 + lead_tint + seq_t5) * 1e-6}
.csparam tint={tint} iph={iph} cfb_nominal={cfb_nominal} vo_headroom={vo_headroom}
.csparam lead_end={3.5e-6 + lead_length}

.include channel_rig.spice
.include sequencer.spice
.param seq_tint_first={lead_tint}
xpd1 pd1 0 lumen_pd iph=0
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 0.8

* LIGHT
* The channel runs frame after frame, so the measured frame follows a short
* dark one. The light comes on in the measured frame's phase 1, while rst
* holds x.
ilight pd1 0 pwl(0 0 {3.5e-6 + lead_length + 5e-6} 0 {3.5e-6 + lead_length + 6e-6} {iph})

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd
* NORMAL AND DOUBLED RUNS
* Every analysis opens a new plot, so results that outlive a run are kept in
* shell variables.
set run = 0
repeat 2
  if $run = 1
    alterparam seq_t3=120
    alterparam seq_t5=30
    reset
  end
  let run_end = seq_frame_end + lead_end - 3.5e-6
  tran 0.2u $&run_end 0 0.5u
  let vtop = v(vdd)[0] - vo_headroom

  * Leading frame, dark
  .include measure_frame.spice
  if $run = 0
    set lead_normal = "$&step"
  end
  set lead_step = "$&step"

  * Measured frame
  set frame_from = "$&lead_end"
  .include measure_frame.spice
  unset frame_from
  let ideal = iph * (t2 - t1) / cfb_nominal
  if $run = 0
    set wr_singlescale
    set wr_vecnames
    wrdata frame_wave.dat v(xdut.xcore.vo) v(xdut.cds) v(out)
    set step_normal = "$&step"
    set peak_normal = "$&vo_peak"
    set vo_t1_normal = "$&vo_t1"
    set vo_t2_normal = "$&vo_t2"
    let read_length = xfer_fall - xfer_rise
    set read_normal = "$&read_length"
    let tint_us = (t2 - t1) * 1e6
    * A dark frame has no gain to check.
    let gain_error = 0
    let cds_gain_error = 0
    if ideal > 0
      let gain_error = 100 * abs(step / ideal - 1)
      let cds_gain_error = 100 * abs(cds_step / ideal - 1)
    end
    echo "tint_us = $&tint_us"
    echo "vo_t1_v = $&vo_t1"
    echo "vo_t2_v = $&vo_t2"
    echo "vo_peak_v = $&vo_peak"
    echo "vo_read_kick_v = $&vo_read_kick"
    echo "vo_top_v = $&vtop"
    echo "ideal_step_v = $&ideal"
    echo "cds_step_v = $&cds_step"
    echo "out_step_v = $&step"
    echo "out_ref_v = $&out_ref"
    echo "cds_gain_error_pct = $&cds_gain_error"
    echo "gain_error_pct = $&gain_error"
  end
  set run = 1
end

* READ OF THE DOUBLED RUN AT THE NORMAL LENGTH
* Doubling phase 5 leaves both samples alone and only reads later, so out
* at the normal read length splits the change into its phase 3 and phase 5
* parts.
let at_normal_read = xfer_rise + $read_normal - 0.2e-6
meas tran out_normal_read find v(out) at=$&at_normal_read
let read_change_mv = 1000 * (out_normal_read - out_result)

* SETTLING
let settle = 100 * abs(step - $step_normal) / 0.6
if $peak_normal > vtop - 0.1
  let settle = 100
end
if vo_peak > vtop - 0.1
  let settle = 100
end
echo "out_step_doubled_v = $&step"
echo "vo_peak_doubled_v = $&vo_peak"
echo "settle_pct = $&settle"

* SAMPLING LEVEL
* The doubled phase 3 raises both samples by the ramp it adds. The dark
* leading frame moves its samples by a few millivolts only, so its change is
* taken as the part that does not depend on the level, and what is left of
* the phase 3 part, per volt of the shift, is the level sensitivity. The
* budget is 0.5 mV per volt plus 0.15% of the result per volt.
let level_shift = 0.5 * ((vo_t1 - $vo_t1_normal) + (vo_t2 - $vo_t2_normal))
let step_change = step - $step_normal
let level_shift_mv = 1000 * level_shift
let step_change_mv = 1000 * step_change
let fixed_change_mv = 1000 * ($lead_step - $lead_normal)
let phase3_change_mv = step_change_mv - read_change_mv
* A dark frame has no shift to divide by.
let level_mv_per_v = 0
let level_pct_per_v = 0
if abs(level_shift) > 1e-4
  let level_mv_per_v = (phase3_change_mv - fixed_change_mv) / level_shift
  let level_pct_per_v = 0.1 * level_mv_per_v / $step_normal
end
let level_budget_mv_per_v = 0.5 + 1.5 * $step_normal
echo "level_shift_mv = $&level_shift_mv"
echo "step_change_mv = $&step_change_mv"
echo "read_change_mv = $&read_change_mv"
echo "phase3_change_mv = $&phase3_change_mv"
echo "fixed_change_mv = $&fixed_change_mv"
echo "level_mv_per_v = $&level_mv_per_v"
echo "level_pct_per_v = $&level_pct_per_v"
echo "level_budget_mv_per_v = $&level_budget_mv_per_v"
.endc
.end
