lumen model: extracted core with its bias and buffer, a leading frame and a measured frame on fixed control edges

.param t3=60u tint=100u ilit=0 run_temp=-273 step_size=0 sel_on=1 frames=1
.param lead_t2=130u fb={lead_t2+15u}
.param tr={fb+10u} tf={tr+20u} t1={tf+t3} t2={t1+tint} tstep={t1+50u}
.param per={t3+tint+45u} fb1={t2+15u} fb2={fb1+per}
.param tend={t2+(frames-1)*per+20u}
.csparam t1={t1} t2={t2} tf={tf} tstep={tstep} tend={tend} run_temp={run_temp}
.csparam frames={frames} per={per}

.include $ROOT/bench/channel_rig.spice
xpd1 pd1 0 lumen_pd iph=0
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 pwl(0 0.8 {tstep} 0.8 {tstep+1u} {0.8-step_size})

* PHOTOCURRENT
* Switched in during the measured frame's reset.
ilit pd1 0 pwl(0 0 {tr+5u} 0 {tr+5u+1n} {ilit})

* CONTROLS
* Two frames on the sequencer's edges: a dark leading frame of 40 us, which
* starts from the operating point and leaves the buffer's shield hold and the
* bias at the levels that every later frame starts from, and the measured
* frame with t3 = 60 and tint clocks. Each control goes through 1 kOhm into
* 5 fF. rst is also high for the first microsecond, because with x floating
* the operating point fails at slow and the amplifier starts on its rail.
* Test mode is on from phase 2 of the leading frame, and the test frame
* steps vtest down by step_size in phase 4 with a 1 us edge. The test frame
* selects no photodiode (sel_on = 0), as the sequencer does in test mode.
* With frames = 3 the measured frame is followed by two more of the same
* length, one period (per) apart, with the sequencer's read between them.
vrst rst_src 0 pwl(0 {vdd} 1u {vdd} {1u+1n} 0 10u 0 {10u+1n} {vdd} 30u {vdd} {30u+1n} 0
+ {tr} 0 {tr+1n} {vdd} {tf} {vdd} {tf+1n} 0
+ {tr+per} 0 {tr+per+1n} {vdd} {tf+per} {vdd} {tf+per+1n} 0
+ {tr+2*per} 0 {tr+2*per+1n} {vdd} {tf+2*per} {vdd} {tf+2*per+1n} 0)
vtrk1 trk1_src 0 pwl(0 0 10u 0 {10u+1n} {vdd} 91u {vdd} {91u+1n} 0
+ {tr} 0 {tr+1n} {vdd} {t1+1u} {vdd} {t1+1u+1n} 0
+ {tr+per} 0 {tr+per+1n} {vdd} {t1+per+1u} {vdd} {t1+per+1u+1n} 0
+ {tr+2*per} 0 {tr+2*per+1n} {vdd} {t1+2*per+1u} {vdd} {t1+2*per+1u+1n} 0)
vref1 ref1_src 0 pwl(0 {vdd} 90u {vdd} {90u+1n} 0 92u 0 {92u+1n} {vdd}
+ {t1} {vdd} {t1+1n} 0 {t1+2u} 0 {t1+2u+1n} {vdd}
+ {t1+per} {vdd} {t1+per+1n} 0 {t1+per+2u} 0 {t1+per+2u+1n} {vdd}
+ {t1+2*per} {vdd} {t1+2*per+1n} 0 {t1+2*per+2u} 0 {t1+2*per+2u+1n} {vdd})
vsel1 sel1_src 0 pwl(0 0 12u 0 {12u+1n} {sel_on*vdd})
vtrk2 trk2_src 0 pwl(0 {vdd} {lead_t2+1u} {vdd} {lead_t2+1u+1n} 0 {fb+1u} 0 {fb+1u+1n} {vdd}
+ {t2+1u} {vdd} {t2+1u+1n} 0 {fb1+1u} 0 {fb1+1u+1n} {vdd}
+ {t2+per+1u} {vdd} {t2+per+1u+1n} 0 {fb2+1u} 0 {fb2+1u+1n} {vdd}
+ {t2+2*per+1u} {vdd} {t2+2*per+1u+1n} 0)
vclr clr_src 0 pwl(0 {vdd} {lead_t2} {vdd} {lead_t2+1n} 0 {fb+1u} 0 {fb+1u+1n} {vdd}
+ {t2} {vdd} {t2+1n} 0 {fb1+1u} 0 {fb1+1u+1n} {vdd}
+ {t2+per} {vdd} {t2+per+1n} 0 {fb2+1u} 0 {fb2+1u+1n} {vdd}
+ {t2+2*per} {vdd} {t2+2*per+1n} 0)
vxfer xfer_src 0 pwl(0 {vdd} 6u {vdd} {6u+1n} 0 {lead_t2+3u} 0 {lead_t2+3u+1n} {vdd}
+ {fb+6u} {vdd} {fb+6u+1n} 0 {t2+3u} 0 {t2+3u+1n} {vdd}
+ {fb1+6u} {vdd} {fb1+6u+1n} 0 {t2+per+3u} 0 {t2+per+3u+1n} {vdd}
+ {fb2+6u} {vdd} {fb2+6u+1n} 0 {t2+2*per+3u} 0 {t2+2*per+3u+1n} {vdd})
vrd rd_src 0 pwl(0 {vdd} 6u {vdd} {6u+1n} 0 {lead_t2-8u} 0 {lead_t2-8u+1n} {vdd}
+ {fb+6u} {vdd} {fb+6u+1n} 0 {t2-8u} 0 {t2-8u+1n} {vdd}
+ {fb1+6u} {vdd} {fb1+6u+1n} 0 {t2+per-8u} 0 {t2+per-8u+1n} {vdd}
+ {fb2+6u} {vdd} {fb2+6u+1n} 0 {t2+2*per-8u} 0 {t2+2*per-8u+1n} {vdd})
vtestc test_src 0 pwl(0 0 13u 0 {13u+1n} {vdd})
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
rrst rst_src rst 1k
crst rst 0 5f
rtrk1 trk1_src trk1 1k
ctrk1 trk1 0 5f
rref1 ref1_src ref1 1k
cref1 ref1 0 5f
rsel1 sel1_src sel1 1k
csel1 sel1 0 5f
rtrk2 trk2_src trk2 1k
ctrk2 trk2 0 5f
rclr clr_src clr 1k
cclr clr 0 5f
rxfer xfer_src xfer 1k
cxfer xfer 0 5f
rrd rd_src rd 1k
crd rd 0 5f
rtestc test_src test 1k
ctestc test 0 5f

