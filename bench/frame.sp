lumen frame: a dark leading frame and one conversion through the sequencer, then again with phases 3 and 5 doubled

.param tint=1e-3 iph=5.8e-12
.param seq_tint={floor(tint*1e6+0.5)} seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0
.param cfb_nominal=10f
.param range_gain_min_db=70 range_x_floor=20e-6
.param lead_tint=40
.param lead_length={(30 + seq_t3 + lead_tint + seq_t5) * 1e-6}
.csparam tint={tint} iph={iph} cfb_nominal={cfb_nominal} range_gain_min_db={range_gain_min_db} range_x_floor={range_x_floor}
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
save v(xdut.xcore.vo) v(xdut.xcore.x) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd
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

  * Leading frame, dark
  .include measure_frame.spice
  if $run = 0
    set lead_normal = "$&step"
  end
  set lead_step = "$&step"
  set lead_t1 = "$&t1"
  set lead_t2 = "$&t2"

  * Measured frame
  set frame_from = "$&lead_end"
  .include measure_frame.spice
  unset frame_from

  * RANGE
  * The amplifier's range is judged by what x does over the last quarter of
  * the integration, up to t2. In gain x moves by vo's rise over the gain,
  * and at the top of the range it runs away. In range the frames see some
  * 82 dB there, a few dB under the amplifier bench's DC gain. Near the top
  * the gain falls 20 dB in about 60 mV of vo, so the check trips at 70 dB,
  * some 30 mV above the 80 dB top. In a 40 us frame x still settles from
  * the charge that ref1 and trk1 leave on vo at t1 (x falls some 0.1 mV
  * over the last quarter at 5.8 pA), which would read as lost gain. That
  * charge does not depend on the light, so the same window of the dark
  * leading frame, which has the same phase 4, is taken off where the window
  * lies within it. A frame with little light barely moves vo, and x still
  * drifts by a few microvolts far below the top (5 uV over the last
  * quarter of a 1 ms frame at 0.58 pA at tt), so x may fall by
  * range_x_floor whatever vo does. A frame over the top loses 100 uV or
  * more there.
  let range_from = t2 - 0.25 * (t2 - t1)
  let range_to = t2 - 0.1e-6
  meas tran x_from find v(xdut.xcore.x) at=$&range_from
  meas tran x_to find v(xdut.xcore.x) at=$&range_to
  meas tran vo_from find v(xdut.xcore.vo) at=$&range_from
  meas tran vo_to find v(xdut.xcore.vo) at=$&range_to
  let lead_x_fall = 0
  let lead_from = $lead_t1 + (range_from - t1)
  let lead_to = $lead_t1 + (range_to - t1)
  if lead_to < $lead_t2
    meas tran lead_x_from find v(xdut.xcore.x) at=$&lead_from
    meas tran lead_x_to find v(xdut.xcore.x) at=$&lead_to
    let lead_x_fall = lead_x_from - lead_x_to
  end
  let x_fall_raw = x_from - x_to
  let x_fall = x_fall_raw - lead_x_fall
  * The loop's recovery from C1 leaving vo raises x in both runs alike, and
  * can hide a fall of x in a short frame. The doubled run is therefore
  * also judged against the normal run over the same window, where the
  * recovery drops out and what is left is the gain lost with the level.
  if $run = 0
    set x_fall_normal = "$&x_fall_raw"
  else
    let x_fall_pair = x_fall_raw - $x_fall_normal
    if x_fall_pair > x_fall
      let x_fall = x_fall_pair
    end
  end
  let vo_rise = vo_to - vo_from
  let x_allowed = vo_rise / 10 ^ (range_gain_min_db / 20)
  if x_allowed < range_x_floor
    let x_allowed = range_x_floor
  end
  let out_of_range = 0
  if x_fall > x_allowed
    let out_of_range = 1
  end
  let range_gain = 120
  if x_fall > 0
    let range_gain = 0
    if vo_rise > 1e-6 * x_fall
      let range_gain = 20 * log10(vo_rise / x_fall)
    end
    if range_gain > 120
      let range_gain = 120
    end
  end
  * vo's own rise between the samples, read just before ref1 and clr open
  let before_t1 = t1 - 0.1e-6
  let before_t2 = t2 - 0.1e-6
  meas tran vo_before_t1 find v(xdut.xcore.vo) at=$&before_t1
  meas tran vo_before_t2 find v(xdut.xcore.vo) at=$&before_t2
  let vo_swing = vo_before_t2 - vo_before_t1

  let ideal = iph * (t2 - t1) / cfb_nominal
  if $run = 0
    set wr_singlescale
    set wr_vecnames
    wrdata frame_wave.dat v(xdut.xcore.vo) v(xdut.cds) v(out)
    set step_normal = "$&step"
    set vo_t1_normal = "$&vo_t1"
    set vo_t2_normal = "$&vo_t2"
    set swing_normal = "$&vo_swing"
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
    echo "range_gain_db = $&range_gain"
    set range_normal = "$&out_of_range"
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
if $range_normal = 1
  let settle = 100
end
if out_of_range = 1
  let settle = 100
end
echo "out_step_doubled_v = $&step"
echo "vo_peak_doubled_v = $&vo_peak"
echo "range_gain_doubled_db = $&range_gain"
echo "settle_pct = $&settle"

* LAG AND SAMPLING LEVEL
* The doubled phase 3 changes two things. The loop's lag from the start of
* the ramp has longer to settle before t1, which vo itself shows as a larger
* rise between the samples, and both samples are taken higher by the ramp
* that phase 3 adds. The first is the loop's part, carried to out with the
* frame's own gain from vo's rise to out. The dark leading frame moves its
* samples by a few millivolts only, so its change is taken as the part that
* does not depend on the level. What is left of the phase 3 part, per volt of
* the shift, is what the sampling network adds with the level. Its budget is
* 0.5 mV per volt plus 0.15% of the result per volt.
let level_shift = 0.5 * ((vo_t1 - $vo_t1_normal) + (vo_t2 - $vo_t2_normal))
let step_change = step - $step_normal
let level_shift_mv = 1000 * level_shift
let step_change_mv = 1000 * step_change
let fixed_change_mv = 1000 * ($lead_step - $lead_normal)
let phase3_change_mv = step_change_mv - read_change_mv
let swing_change_mv = 1000 * (vo_swing - $swing_normal)
* A dark frame has no gain from vo to out to read, and its lag is nil.
let lag_change_mv = 0
if abs($swing_normal) > 1e-3
  let lag_change_mv = swing_change_mv * $step_normal / $swing_normal
end
* A dark frame has no shift to divide by.
let level_mv_per_v = 0
let level_pct_per_v = 0
if abs(level_shift) > 1e-4
  let level_mv_per_v = (phase3_change_mv - fixed_change_mv - lag_change_mv) / level_shift
  let level_pct_per_v = 0.1 * level_mv_per_v / $step_normal
end
let level_budget_mv_per_v = 0.5 + 1.5 * $step_normal
echo "level_shift_mv = $&level_shift_mv"
echo "step_change_mv = $&step_change_mv"
echo "read_change_mv = $&read_change_mv"
echo "phase3_change_mv = $&phase3_change_mv"
echo "fixed_change_mv = $&fixed_change_mv"
echo "vo_swing_change_mv = $&swing_change_mv"
echo "lag_change_mv = $&lag_change_mv"
echo "level_mv_per_v = $&level_mv_per_v"
echo "level_pct_per_v = $&level_pct_per_v"
echo "level_budget_mv_per_v = $&level_budget_mv_per_v"
.endc
.end
