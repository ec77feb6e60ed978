lumen_amp loop gain and phase margin in the transfer and reset configurations

.option gmin=1e-15
.param wmim = 2.09

vdd vdd 0 {vdd}
vss vss 0 0
iref ibias 0 10n


vref vrefsrc 0 0.8
rref vrefsrc vref 1k

xbias ibias vbp1 vbp2 vbn2 vdd vss lumen_bias
xamp xg vo vbp1 vbp2 vbn2 vdd vss lumen_amp

* feedback and the loads on x
xcfb xn vo sky130_fd_pr__cap_mim_m3_1 W={wmim} L={wmim} MF=1
cpd xn 0 82f
xct xn vref sky130_fd_pr__cap_mim_m3_1 W={wmim} L={wmim} MF=1

* phase 3 loads on vo
c1 vo vref 100f
c2 vo vref 100f
cwire vo 0 15f

* bench-only DC path, open above a few millihertz
rdc vo xn 1e15 noisy=0

* reset switch stand-in, opened here and closed for pm_reset_deg
rrst vo xn 1e18 noisy=0

* loop break
vi xg xn dc 0 ac 0
ii 0 xg dc 0 ac 0

* unit capacitance probe
vprobe probe 0 dc 0 ac 1
xprobe probe 0 sky130_fd_pr__cap_mim_m3_1 W={wmim} L={wmim} MF=1

.control
set num_threads=1
save v(xg) v(xn) v(vo) i(vi) i(vprobe)
op
let x_op = v(xn)
let vo_op = v(vo)
echo "x_v = $&x_op"
echo "vo_v = $&vo_op"

* MIM unit
ac lin 1 1meg 1meg
let cfb = imag(-i(vprobe)) / (2 * pi * 1meg) * 1e15
echo "cfb_ff = $&cfb"

* transfer configuration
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
let pm_deg = 180 + phase_ugf
let loop_gain_db = tdb[0]
let beta_gm_ns = 2 * pi * ugf_hz * 215f * 1e9
echo "pm_deg = $&pm_deg"
echo "loop_gain_db = $&loop_gain_db"
echo "beta_gm_ns = $&beta_gm_ns"

* reset switch closed
alter rrst = 100k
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
