* Channel under test with its bench surroundings. The deck adds the first
* and last photodiodes, the vtest source and the controls.

.include ../spice/lumen_channel.spice
.include photodiode.spice

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefsrc vref_src 0 0.8
rref vref_src vref 1k
rtest vtest_src vtest 1k
ibias ibias 0 10n

* PARKED PHOTODIODES
xpd2 pd2 0 lumen_pd iph=0
xpd3 pd3 0 lumen_pd iph=0

* CHANNEL AND ITS LOAD
xdut pd1 pd2 pd3 pd4 ibias vref vtest out rst sel1 sel2 sel3 sel4
+ ref1 trk1 trk2 clr xfer rd test vdd 0 lumen_channel
cload out 0 1p
