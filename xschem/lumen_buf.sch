v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=cds}
C {devices/opin.sym} -300 -400 0 0 {name=p2 lab=out}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=shield}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=rd}
C {devices/ipin.sym} -400 -340 0 0 {name=p8 lab=xfer}
C {devices/ipin.sym} -400 -330 0 0 {name=p10 lab=clr}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=vbp1}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=3.2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=src}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=cds}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=fd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=src}
T {25 um2 for 2.2 mV mismatch} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M48 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 1 {name=l_M48_d lab=fd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l_M48_g lab=rd}
C {devices/lab_pin.sym} 220 330 0 1 {name=l_M48_s lab=vss}
C {devices/lab_pin.sym} 220 300 0 1 {name=l_M48_b lab=vss}
T {opens the follower's drain between reads, so its source keeps the
reference level and does not step onto 1 pF when rd rises; L 1 for leakage} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M10 L=8 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=bg}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=cs}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
T {24 um2 for current matching} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l125 lab=src}
C {devices/lab_pin.sym} 380 200 0 0 {name=l126 lab=rd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l127 lab=out}
C {devices/lab_pin.sym} 420 200 0 1 {name=l128 lab=vss}
T {low Vt for bottom of range} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 200 0 0 {name=M3 L=0.35 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l129 lab=out}
C {devices/lab_pin.sym} 680 200 0 0 {name=l130 lab=rdb}
C {devices/lab_pin.sym} 720 230 0 1 {name=l131 lab=src}
C {devices/lab_pin.sym} 720 200 0 1 {name=l132 lab=vdd}
T {low Vt for top of range} 760 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 150 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 980 150 0 0 {name=l134 lab=rd}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l135 lab=rdb}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l136 lab=vdd}
T {minimum inverter} 1060 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 1 {name=l137 lab=rdb}
C {devices/lab_pin.sym} 980 300 0 0 {name=l138 lab=rd}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l140 lab=vss}
T {minimum inverter} 1060 280 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 450 0 0 {name=Cw1 m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 420 0 0 {name=l141 lab=cds}
C {devices/lab_pin.sym} 0 480 0 0 {name=l142 lab=shield}
T {estimated wire, over the shield} 30 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 450 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 420 0 0 {name=l143 lab=src}
C {devices/lab_pin.sym} 300 480 0 0 {name=l144 lab=vss}
T {estimated wire} 330 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 450 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 420 0 0 {name=l145 lab=vbp1}
C {devices/lab_pin.sym} 600 480 0 0 {name=l146 lab=vdd}
T {estimated wire} 630 440 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 450 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 420 0 0 {name=l147 lab=out}
C {devices/lab_pin.sym} 900 480 0 0 {name=l148 lab=vss}
T {estimated wire} 930 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M40 L=0.5 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_M40_s lab=cs}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_M40_g lab=rdb}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_M40_d lab=src}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_M40_b lab=vdd}
T {supply switch, off between reads} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M41 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l_M41_d lab=vbp1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l_M41_g lab=rdb}
C {devices/lab_pin.sym} 420 630 0 1 {name=l_M41_s lab=bg}
C {devices/lab_pin.sym} 420 600 0 1 {name=l_M41_b lab=vss}
T {samples vbp1 between reads} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M42 L=8 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l_M42_s lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l_M42_g lab=bg}
C {devices/lab_pin.sym} 820 630 0 1 {name=l_M42_d lab=vdd}
C {devices/lab_pin.sym} 820 600 0 1 {name=l_M42_b lab=vdd}
T {hold capacitor, takes the gate kick} 860 590 0 0 0.2 0.2 {}
T {SHIELD SWITCH ENABLE} 0 760 0 0 0.3 0.3 {}
T {The shield follows the follower's source while rd and xfer are both high,
and otherwise sits on shold. shold samples the source while rd, xfer and clr
are all high, which the sequencer makes in phases 1 and 2 with vo at its reset
level, so the shield has the reference level of the source whenever C2 is
sampled and its step at the transfer is nil. The shield
never moves while p2 is on vo, and never steps while p2 and cds both float,
where the follower and the shield form a loop of gain near one.} 0 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 820 0 1 {name=l_M6_s lab=vdd}
C {devices/lab_pin.sym} -20 850 0 0 {name=l_M6_g lab=rd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l_M6_d lab=shonb}
C {devices/lab_pin.sym} 20 850 0 1 {name=l_M6_b lab=vdd}
T {minimum NAND} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 850 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 820 0 1 {name=l_M7_s lab=vdd}
C {devices/lab_pin.sym} 380 850 0 0 {name=l_M7_g lab=xfer}
C {devices/lab_pin.sym} 420 880 0 1 {name=l_M7_d lab=shonb}
C {devices/lab_pin.sym} 420 850 0 1 {name=l_M7_b lab=vdd}
T {minimum NAND} 460 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 820 0 1 {name=l_M8_d lab=shonb}
C {devices/lab_pin.sym} 780 850 0 0 {name=l_M8_g lab=rd}
C {devices/lab_pin.sym} 820 880 0 1 {name=l_M8_s lab=nandn}
C {devices/lab_pin.sym} 820 850 0 1 {name=l_M8_b lab=vss}
T {minimum NAND, series pair doubled} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 850 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l_M9_d lab=nandn}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l_M9_g lab=xfer}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l_M9_s lab=vss}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l_M9_b lab=vss}
T {minimum NAND, series pair doubled} 1260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M11 L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l_M11_s lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l_M11_g lab=shonb}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l_M11_d lab=shon}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l_M11_b lab=vdd}
T {off between reads, L 0.5 for leakage} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l_M12_d lab=shon}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l_M12_g lab=shonb}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l_M12_s lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l_M12_b lab=vss}
T {minimum inverter} 460 990 0 0 0.2 0.2 {}
T {SHIELD SWITCH AND HOLD} 0 1110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_M44_d lab=src}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_M44_g lab=shon}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_M44_s lab=shield}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_M44_b lab=vss}
T {few fF to drive, low Vt for the bottom} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1200 0 0 {name=M45 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l_M45_s lab=src}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_M45_g lab=shonb}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l_M45_d lab=shield}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_M45_b lab=vdd}
T {top of the range, L as the output switch} 460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1200 0 0 {name=M43 L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l_M43_s lab=shold}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_M43_g lab=shon}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l_M43_d lab=shield}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l_M43_b lab=vdd}
T {shield on shold, levels near 1.3 V} 860 1190 0 0 0.2 0.2 {}
T {SHIELD LEVEL HOLD} 0 1310 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l_M13_s lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l_M13_g lab=shon}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l_M13_d lab=sampb}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l_M13_b lab=vdd}
T {minimum NAND} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l_M14_s lab=vdd}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l_M14_g lab=clr}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l_M14_d lab=sampb}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l_M14_b lab=vdd}
T {minimum NAND} 460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l_M15_d lab=sampb}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l_M15_g lab=shon}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l_M15_s lab=sampn}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l_M15_b lab=vss}
T {minimum NAND, series pair doubled} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l_M16_d lab=sampn}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l_M16_g lab=clr}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l_M16_s lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l_M16_b lab=vss}
T {minimum NAND, series pair doubled} 1260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1550 0 0 {name=M46 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l_M46_s lab=src}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l_M46_g lab=sampb}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l_M46_d lab=shold}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l_M46_b lab=vdd}
T {samples the source, long L for hold leakage} 60 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1550 0 0 {name=M47 L=8 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l_M47_d lab=vss}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l_M47_g lab=shold}
C {devices/lab_pin.sym} 420 1580 0 1 {name=l_M47_s lab=vss}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l_M47_b lab=vss}
T {hold capacitor, 100 times Cs so p2 barely moves it} 460 1540 0 0 0.2 0.2 {}
