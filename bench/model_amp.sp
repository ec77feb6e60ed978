lumen model: amplifier reset level, open-loop gain over its range and the feedback factor

.include $ROOT/bench/photodiode.spice
.include $ROOT/bench/held_charge.spice
.param wmim = 2.085
.param wc1 = 4.85
.csparam vdd_c = {vdd}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
iref ibias 0 10n
vref vrefsrc 0 0.8
rref vrefsrc vref 1k
xbias ibias vbp1 vbp2 vbn2 vdd vss lumen_bias

* OPEN-LOOP AMPLIFIER
* A servo through 1e15 Ohm sets x = vo - vset + vgref at DC, so each step of
* vset puts vo at a new level, and the ac drive through 1 F gives the gain
* there. The load is the phase 4 load on vo.
xopen xo voo vbp1 vbp2 vbn2 vdd vss lumen_amp
copen voo 0 115f
vset vsetn 0 dc 0
vgref vgn 0 dc 0
efb xdc vgn voo vsetn 1
rfb xdc xo 1e15
cin xo xac 1
vac xac 0 dc 0 ac 0

* AMPLIFIER ON A FIXED INPUT
xrail xrailg vorail vbp1 vbp2 vbn2 vdd vss lumen_amp
vxrail xrailg 0 dc 0.4
crail vorail 0 115f

* LOOP IN PHASE 4
* Reset open, trk1 off, trk2 and clr on, the selected photodiode on x. An
* inductor from vo to x gives the DC level and is open in the analysis band.
xamp xg vo vbp1 vbp2 vbn2 vdd vss lumen_amp
xcaps xn vo drive p1 p2 cds vref vref lumen_caps
xrst xn vo rst vdd vss lumen_rstsw
xtrk1 vo p1 trk1 vdd vss lumen_sw
xtrk2 vo p2 trk vdd vss lumen_sw
xclr cds vref trk vss lumen_clrsw
xdrive drive vref vref 0 vdd vss lumen_sel
xsel1 pd1 xn vref trk vdd vss lumen_sel
xsel2 pd2 xn vref 0 vdd vss lumen_sel
xsel3 pd3 xn vref 0 vdd vss lumen_sel
xsel4 pd4 xn vref 0 vdd vss lumen_sel
xpd1 pd1 0 lumen_pd
xpd2 pd2 0 lumen_pd
xpd3 pd3 0 lumen_pd
xpd4 pd4 0 lumen_pd
vtrk trk 0 {vdd}
vtrk1 trk1 0 0
vrst rst 0 0
ldc vo xn 1e16
vi xg xn dc 0 ac 0
ii 0 xg dc 0 ac 0

* C1 PROBE
* Two plates of C1's size, for C1 over beta gm.
vprobe probe 0 dc 0 ac 1
xc1a probe 0 sky130_fd_pr__cap_mim_m3_1 W={wc1} L={wc1} MF=1
xc1b probe 0 sky130_fd_pr__cap_mim_m3_1 W={wc1} L={wc1} MF=1

.control
set num_threads=1

* RESET LEVEL
alter vrst dc = $&vdd_c
op
let vg = v(xn)
set vgs = "$&vg"
echo "amp_vg_v = $&vg"
alter vrst dc = 0

* C1
ac lin 1 1meg 1meg
let c1_ff = imag(-i(vprobe)) / (2 * pi * 1meg) * 1e15
echo "c1_ff = $&c1_ff"
destroy

* FEEDBACK FACTOR
* Middlebrook's two injections give the loop gain T, and the voltage run
* gives the amplifier's own gain A into its real load, so beta = T / A. Both
* are read at 1 kHz, inside the loop's band and over the amplifier's pole.
alter vi ac = 1
alter ii ac = 0
ac lin 1 1k 1k
let va = v(xg)
let ia = i(vi)
let amp_ac = mag(v(vo) / v(xg))
set amp_ac_s = "$&amp_ac"
set voltage_plot = $curplot
alter vi ac = 0
alter ii ac = 1
ac lin 1 1k 1k
let t = -1 / (1 - 1 / (2 * ({$voltage_plot}.ia * v(xg) - {$voltage_plot}.va * i(vi)) + {$voltage_plot}.va + i(vi)))
let t_mag = mag(t)
let beta = t_mag / $amp_ac_s
echo "loop_t_1k = $&t_mag"
echo "beta = $&beta"
alter ii ac = 0
destroy all

* BOTTOM OF THE RANGE
* With x 0.1 V above vg the input device takes all the current and vo sits
* on its lower rail.
let over = $vgs + 0.1
alter vxrail dc = $&over
op
let vo_low = v(vorail)
echo "vo_min_v = $&vo_low"
destroy

* GAIN OVER THE RANGE
* The gain at vg + 0.4 V, the middle of a full-scale frame, is the model's
* loop gain. The range ends at the top where the gain falls under 40 dB,
* because the loop gain there is under ten and vo no longer integrates. Its
* bottom is the lowest level vo reaches, because vo starts each frame at vg
* and light only raises it.
alter vac ac = 1
alter vgref dc = $vgs
let mid = $vgs + 0.4
set vmid = "$&mid"
set gmid = 0
set vhigh = 0
set vs = 0.05
let stop = vdd_c - 0.02
set vstop = "$&stop"
while $vs < $vstop
  alter vset dc = $vs
  op
  let vnow = v(voo)
  set vonow = "$&vnow"
  destroy
  ac lin 1 0.1 0.1
  let g = mag(v(voo) / v(xo))
  set gnow = "$&g"
  destroy
  if $gnow >= 100
    set vhigh = $vonow
  end
  if $vonow <= $vmid
    set gmid = $gnow
  end
  let next = $vs + 0.02
  set vs = "$&next"
end
echo "loop_gain = $gmid"
echo "vo_max_v = $vhigh"
.endc
.end
