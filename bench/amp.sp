lumen_amp open-loop gain, range and supply current with its bias

.option gmin=1e-15

* The gain is judged at the top of the range that the frames need: vg + 1.2 V at
* 1.9 V for the 58 pA, 40 us frame with phase 3 doubled, vg + 0.95 V at 1.7 V and
* 70 C, where the doubled 1 ms, 5.8 pA frame on the low MIM unit peaks at
* vg + 0.83 V and the frame bench keeps 0.1 V below the top, and vg + 0.8 V
* otherwise.
* A B source hands the temperature to the control section.
btemp tsense 0 v = temper

vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vdda vdda 0 dc {vdd} pwl(0 0 10u {vdd})
vss vss 0 0
iref ibias 0 10n

xbias ibias vbp1 vbp2 vbn2 vdd vss lumen_bias
xamp x vo vbp1 vbp2 vbn2 vdda vss lumen_amp
cload vo 0 215f

* bench-only servo: x = vo - vset + vgref, through a huge resistor that is open in the ac band
vset vsetn 0 dc 0
vgref vgn 0 dc 0
efb xdc vgn vo vsetn 1
rfb xdc x 1e15
cin x xac 1
vac xac 0 dc 0 ac 1

.csparam vdd_c = {vdd}

.control
set num_threads=1
save v(x) v(vo) v(vbp1) v(vbp2) v(vbn2) v(ibias) i(vdd) i(vdda) v(xamp.n1) v(xamp.n2) v(xbias.gr) v(xbias.m1) v(tsense)
op
let vg = v(x)
let temp_c = v(tsense)
let range_top = 0.8
if vdd_c > 1.85
  let range_top = 1.2
else
  if temp_c > 50
    let range_top = 0.95
  end
end
echo "range_v = $&range_top"
let ivdd = -(i(vdd) + i(vdda)) * 1e9
let iamp = -i(vdda) * 1e9
echo "vg_v = $&vg"
set vgs = "$&vg"
set ivdds = "$&ivdd"
echo "ivdd_na = $&ivdd"
echo "iamp_na = $&iamp"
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

* open-loop gain against output level
alter vgref dc = $vgs
let top = $vgs + range_top
set vtop = 0
set vbot = 0
set gtop = 0
set vlim = "$&top"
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
  if $vonow <= $vlim
    set gtop = $gnow
  end
  destroy
  let next = $vs + 0.01
  set vs = "$&next"
  let n = n + 1
  if $vs > $vstop
    break
  end
end
echo "gain_db = $gtop"
echo "vo_top_v = $vtop"
echo "vo_bottom_v = $vbot"

* start-up from a 10 us supply ramp, unity feedback
alter vset dc = $vgs
alter rfb = 1k
alter cin = 1f
* The start-up is stiff, femtofarads against milliseconds, and trapezoidal
* integration stalled at slow without the wire estimates, so Gear is used.
option method=gear
tran 10u 40m 0 20u
let iamp_t = -i(vdda) * 1e9
meas tran vbp1_start_v find v(vbp1) at=40m
meas tran iamp_start_na avg iamp_t from=39m to=40m
let ten = 0.9 * iamp_start_na
meas tran t_start when iamp_t = ten cross=1
meas tran vbp1_early find v(vbp1) at=20u
meas tran iamp_early find iamp_t at=20u
let start_ms = t_start * 1e3
echo "start_ms = $&start_ms"
.endc
.end
