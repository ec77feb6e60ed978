* lumen_channel: core, bias and output buffer

.include lumen_core.spice

.subckt lumen_channel pd1 pd2 pd3 pd4 ibias vref vtest out
+ rst sel1 sel2 sel3 sel4 ref1 trk1 trk2 clr xfer rd test vdd vss

xcore pd1 pd2 pd3 pd4 vref vtest cds shield vbp1 vbp2 vbn2
+ rst sel1 sel2 sel3 sel4 ref1 trk1 trk2 clr xfer test vdd vss lumen_core

xbias ibias vbp1 vbp2 vbn2 vdd vss lumen_bias

* The buffer's current sources share the amplifier's filtered load gate, so
* they are biased before every read and draw nothing between reads.
xbuf cds out shield rd xfer clr vbp1 vdd vss lumen_buf

.ends lumen_channel
