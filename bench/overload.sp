lumen overload: a dark frame after a frame that drives vo to its rail, against a dark frame after a dark frame

.param tint=40e-6
.param seq_tint={floor(tint*1e6+0.5)} seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0
.param ibright=0
.param frame_period={(30 + seq_t3 + seq_tint - seq_trim + seq_t5) * 1e-6}

.include channel_rig.spice
.include sequencer.spice
xpd1 pd1 0 lumen_pd iph=0
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 0.8

* Ten times the top photocurrent (58 pA) through the whole first frame. It
* stops during the first frame's read, before the second frame resets.
.param first_end={3.5e-6 + frame_period}
.param light_off={first_end - 2e-6}
ilight pd1 0 pwl(0 {ibright} {light_off} {ibright} {light_off + 1e-6} 0)

.csparam second_end={first_end + frame_period + 8e-6}
.csparam first_end_time={first_end}

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd

* SECOND FRAME OF EACH RUN
set run = 0
repeat 2
  if $run = 1
    alterparam ibright=580e-12
    reset
  end
  tran 0.2u $&second_end 0 0.5u
  meas tran vo_peak_first max v(xdut.xcore.vo) from=0 to=$&first_end_time
  set frame_from = "$&first_end_time"
  .include measure_frame.spice
  if $run = 0
    set step_dark = "$&step"
    echo "dark_after_dark_v = $&step"
  else
    let vo_rail_gap = v(vdd)[0] - vo_peak_first
    echo "vo_peak_bright_v = $&vo_peak_first"
    echo "vo_rail_gap_v = $&vo_rail_gap"
    echo "dark_after_bright_v = $&step"
  end
  set run = 1
end

* RECOVERY
let recovery = 100 * abs(step - $step_dark) / 0.6
echo "recovery_pct = $&recovery"
.endc
.end
