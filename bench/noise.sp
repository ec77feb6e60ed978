lumen output noise after CDS, dark, one phase at a time

.param iph=0 ldc=1e14
.include channel_rig.spice
.include controls_static.spice
xpd1 pd1 0 lumen_pd_linear iph={iph}
xpd4 pd4 0 lumen_pd_linear iph=0
vtestsrc vtest_src 0 dc 0.8 ac 1

* BENCH-ONLY DC PATHS
* Srst is open in every analysed phase, so x and vo have no DC level of their
* own. An inductor from vo to x closes the loop at DC and resonates with Cfb
* near 0.16 Hz, far under 1 kHz (1/tint), where the CDS weight is nil. The held
* nodes get noiseless resistors, so that their operating point is defined.
ldcamp xdut.xcore.vo xdut.xcore.x {ldc}
rdcp1 xdut.xcore.p1 vref 1e12 noisy=0
rdcp2 xdut.xcore.p2 vref 1e12 noisy=0
rdccds xdut.cds vref 1e12 noisy=0
rdcr1 xdut.xcore.r1 vref 1e12 noisy=0
rdcshield xdut.shield vref 1e12 noisy=0
rdcshold xdut.xbuf.shold vref 1e9 noisy=0
rdcfd xdut.xbuf.fd 0 1e6 noisy=0
rdcsrc xdut.xbuf.src vref 1e12 noisy=0
rdcout out vref 1e12 noisy=0
rdcbg xdut.xbuf.bg xdut.vbp1 1e11 noisy=0

* The noise bench holds no charge over time, and its levels come from the
* paths above. With gmin at 1e-15 S the operating point of the switch network
* does not converge, so ngspice's default stays here.
.option gmin=1e-12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* PHASE 3, C1 TRACKING VO
alterparam s_trk1=1
alterparam s_trk2=1
alterparam s_clr=1
alterparam s_rd=0
alterparam s_xfer=0
reset
op
let x_op = v(xdut.xcore.x)
let vo_op = v(xdut.xcore.vo)
echo "x_op_v = $&x_op"
echo "vo_op_v = $&vo_op"
noise v(xdut.xcore.p1) vtestsrc dec 20 1 1e9 1
set parts_file = t1.dat
.include noise_parts.spice
destroy all

* PHASE 4, C2 TRACKING VO UNTIL T2
* ref1 and trk1 are open, and the buffer is on before clr opens.
alterparam s_ref1=0
alterparam s_trk1=0
alterparam s_rd=1
reset
noise v(xdut.xcore.p2, xdut.cds) vtestsrc dec 20 1 1e9 1
set parts_file = t2.dat
.include noise_parts.spice
destroy all

* THE SAME WITH THE DC PATH TEN TIMES WEAKER
alterparam ldc=1e15
reset
noise v(xdut.xcore.p2, xdut.cds) vtestsrc dec 20 1 1e9 1
setplot noise1
let total = onoise_spectrum
wrdata t2_dc10.dat total
destroy all
alterparam ldc=1e14

* CLR OPENING
* clr opens with trk2 still closed, so its sample on cds sees C2 on vo.
reset
noise v(xdut.cds) vtestsrc dec 20 1 1e9
setplot noise1
let total = onoise_spectrum
wrdata clr.dat total
destroy all

* READ
alterparam s_ref1=1
alterparam s_trk2=0
alterparam s_clr=0
alterparam s_xfer=1
reset
noise v(out) vtestsrc dec 20 1 1e9
setplot noise1
let total = onoise_spectrum
wrdata buf.dat total
destroy all

* TEST MODE
* Phases 3 and 4 again with test set, so that Ct's far plate sits on vtest,
* first with no photodiode on x, as the sequencer runs test mode, then with
* the dark pd1 selected. The clr and read samples do not see x and are
* shared with the normal frame.
alterparam s_test=1
alterparam s_sel=0
alterparam s_ref1=1
alterparam s_trk1=1
alterparam s_trk2=1
alterparam s_clr=1
alterparam s_xfer=0
alterparam s_rd=0
reset
noise v(xdut.xcore.p1) vtestsrc dec 20 1 1e9 1
set parts_file = t1_test.dat
.include noise_parts.spice
destroy all
alterparam s_ref1=0
alterparam s_trk1=0
alterparam s_rd=1
reset
noise v(xdut.xcore.p2, xdut.cds) vtestsrc dec 20 1 1e9 1
set parts_file = t2_test.dat
.include noise_parts.spice
destroy all

alterparam s_sel=1
alterparam s_ref1=1
alterparam s_trk1=1
alterparam s_rd=0
reset
noise v(xdut.xcore.p1) vtestsrc dec 20 1 1e9 1
set parts_file = t1_test_pd.dat
.include noise_parts.spice
destroy all
alterparam s_ref1=0
alterparam s_trk1=0
alterparam s_rd=1
reset
noise v(xdut.xcore.p2, xdut.cds) vtestsrc dec 20 1 1e9 1
set parts_file = t2_test_pd.dat
.include noise_parts.spice
destroy all
.endc
.end
