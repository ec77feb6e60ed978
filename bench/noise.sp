lumen output noise after CDS, dark, one phase at a time

.param iph=0 ldc=1e14
.param rshot_x=1e30 rshot_pd1=1e30 rshot_p1=1e30 gamma_cds=1 bg_probe=0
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

* The buffer's current source holds its gate bg from the rise of rd through
* the read, so that hold is taken apart with its own switch (HOLD OF BG), and
* this probe gives the gain from bg to out in the read.
ibgprobe 0 xdut.xbuf.bg dc 0 ac {bg_probe}

* JUNCTION SHOT NOISE
* BSIM4 in ngspice gives the drain and source junctions no shot noise. Each
* source below copies the noise current of a resistor, shorted by 0 V, onto
* its node, so it carries no DC current. The control section sizes each
* resistor to 2kT/(qI) for the gross junction current I of that node.
.subckt lumen_shot k params: r=1e30
rshot shot 0 {r}
vshot shot 0 0
fshot k 0 vshot 1
.ends lumen_shot
xshotx xdut.xcore.x lumen_shot r={rshot_x}
xshotpd1 pd1 lumen_shot r={rshot_pd1}
xshotp1 xdut.xcore.p1 lumen_shot r={rshot_p1}

* END SAMPLE
* clr opens at t2 with trk2 still closed, and trk2 opens a clock later, so p2
* takes back the charge that cds keeps. Returned through the stack, the end
* sample is cds - gamma p2 with unit weight, where gamma = C2 / (C2 + the
* rest of cds's load, the follower's gate among it).
bsample2 sample2 0 v = v(xdut.cds) - {gamma_cds} * v(xdut.xcore.p2)

* The noise bench holds no charge over time, and its levels come from the
* paths above. With gmin at 1e-15 S the operating point of the switch network
* does not converge, so ngspice's default stays here. The control section
* reads it back as $gmin to take it off the junction currents.
.option gmin=1e-12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
set tcl = 'source $ROOT/scripts/measure.tcl'

* JUNCTION CURRENTS
* Each junction's current is read at the operating point and gross sums are
* taken by terminal in this run's netlist. x and the selected line pd1 take
* phase 4, the integration whose charge the result keeps. p1 takes phase 3,
* where it sits at vo, the level that it holds from t1 to the read; in phase
* 4 the bench's DC path would pull it to vref instead.
set fets = ( `echo "$tcl; foreach fet [measure::fets cells.spice lumen_core xdut.xcore] { puts [dict get [set fet] device] }" | tclsh` )
alterparam s_ref1=0
alterparam s_trk1=0
alterparam s_rd=1
reset
op
set op_file = op_phase4.txt
.include junction_points.spice
let temp_k = @r.xshotx.rshot[temp] + 273.15
set junction_x = `echo "$tcl; puts [measure::junction_gross [measure::junctions op_phase4.txt cells.spice lumen_core x $gmin xdut.xcore]]" | tclsh`
set junction_pd1 = `echo "$tcl; puts [measure::junction_gross [measure::junctions op_phase4.txt cells.spice lumen_core pd1 $gmin xdut.xcore]]" | tclsh`
let rshot_x = 2 * 1.380649e-23 * temp_k / (1.602176634e-19 * $junction_x)
let rshot_pd1 = 2 * 1.380649e-23 * temp_k / (1.602176634e-19 * $junction_pd1)
alterparam rshot_x=$&rshot_x
alterparam rshot_pd1=$&rshot_pd1
let pd_dark = @b.xpd1.xcurrent.bdark[i]

* The post checks these against its own sums, because a failed look-up
* leaves ngspice with an empty value and no error.
echo "gmin = $gmin" > bench_values.txt
echo "temp_k = $&temp_k" >> bench_values.txt
echo "pd_dark = $&pd_dark" >> bench_values.txt
echo "rshot_x = $&rshot_x" >> bench_values.txt
echo "rshot_pd1 = $&rshot_pd1" >> bench_values.txt
destroy all

alterparam s_ref1=1
alterparam s_trk1=1
alterparam s_rd=0
reset
op
set op_file = op_phase3.txt
.include junction_points.spice
set junction_p1 = `echo "$tcl; puts [measure::junction_gross [measure::junctions op_phase3.txt cells.spice lumen_core p1 $gmin xdut.xcore]]" | tclsh`
let rshot_p1 = 2 * 1.380649e-23 * (@r.xshotx.rshot[temp] + 273.15) / (1.602176634e-19 * $junction_p1)
set p1_source = "$&rshot_p1"
echo "rshot_p1 = $p1_source" >> bench_values.txt
echo "junction sources: x $junction_x A, pd1 $junction_pd1 A, p1 $junction_p1 A"
destroy all

