* lumen_core: the CTIA, its switches and the C1-C2 stack

.subckt lumen_core pd1 pd2 pd3 pd4 vref vtest cds shield vbp1 vbp2 vbn2
+ rst sel1 sel2 sel3 sel4 ref1 trk1 trk2 clr xfer test vdd vss

* PHOTODIODE SELECT
xsel1 pd1 x vref sel1 vdd vss lumen_sel
xsel2 pd2 x vref sel2 vdd vss lumen_sel
xsel3 pd3 x vref sel3 vdd vss lumen_sel
xsel4 pd4 x vref sel4 vdd vss lumen_sel

* TEST DRIVE OF CT
* The far plate of Ct sits at vref and moves to vtest in test mode, through a
* select cell, so the test step enters x exactly as light would.
xdrive drive vtest vref test vdd vss lumen_sel

* AMPLIFIER AND RESET
xamp x vo vbp1 vbp2 vbn2 vdd vss lumen_amp
xrst x vo rst vdd vss lumen_rstsw

* CAPACITORS
* C2's bottom plate faces a shield that the buffer drives, so its parasitic
* moves with p2 during the transfer and costs no gain. C1's bottom plates sit
* on r1, which ref1 ties to vref except around the start sample.
xcaps x vo drive p1 p2 cds r1 shield lumen_caps

* SAMPLE, TRANSFER AND CLEAR
* Each capacitor is sampled by the switch on its fixed plate (ref1 for C1,
* clr for C2), which opens a clock before the switch on vo, so the level-
* dependent charge of trk1 and trk2 leaves through vo.
xref1 r1 vref ref1 vdd vss lumen_sw
xtrk1 vo p1 trk1 vdd vss lumen_sw
xtrk2 vo p2 trk2 vdd vss lumen_sw
xxfer p1 p2 xfer vdd vss lumen_sw

* clr only ever passes vref, so it is a stacked NMOS pair with no PMOS or
* inverter on cds. Its midpoint floats while off, which keeps the outer
* device's Vds small when cds falls near ground.
xclr cds vref clr vss lumen_clrsw

.ends lumen_core
