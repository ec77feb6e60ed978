lumen switch cells, photodiode models and capacitor units
.include photodiode.spice

* LEAKAGE MECHANISMS
* At 27 C and below, the off leakage into x is GIDL at the drain of an off
* pfet_01v8 whose gate sits at vdd, about 11 fA at slow and 25 fA at tt with x at
* 0.35 V, and it barely moves with temperature. The reset switch has one such
* 0.42/0.5 pfet on x, and so had the first cut's select cell, so both read nearly
* the same figure at slow and tt. The kit's models carry no gate tunnelling.
* Junction leakage of a minimum diffusion is under 1 fA at 27 C and about 70 fA
* at 70 C, n+ out of x and p+ into x, so at fast each figure is what remains of
* the two. The select cell has no pfet gate at vdd on x, and a p+ drain faces each
* of its n+ diffusions.
* At gmin 1e-15 S ngspice adds about 1 fA for every volt across a junction, a
* floor under these figures, so this bench runs at 1e-18 S.
.option gmin=1e-18

vdd vdd 0 {vdd}

* LUMEN_SW ON RESISTANCE
* b follows the sweep and a sits 10 mV above it
vron ron_b 0 0
vronp ron_a ron_b 10m
xron ron_a ron_b vdd vdd 0 lumen_sw

* LUMEN_SW INJECTION
* a is driven at 0.8 V through 1 kOhm, b holds 100 fF, en falls at 2 us
vinj inj_s 0 0.8
rinj inj_s inj_a 1k
venable enable_s 0 pulse(0 {vdd} 100n 1n 1n 1.9u 10u)
renable enable_s enable 1k
xinj inj_a inj_b enable vdd 0 lumen_sw
cinj inj_b 0 100f

* Same edge at the low and high ends of the vo range
vinjl injl_s 0 0.45
rinjl injl_s injl_a 1k
xinjl injl_a injl_b enable vdd 0 lumen_sw
cinjl injl_b 0 100f
vinjh injh_s 0 1.3
rinjh injh_s injh_a 1k
xinjh injh_a injh_b enable vdd 0 lumen_sw
cinjh injh_b 0 100f

* LUMEN_SW LEAKAGE
* Off leakage is the DC current from the cell into the held node b, with 1 V across
* in either direction.
vleak1a leak1_a 0 1.4
vleak1b leak1_b 0 0.4
xleak1 leak1_a leak1_b 0 vdd 0 lumen_sw
vleak2a leak2_a 0 0.4
vleak2b leak2_b 0 1.4
xleak2 leak2_a leak2_b 0 vdd 0 lumen_sw

* CLR PAIR IN THE READ
* clr opens at 12 us with cds at vref, the transfer takes cds to its level in
* the read at 15 us, and the read is taken over 15 us from 15.5 us. The
* midpoint floats from vref and is still far from its DC level at the end of
* a read, so a DC operating point would give the settled stack's current,
* which no read sees. The pair's current into cds is therefore averaged in the
* transient and kept signed (positive into cds). A frame with little light
* leaves cds some 40 mV under vref, and the 1 ms frame at 5.8 pA leaves it
* near 0.07 V at fast. Near there the pair's current changes sign, because
* the outer device's channel feeds cds from the midpoint while the junction
* of its own diffusion drains it.
* Nothing here moves before 10 us, so the injection transient below keeps its
* own time steps.
vclrref clr_vref 0 0.8
vclr clr 0 pwl(0 {vdd} 12u {vdd} 12.001u 0)
xclrsmall clr_small_a clr_vref clr 0 lumen_clrsw
vclrsmall clr_small clr_small_a 0
vclrsmallcds clr_small 0 pwl(0 0.8 15u 0.8 15.1u 0.76)
xclrfull clr_full_a clr_vref clr 0 lumen_clrsw
vclrfull clr_full clr_full_a 0
vclrfullcds clr_full 0 pwl(0 0.8 15u 0.8 15.1u 0.07)