* BENCH-ONLY DC PATH
* The buffer's bias hold floats while rd is high, as it is at the operating
* point, and would start at the shunt's 0 V and pull vbp1 down by about
* 0.18 V when rd first falls, from which the load gate's filter takes
* milliseconds to recover. 1e11 Ohm gives it the level it samples, as in the
* buffer bench.
rhold xdut.xbuf.bg xdut.vbp1 1e11 noisy=0

.include $ROOT/bench/held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.cds) v(out) v(vref)
if run_temp > -100
  option temp = $&run_temp
end
tran 0.2u $&tend 0 0.2u
let at_reset = tf - 0.5u
let at_early = t1 + 50u
let at_late = t2 - 1u
let at_read = t2 + 15u
meas tran vo_reset find v(xdut.xcore.vo) at=$&at_reset
meas tran vo_t1 find v(xdut.xcore.vo) at=$&t1
meas tran vo_early find v(xdut.xcore.vo) at=$&at_early
meas tran vo_late find v(xdut.xcore.vo) at=$&at_late
meas tran vo_t2 find v(xdut.xcore.vo) at=$&t2
meas tran cds_read find v(xdut.cds) at=$&at_read
meas tran out_read find v(out) at=$&at_read
meas tran vref_read find v(vref) at=$&at_read

* EACH FRAME
* vo in reset, at t1 and at t2 of every frame, so that a drift of vg from
* frame to frame shows beside the rise.
let frame = 0
while frame < frames
  let at_frame_reset = tf - 0.5u + frame * per
  let at_frame_t1 = t1 + frame * per
  let at_frame_t2 = t2 + frame * per
  meas tran frame_vo_reset find v(xdut.xcore.vo) at=$&at_frame_reset
  meas tran frame_vo_t1 find v(xdut.xcore.vo) at=$&at_frame_t1
  meas tran frame_vo_t2 find v(xdut.xcore.vo) at=$&at_frame_t2
  set index = "$&frame"
  echo "frame{$index}_vo_reset = $&frame_vo_reset"
  echo "frame{$index}_vo_t1 = $&frame_vo_t1"
  echo "frame{$index}_vo_t2 = $&frame_vo_t2"
  let frame = frame + 1
end
.endc
.end
