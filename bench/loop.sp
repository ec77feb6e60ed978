lumen_amp loop gain and phase margin in the transfer and reset configurations
.include photodiode.spice

.option gmin=1e-15
.param wmim = 2.09
.csparam vdd_c = {vdd}

vdd vdd 0 {vdd}
vss vss 0 0
iref ibias 0 10n

vref vrefsrc 0 0.8
rref vrefsrc vref 1k

xbias ibias vbp1 vbp2 vbn2 vdd vss lumen_bias
xamp xg vo vbp1 vbp2 vbn2 vdd vss lumen_amp

* PHASE 3 CONTROLS
* Selected photodiode, trk1, trk2 and clr on, test drive parked at vref.
* vrst is raised for pm_reset_deg.
vsel sel 0 {vdd}
vtrk trk 0 {vdd}
vrst rst 0 0

* CAPACITORS, SWITCHES AND PHOTODIODES AS IN THE CORE
xcaps xn vo drive p1 p2 cds vref vref lumen_caps
xrst xn vo rst vdd vss lumen_rstsw
xtrk1 vo p1 trk vdd vss lumen_sw
xtrk2 vo p2 trk vdd vss lumen_sw
xclr cds vref trk vss lumen_clrsw
xdrive drive vref vref 0 vdd vss lumen_sel

xsel1 pd1 xn vref sel vdd vss lumen_sel
xsel2 pd2 xn vref 0 vdd vss lumen_sel
xsel3 pd3 xn vref 0 vdd vss lumen_sel
xsel4 pd4 xn vref 0 vdd vss lumen_sel
xpd1 pd1 0 lumen_pd
xpd2 pd2 0 lumen_pd
xpd3 pd3 0 lumen_pd
xpd4 pd4 0 lumen_pd

* BENCH-ONLY DC PATH
* Srst is open, so x has no DC level of its own, and the photodiode's dark
* current would walk it to a rail. An inductor from vo to x closes the loop at
* DC and resonates with Cfb near 16 mHz, under the sweep, so it is open in the
* analysis band.
ldc vo xn 1e16

* Below a few hertz the leakage conductance of the junctions on x, not Cfb,
* sets beta, so loop_gain_db at 0.1 Hz falls with temperature. The loop gain
* at 1 kHz (1/tint) is printed beside it.

* LOOP BREAK
vi xg xn dc 0 ac 0
ii 0 xg dc 0 ac 0

* UNIT CAPACITANCE PROBE
vprobe probe 0 dc 0 ac 1
xprobe probe 0 sky130_fd_pr__cap_mim_m3_1 W={wmim} L={wmim} MF=1

.control
set num_threads=1
save v(xg) v(xn) v(vo) v(pd1) i(vi) i(vprobe)
op
let x_op = v(xn)
let vo_op = v(vo)
let pd_op = v(pd1)
echo "x_v = $&x_op"
echo "vo_v = $&vo_op"
echo "pd_v = $&pd_op"

* MIM UNIT
ac lin 1 1meg 1meg
let cfb = imag(-i(vprobe)) / (2 * pi * 1meg) * 1e15
echo "cfb_ff = $&cfb"

* TRANSFER CONFIGURATION
alter vi ac = 1
alter ii ac = 0
ac dec 20 0.1 1e8
let va = v(xg)
let ia = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 20 0.1 1e8
let t = -1 / (1 - 1 / (2 * (ac2.ia * v(xg) - ac2.va * i(vi)) + ac2.va + i(vi)))
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_hz when tdb = 0
meas ac phase_ugf find tph when tdb = 0
meas ac loop_gain_1k_db find tdb at = 1e3
let pm_deg = 180 + phase_ugf
let loop_gain_db = tdb[0]
let beta_gm_ns = 2 * pi * ugf_hz * 215f * 1e9
echo "pm_deg = $&pm_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "beta_gm_ns = $&beta_gm_ns"

* RESET SWITCH CLOSED
alter vrst dc = $&vdd_c
alter vi ac = 1
alter ii ac = 0
ac dec 20 0.1 1e9
let va = v(xg)
let ia = i(vi)
alter vi ac = 0
alter ii ac = 1
ac dec 20 0.1 1e9
let tr = -1 / (1 - 1 / (2 * (ac4.ia * v(xg) - ac4.va * i(vi)) + ac4.va + i(vi)))
let trdb = db(tr)
let trph = 180 / pi * cph(tr)
meas ac ugf_reset_hz when trdb = 0
meas ac phase_reset find trph when trdb = 0
let pm_reset_deg = 180 + phase_reset
echo "pm_reset_deg = $&pm_reset_deg"
.endc
.end
