lumen_amp open-loop gain, range and supply current with its bias

.option gmin=1e-15

* The gain is judged at the highest vo that a frame reaches at this corner,
* taken from the frame's own arithmetic, vg + (iph + idark) (2 t3 + tint) / Cfb,
* with phase 3 doubled as in the frame bench's second run and Cfb the feedback
* unit at this corner plus the drawn core's wiring. The arithmetic leaves out
* the ramp lag (s tau, 96 to 183 mV at 58 pA over the corners), so it already
* lies above the frames' peaks. The 58 pA, 40 us frame sets the point where it
* fits under this corner's own 80 dB top; where it does not (1.7 V with
* typical or low capacitors), the frame bench's range check marks that frame,
* and the gain is judged at the 1 ms, 5.8 pA frame instead.
.param iph_short=58e-12 tint_short=40e-6    $ top of the source's photocurrent range, shortest frame row
.param iph_long=5.8e-12 tint_long=1e-3      $ the long frame rows
.param t3_frame=60e-6                       $ phase 3 of the frame benches
.param cfb_wiring=0.8e-15                   $ 9.7 fF seen by the tt frame against the 8.9 fF unit
.param idark_hot=0.46e-12                   $ dark-signal budget on x at fast and 70 C, doubling every 8 C
.param vo_margin=0.02

* A B source hands the temperature to the control section.
btemp tsense 0 v = temper

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
iref ibias 0 dc 10n pwl(0 10n 1m 10n 1.01m 10n)    $ three points, as the late start-up case alters them

xbias ibias vbp1 vbp2 vbn2 vdd vss lumen_bias
xamp x vo vbp1 vbp2 vbn2 vdda vss lumen_amp
cload vo 0 215f

* feedback unit at this corner, read by its current at 1 MHz
xcaps cfb_x cfb_vo cfb_rest cfb_rest cfb_rest cfb_rest cfb_rest cfb_rest lumen_caps
vcfb cfb_vo 0 dc 0 ac 1
vcfbx cfb_x 0 0
vcfbrest cfb_rest 0 0

* bench-only servo: x = vo - vset + vgref, through a huge resistor that is open in the ac band
vset vsetn 0 dc 0
vgref vgn 0 dc 0
efb xdc vgn vo vsetn 1
rfb xdc x 1e15
cin x xac 1
vac xac 0 dc 0 ac 1

.csparam vdd_c = {vdd}
.csparam iph_short={iph_short} tint_short={tint_short} iph_long={iph_long} tint_long={tint_long}
.csparam t3_frame={t3_frame} cfb_wiring={cfb_wiring} idark_hot={idark_hot} vo_margin={vo_margin}

.control
set num_threads=1
save v(x) v(vo) i(vcfb) v(vbp1) v(vbp2) v(vbn2) v(ibias) i(vdd) i(vdda) v(xamp.n1) v(xamp.n2) v(xbias.gr) v(xbias.m1) v(tsense)
op
let vg = v(x)
let temp_c = v(tsense)
let idark = idark_hot * 2 ^ ((temp_c - 70) / 8)
set idarks = "$&idark"
let ivdd = -(i(vdd) + i(vdda)) * 1e9
let iamp = -i(vdda) * 1e9
echo "vg_v = $&vg"
set vgs = "$&vg"
set ivdds = "$&ivdd"
echo "ivdd_na = $&ivdd"
echo "iamp_na = $&iamp"
set iamp_op = "$&iamp"
let vbp1_v = v(vbp1)
let vbp2_v = v(vbp2)
let vbn2_v = v(vbn2)
echo "vbp1_v = $&vbp1_v"
echo "vbp2_v = $&vbp2_v"
echo "vbn2_v = $&vbn2_v"
let stack_vsd = vdd_c - v(xamp.n2)
echo "stack_vsd_v = $&stack_vsd"
print v(xamp.n1) v(xamp.n2) v(xbias.m1)
let cgg = @m.xamp.xm1.msky130_fd_pr__nfet_01v8[cgg] * 1e15
echo "cgg_ff = $&cgg"

