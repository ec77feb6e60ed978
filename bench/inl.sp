lumen linearity: one 1 ms frame at photocurrent iph, a point of the sweep

.param iph=0
.param seq_tint=1000 seq_trim=0 seq_t3=60 seq_t5=15 seq_mask=1 seq_test=0
.param cfb_nominal=10f
.csparam iph={iph} cfb_nominal={cfb_nominal}

.include channel_rig.spice
.include sequencer.spice
xpd1 pd1 0 lumen_pd iph={iph}
xpd4 pd4 0 lumen_pd iph=0
vtestsrc vtest_src 0 0.8

.include held_charge.spice

.control
save v(xdut.xcore.vo) v(xdut.vbp1) ibias v(xdut.vbp2) v(xdut.xbias.lg) v(xdut.cds) out ref1 trk1 trk2 clr rd xfer rst vdd
tran 0.2u $&seq_frame_end 0 0.5u
.include measure_frame.spice
let ideal_step = iph * (t2 - t1) / cfb_nominal
echo "ideal_step_v = $&ideal_step"
echo "out_step_v = $&step"
echo "vo_peak_v = $&vo_peak"
.endc
.end