* LUMEN_RSTSW LEAKAGE
vrstx rst_leak_x 0 0.45
vrsto rst_leak_vo 0 1.65
xrstleak rst_leak_x rst_leak_vo 0 vdd 0 lumen_rstsw
vrstxl rstl_x 0 0.35
vrstol rstl_vo 0 1.55
xrstleakl rstl_x rstl_vo 0 vdd 0 lumen_rstsw

* LUMEN_RSTSW INJECTION
* The closed amplifier sits on vo as 1/gm (3.6 MOhm at 0.28 uS) to vg with the
* sampling capacitors. After rst falls x floats, so its final shift times the 92 fF
* on x is the injected charge, and the loop turns it into a step of -q/Cfb at vo.
vvg rst_vg 0 0.45
ramp rst_vg rst_vo 3.6meg
cvo rst_vo 0 200f
cfb rst_x rst_vo 10f
cpd rst_x 0 82f
vreset reset_s 0 pulse({vdd} 0 2u 1n 1n 1 2)
rreset reset_s reset 1k
xrst rst_x rst_vo reset vdd 0 lumen_rstsw

* LUMEN_SEL LEAKAGE
* An unselected cell parks its photodiode at vref while x is held at 0.45 V.
vselx sel_x 0 0.45
vselref sel_vref 0 0.8
xselpd sel_pd 0 lumen_pd
xsel sel_pd sel_x sel_vref 0 vdd 0 lumen_sel

* The same with x at the low end of vg, the row's case
vselxl sell_x 0 0.35
xsellpd sell_pd 0 lumen_pd
xsell sell_pd sell_x sel_vref 0 vdd 0 lumen_sel

* The same cell without its junction balance (M7 to M9), printed for
* information: the n+ drains of the select and park gates alone, as a silicon
* cell would leak if the p+ drains facing them did not cancel.
.subckt sel_unbalanced pd x vref sel vdd vss
xpass pd sel x vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark vref selb pd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
vselux selu_x 0 0.35
xselupd selu_pd 0 lumen_pd
xselu selu_pd selu_x sel_vref 0 vdd 0 sel_unbalanced

* A selected cell with pd joined to x, photodiode left out
vselonx selon_x 0 0.45
xselon selon_x selon_x sel_vref vdd vdd 0 lumen_sel

* LUMEN_SEL ON RESISTANCE
vselrx selr_x 0 0.45
vselrp selr_pd selr_x 10m
xselr selr_pd selr_x sel_vref vdd vdd 0 lumen_sel

* CAPACITOR NETWORK
* x, p1 and p2 are driven and each capacitor is read as the current in the
* source on its other plate.
vcx cap_x 0 dc 0.45 ac 1
vcvo cap_vo 0 0.8
vcdrive cap_drive 0 0.8
vcp1 cap_p1 0 dc 0.5 ac 1
vcp2 cap_p2 0 dc 0.8 ac 1
vccds cap_cds 0 0.8
vcref cap_vref 0 0.8
vcshield cap_shield 0 0
xcaps cap_x cap_vo cap_drive cap_p1 cap_p2 cap_cds cap_vref cap_shield lumen_caps

* PHOTODIODE MODELS AT 0.4 V REVERSE
vpd pd_k 0 dc 0.4 ac 1
xpd pd_k 0 lumen_pd
vpdkit pdkit_k 0 dc 0.4 ac 1
xpdkit pdkit_k 0 lumen_pd_kit

.control
op
let sw_leak = max(abs(i(vleak1b)), abs(i(vleak2b)))*1e15
echo "sw_leak_fa = $&sw_leak"
let rstsw_leak = abs(i(vrstx))*1e15
echo "rstsw_leak_fa = $&rstsw_leak"
let rstsw_leak_low = abs(i(vrstxl))*1e15
echo "rstsw_leak_low_fa = $&rstsw_leak_low"
let sel_leak = abs(i(vselx))*1e15
echo "sel_leak_fa = $&sel_leak"
let sel_leak_low = abs(i(vselxl))*1e15
echo "sel_leak_low_fa = $&sel_leak_low"
let sel_unbalanced_leak = i(vselux)*1e15
echo "sel_unbalanced_leak_fa = $&sel_unbalanced_leak"
let sel_signed_leak = i(vselxl)*1e15
echo "sel_signed_leak_fa = $&sel_signed_leak"
let sel_on_leak = abs(i(vselonx))*1e15
echo "sel_on_leak_fa = $&sel_on_leak"
let sel_ron = 0.01/abs(i(vselrp))/1e3
echo "sel_ron_kohm = $&sel_ron"
let pd_dark = abs(i(vpd))*1e15
echo "pd_dark_fa = $&pd_dark"
let kit_pd_dark = abs(i(vpdkit))*1e15
echo "kit_pd_dark_fa = $&kit_pd_dark"

