lumen frame: one conversion through the sequencer, then again with phases 3 and 5 doubled

.param tint=1e-3 iph=5.8e-12
.param seq_tint={floor(tint*1e6+0.5)} seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0
.param cfb_nominal=10f
.param vo_headroom=0.44
.csparam tint={tint} iph={iph} cfb_nominal={cfb_nominal} vo_headroom={vo_headroom}

.include channel_rig.spice
.include sequencer.spice
xpd1 pd1 0 lumen_pd iph={iph}
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 0.8

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd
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
  tran 0.2u $&seq_frame_end 0 0.5u
  let vtop = v(vdd)[0] - vo_headroom
  .include measure_frame.spice
  let ideal = iph * (t2 - t1) / cfb_nominal
  if $run = 0
    set wr_singlescale
    set wr_vecnames
    wrdata frame_wave.dat v(xdut.xcore.vo) v(xdut.cds) v(out)
    set step_normal = "$&step"
    set peak_normal = "$&vo_peak"
    set vo_t1_normal = "$&vo_t1"
    set vo_t2_normal = "$&vo_t2"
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
* The doubled phase 3 raises both samples by the ramp it adds, so the
* change of the result per volt of that shift is its level sensitivity.
* The budget is 0.5 mV per volt plus 0.15% of the result per volt.
let level_shift = 0.5 * ((vo_t1 - $vo_t1_normal) + (vo_t2 - $vo_t2_normal))
let step_change = step - $step_normal
let level_shift_mv = 1000 * level_shift
let step_change_mv = 1000 * step_change
* A dark frame has no shift to divide by.
let level_mv_per_v = 0
let level_pct_per_v = 0
if abs(level_shift) > 1e-4
  let level_mv_per_v = 1000 * step_change / level_shift
  let level_pct_per_v = 100 * step_change / ($step_normal * level_shift)
end
let level_budget_mv_per_v = 0.5 + 1.5 * $step_normal
echo "level_shift_mv = $&level_shift_mv"
echo "step_change_mv = $&step_change_mv"
echo "level_mv_per_v = $&level_mv_per_v"
echo "level_pct_per_v = $&level_pct_per_v"
echo "level_budget_mv_per_v = $&level_budget_mv_per_v"
.endc
.end
