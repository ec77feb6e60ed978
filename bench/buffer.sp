lumen_buf bench: transfer, headroom, current and settling into 1 pF

* SUPPLY
vdd vdd 0 {vdd}
vss vss 0 0
vsense vdd vddbuf 0

* BUFFER UNDER TEST
vcin cds cdspin 0
x1 cdspin out shield rd xfer clr vbp1 vddbuf vss lumen_buf
cload out vss 1p

* The shield follows the source while rd is high, and shold never samples.
vxfer xfer 0 {vdd}
vclr clr 0 0

* CDS HOLD
* The stack is 100 fF on cds, held from the bench source through a kit switch.
vcds cdsin 0 dc 0.5 ac 1
xhold cdsin hold cds vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rhold vdd hold 1k
cstack cds vss 100f

* READ CONTROL
vrd rdin 0 dc 0 pulse(0 {vdd} 10u 1n 1n 100u 200u)
rrd rdin rd 1k

* BIAS
* The current sources take the amplifier's load gate from the bias block.
ibias ibias 0 10n
xbias ibias vbp1 vbp2 vbn2 vdd vss lumen_bias

* The current source's gate is held on a capacitor while rd is high. A
* bench-only path gives it the level it samples, so that the static points
* have an operating point.
rbg x1.bg vbp1 1e11 noisy=0

* With rd low the shield, its hold and the two NAND stacks float, and the
* first operating point then fell back on a transient at slow, which left
* the bias unstarted. Bench-only paths of 1e12 give them a level.
rshield shield vss 1e12 noisy=0
rsampn x1.sampn vss 1e12 noisy=0
rnandn x1.nandn vss 1e12 noisy=0

.ic v(out)=0.25

.control
set num_threads=1
option gmin=1e-15 reltol=1e-5 vntol=1e-9

* OFF CURRENT
* An operating point that fell back on a transient leaves vbp1 off the level
* that it follows, so such a run stops here.
op
let start_gap = v(vbp1) - v(ibias)
if abs(start_gap) > 4.3e-3
  let start_gap_mv = 1000 * start_gap
  echo "start_vbp1_gap_mv = $&start_gap_mv"
  echo "operating_point_wrong = 1"
  quit 1
end
let vsupply = v(vdd)
set vsupply = "$&vsupply"
let off_na = i(vsense) * 1e9
echo "buf_off_na = $&off_na"

* READ CURRENT AT CDS 0.5 V
alter vrd dc = $vsupply
op
let current_ua = i(vsense) * 1e6
echo "buf_current_ua = $&current_ua"

* INPUT CAPACITANCE
* Current into the cds pin alone, so the hold switch and the stack are left out.
ac lin 1 1k 1k
let cin_ff = imag(i(vcin)) / (2 * pi * 1e3) * 1e15
echo "buf_cin_ff = $&cin_ff"

* SMALL-SIGNAL GAIN OVER THE SPAN
set gains = ( )
foreach level 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85
  alter vcds dc = $level
  ac lin 1 1k 1k
  let gain = mag(v(out)) / mag(v(cds))
  set gains = ( $gains $&gain )
end
compose gain_span values $gains
let gain_min = vecmin(gain_span)
echo "buf_gain_min = $&gain_min"
print gain_span

* TRANSFER SWEEP
dc vcds 0.05 0.85 0.005
let vsd = v(vdd) - v(x1.cs)
let vsd_min = vecmin(vsd)
let out_top = vecmax(v(out))
let at08 = 150
let offset_mv = (v(out)[at08] - v(cds)[at08]) * 1e3
echo "buf_vsd_min_v = $&vsd_min"
echo "out_top_v = $&out_top"
echo "buf_offset_mv = $&offset_mv"

* SETTLING AFTER RD RISES
* out starts from the level it falls to between reads.
alter vcds dc = 0.5
alter vrd dc = 0
tran 20n 60u 0 20n
let final = v(out)[length(v(out))-1]
let error = abs(v(out) - final)
let late = error gt (1e-3 * final)
let index = vector(length(time))
let last = vecmax(late * index)
let settle_us = (time[last] - 10e-6) * 1e6
echo "buf_settle_us = $&settle_us"
echo "buf_final_v = $&final"

.endc

.end