dc vron 0 1.4 0.05
let ron = 0.01/abs(i(vronp))/1e3
let sw_ron_max = vecmax(ron)
echo "sw_ron_max_kohm = $&sw_ron_max"

ac lin 1 1meg 1meg
let pd_cap = abs(imag(i(vpd)))/(2*pi*1e6)*1e15
echo "pd_cap_ff = $&pd_cap"
let kit_pd_cap = abs(imag(i(vpdkit)))/(2*pi*1e6)*1e15
echo "kit_pd_cap_ff = $&kit_pd_cap"
let cfb_cap = abs(imag(i(vcvo)))/(2*pi*1e6)*1e15
echo "cfb_ff = $&cfb_cap"
let ct_cap = abs(imag(i(vcdrive)))/(2*pi*1e6)*1e15
echo "ct_ff = $&ct_cap"
let c1_cap = abs(imag(i(vcref)))/(2*pi*1e6)*1e15
echo "c1_ff = $&c1_cap"
let c2_cap = abs(imag(i(vccds)))/(2*pi*1e6)*1e15
echo "c2_ff = $&c2_cap"
* C2 and C1 in series in the read, which clr's current charges
let stack_cap = c1_cap * c2_cap / (c1_cap + c2_cap)
set stack_ff = "$&stack_cap"

tran 1n 10u
meas tran inj_before find v(inj_b) at=1.9u
meas tran inj_after find v(inj_b) at=4u
meas tran injl_before find v(injl_b) at=1.9u
meas tran injl_after find v(injl_b) at=4u
meas tran injh_before find v(injh_b) at=1.9u
meas tran injh_after find v(injh_b) at=4u
meas tran rst_before find v(rst_x) at=1.9u
meas tran rst_after find v(rst_x) at=9.9u
let sw_qinj = abs(inj_after - inj_before)*100
echo "sw_qinj_fc = $&sw_qinj"
let sw_qinj_low = abs(injl_after - injl_before)*100
echo "sw_qinj_low_fc = $&sw_qinj_low"
let sw_qinj_high = abs(injh_after - injh_before)*100
echo "sw_qinj_high_fc = $&sw_qinj_high"
let rstsw_qinj = abs(rst_after - rst_before)*92
echo "rstsw_qinj_fc = $&rstsw_qinj"
let rstsw_step = rstsw_qinj/10*1e3
echo "rstsw_step_mv = $&rstsw_step"

* CLR PAIR IN THE READ
* Current into cds flows from the pair's terminal through the probe source.
tran 10n 31u
meas tran small_current avg i(vclrsmall) from=15.5u to=30.5u
meas tran full_current avg i(vclrfull) from=15.5u to=30.5u
meas tran small_mid find v(xclrsmall.mid) at=30.5u
meas tran full_mid find v(xclrfull.mid) at=30.5u
let clr_leak_small = -small_current*1e15
let clr_leak_full = -full_current*1e15
let clr_drift_small = clr_leak_small * 15e-6 / $stack_ff * 1e6
let clr_drift_full = clr_leak_full * 15e-6 / $stack_ff * 1e6
echo "clr_leak_small_fa = $&clr_leak_small"
echo "clr_drift_small_uv = $&clr_drift_small"
echo "clr_mid_small_v = $&small_mid"
echo "clr_leak_full_fa = $&clr_leak_full"
echo "clr_drift_full_uv = $&clr_drift_full"
echo "clr_mid_full_v = $&full_mid"
.endc
.end