* LOAD ON CDS
* Right after t2, clr is open, trk2 closed and the buffer on. Test mode
* moves vo through Ct, and cds follows p2 by gamma.
alterparam s_ref1=0
alterparam s_trk1=0
alterparam s_rd=1
alterparam s_clr=0
alterparam s_test=1
reset
ac lin 1 1e3 1e3
let gamma = mag(v(xdut.cds) / v(xdut.xcore.p2))
echo "gamma_cds = $&gamma"
echo "gamma_cds = $&gamma" >> bench_values.txt
alterparam gamma_cds=$&gamma
destroy all
set clr_fets = ( `echo "$tcl; puts [measure::devices_at cells.spice lumen_core clr g xdut.xcore]" | tclsh` )

* PHASE 3, C1 TRACKING VO
* C1's start sample is taken on its fixed plate r1 when ref1 opens, so the
* charge it holds is C1 (p1 - r1).
alterparam s_ref1=1
alterparam s_trk1=1
alterparam s_trk2=1
alterparam s_clr=1
alterparam s_rd=0
alterparam s_xfer=0
alterparam s_test=0
reset
op
let x_op = v(xdut.xcore.x)
let vo_op = v(xdut.xcore.vo)
echo "x_op_v = $&x_op"
echo "vo_op_v = $&vo_op"
noise v(xdut.xcore.p1, xdut.xcore.r1) vtestsrc dec 20 1 1e9 1
set parts_file = t1.dat
.include noise_parts.spice
destroy all

* PHASE 4, C2 TRACKING VO UNTIL T2
* ref1 and trk1 are open, and the buffer is on before clr opens.
alterparam s_ref1=0
alterparam s_trk1=0
alterparam s_rd=1
reset
noise v(sample2) vtestsrc dec 20 1 1e9 1
set parts_file = t2.dat
.include noise_parts.spice
destroy all

* THE SAME WITH THE DC PATH TEN TIMES WEAKER
alterparam ldc=1e15
reset
noise v(sample2) vtestsrc dec 20 1 1e9 1
setplot noise1
let total = onoise_spectrum
wrdata t2_dc10.dat total
destroy all
alterparam ldc=1e14

* READ
alterparam s_ref1=1
alterparam s_trk2=0
alterparam s_clr=0
alterparam s_xfer=1
reset
noise v(out) vtestsrc dec 20 1 1e9 1
setplot noise1
let total = onoise_spectrum
wrdata buf.dat total
destroy all
alterparam bg_probe=1
reset
ac lin 1 1e3 1e3
let bg_gain = mag(v(out) / v(xdut.xbuf.bg))
echo "bg_gain = $&bg_gain"
echo "bg_gain = $&bg_gain" >> bench_values.txt
destroy all
alterparam bg_probe=0

* HOLD OF BG
* bg is sampled from vbp1 when rd rises, in phase 4 before t2, and its
* switch's noise on bg and vbp1's own are held through the read.
alterparam s_trk2=1
alterparam s_clr=1
alterparam s_xfer=0
alterparam s_ref1=0
alterparam s_rd=0
reset
noise v(xdut.xbuf.bg) vtestsrc dec 20 1 1e9 1
setplot noise1
let total = onoise_spectrum
wrdata hold_bg.dat total
destroy all

* P1 HOLD
* p1 holds C1's charge from t1 to the read, and its junctions leak onto it
* all that time. Its source is on in this run alone, so that the read above
* keeps only single-sample noise. Its spectrum at out is integrated over the
* hold in the post.
alterparam s_ref1=1
alterparam s_trk2=0
alterparam s_clr=0
alterparam s_xfer=1
alterparam s_rd=1
alterparam rshot_p1=$p1_source
reset
noise v(out) vtestsrc dec 20 1 1e9 1
setplot noise1
let p1 = onoise_r.xshotp1.rshot
wrdata hold_p1.dat p1
destroy all
alterparam rshot_p1=1e30

* TEST MODE
* Phases 3 and 4 again with test set, so that Ct's far plate sits on vtest,
* first with no photodiode on x, as the sequencer runs test mode, then with
* the dark pd1 selected. The read samples do not see x and are shared with
* the normal frame.
alterparam s_test=1
alterparam s_sel=0
alterparam s_ref1=1
alterparam s_trk1=1
alterparam s_trk2=1
alterparam s_clr=1
alterparam s_xfer=0
alterparam s_rd=0
reset
noise v(xdut.xcore.p1, xdut.xcore.r1) vtestsrc dec 20 1 1e9 1
set parts_file = t1_test.dat
.include noise_parts.spice
destroy all
alterparam s_ref1=0
alterparam s_trk1=0
alterparam s_rd=1
reset
noise v(sample2) vtestsrc dec 20 1 1e9 1
set parts_file = t2_test.dat
.include noise_parts.spice
destroy all

alterparam s_sel=1
alterparam s_ref1=1
alterparam s_trk1=1
alterparam s_rd=0
reset
noise v(xdut.xcore.p1, xdut.xcore.r1) vtestsrc dec 20 1 1e9 1
set parts_file = t1_test_pd.dat
.include noise_parts.spice
destroy all
alterparam s_ref1=0
alterparam s_trk1=0
alterparam s_rd=1
reset
noise v(sample2) vtestsrc dec 20 1 1e9 1
set parts_file = t2_test_pd.dat
.include noise_parts.spice
destroy all
.endc
.end
