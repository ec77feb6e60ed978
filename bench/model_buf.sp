lumen model: follower gain and offset of the buffer at three cds levels, read as in a frame

.param level=0.8
.csparam level={level}
.include $ROOT/bench/held_charge.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
ibias ibias 0 10n
xbias ibias vbp1 vbp2 vbn2 vdd vss lumen_bias

* BUFFER AND ITS LOADS
* cds moves to its level when clr opens, after the buffer has sampled its
* reference. The shield carries C2's bottom plate (8.3 fF in the drawn core) and the cds
* wiring over it.
vcds cds_src 0 pwl(0 0.8 28u 0.8 {28u+100n} {level})
rcds cds_src cds 1k
xbuf cds out shield rd xfer clr vbp1 vdd vss lumen_buf
cload out 0 1p
cshield shield 0 10f

* READ CONTROLS
* The channel's hold sequence: rd is low at the operating point, so the
* current source's gate samples vbp1 as it does between reads. Then the
* sequencer's read: rd and xfer high for six clocks while the buffer
* samples its reference, rd again 8 us before the end sample, clr opening at
* the end sample and xfer 3 us later. out is read 15.8 us after the end
* sample, as the frame benches read it.
* Each rise of rd kicks the gate hold down and each fall kicks it back, so
* vbp1 keeps its level. A bench that starts with rd high and the hold at vbp1
* gets only the second kick, and vbp1 sits about 7 mV high at fast for
* milliseconds.
vrd rd_src 0 pwl(0 0 2u 0 {2u+1n} {vdd} 8u {vdd} {8u+1n} 0 20u 0 {20u+1n} {vdd})
vxfer xfer_src 0 pwl(0 0 2u 0 {2u+1n} {vdd} 8u {vdd} {8u+1n} 0 31u 0 {31u+1n} {vdd})
vclr clr_src 0 pwl(0 {vdd} 28u {vdd} {28u+1n} 0)
rrd rd_src rd 1k
crd rd 0 5f
rxfer xfer_src xfer 1k
cxfer xfer 0 5f
rclr clr_src clr 1k
cclr clr 0 5f

.control
save v(out) v(cds)
tran 0.1u 45u 0 0.1u
meas tran out_read find v(out) at=43.8u
meas tran cds_read find v(cds) at=43.8u
.endc
.end