* HIGHEST VO OF THE FRAMES
ac lin 1 1meg 1meg
let cfb_unit = abs(imag(i(vcfb))) / (2 * pi * 1e6)
let cfb_frame = cfb_unit + cfb_wiring
let vo_short = $vgs + (iph_short + $idarks) * (2 * t3_frame + tint_short) / cfb_frame + vo_margin
let vo_long = $vgs + (iph_long + $idarks) * (2 * t3_frame + tint_long) / cfb_frame + vo_margin
let cfb_unit_ff = cfb_unit * 1e15
echo "cfb_unit_ff = $&cfb_unit_ff"
echo "frame_vo_short_v = $&vo_short"
echo "frame_vo_long_v = $&vo_long"
set vos_short = "$&vo_short"
set vos_long = "$&vo_long"
destroy

* open-loop gain against output level
alter vgref dc = $vgs
set vtop = 0
set vbot = 0
set gshort = 0
set glong = 0
let stop = vdd_c - 0.05
set vstop = "$&stop"
set vs = 0.15
let n = 0
while n < 200
  alter vset dc = $vs
  op
  let vnow = v(vo)
  set vonow = "$&vnow"
  destroy
  ac lin 1 1m 1m
  let g = vdb(vo) - vdb(x)
  set gnow = "$&g"
  echo "sweep vo $vonow gain $gnow"
  if $gnow >= 80
    if $vbot = 0
      set vbot = $vonow
    end
    set vtop = $vonow
  end
  if $vonow <= $vos_short
    set gshort = $gnow
  end
  if $vonow <= $vos_long
    set glong = $gnow
  end
  destroy
  let next = $vs + 0.01
  set vs = "$&next"
  let n = n + 1
  if $vs > $vstop
    break
  end
end
set gtop = $glong
set vtest = $vos_long
if $vos_short <= $vtop
  set gtop = $gshort
  set vtest = $vos_short
end
let range_top = $vtest - $vgs
echo "test_vo_v = $vtest"
echo "range_v = $&range_top"
echo "gain_db = $gtop"
echo "vo_top_v = $vtop"
echo "vo_bottom_v = $vbot"

* START-UP, UNITY FEEDBACK
* Three power-up cases, each timed from vdd starting to rise: a 10 us ramp
* with the bench current present, a 1 ms ramp, and a 10 us ramp with the
* bench current enabled 1 ms later. A case has started at the last time the
* amplifier's current lies outside 10% of its level at 39 to 40 ms, so a
* current that crosses 90% and falls back does not count. A case whose run
* ends early, or whose level at 40 ms is more than 2% from the operating
* point's, reads 1000 ms.
set vdds = "$&vdd_c"
set start_worst = 0
foreach case 1 2 3
  destroy all
  * Each case starts from the parsed circuit, so no source keeps an earlier
  * case's waveform.
  reset
  alter vset dc = $vgs
  alter vgref dc = $vgs
  alter rfb = 1k
  alter cin = 1f
  * The start-up is stiff, femtofarads against milliseconds, and trapezoidal
  * integration stalled at slow without the wire estimates, so Gear is used.
  option method=gear
  set start_name = start_fast_ramp_ms
  set level_name = level_fast_ramp_na
  if $case = 2
    set start_name = start_slow_ramp_ms
    set level_name = level_slow_ramp_na
    alter @vdd[pwl] = [ 0 0 1m $vdds ]
    alter @vdda[pwl] = [ 0 0 1m $vdds ]
  end
  if $case = 3
    set start_name = start_late_ref_ms
    set level_name = level_late_ref_na
    alter @iref[pwl] = [ 0 0 1m 0 1.01m 10n ]
  end
  set case_ms = 1000
  tran 10u 40m 0 20u
  let iamp_t = -i(vdda) * 1e9
  let t_end = vecmax(time)
  meas tran $level_name avg iamp_t from=39m to=40m
  let iamp_final = $level_name
  let level_error = abs(iamp_final / $iamp_op - 1)
  if t_end >= 39.99m
    if level_error < 0.02
      let outside = abs(iamp_t / iamp_final - 1) gt 0.1
      let t_start = vecmax(time * outside) * 1e3
      set case_ms = "$&t_start"
    end
  end
  echo "$start_name = $case_ms"
  if $case = 1
    meas tran vbp1_start_v find v(vbp1) at=40m
    echo "iamp_start_na = $&iamp_final"
    meas tran vbp1_early find v(vbp1) at=20u
    meas tran iamp_early find iamp_t at=20u
  end
  if $case_ms > $start_worst
    set start_worst = $case_ms
  end
end
echo "start_ms = $start_worst"
.endc
.end
