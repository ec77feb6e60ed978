v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=cds}
C {devices/opin.sym} -300 -400 0 0 {name=p2 lab=out}
C {devices/opin.sym} -300 -360 0 0 {name=p7 lab=src}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=rd}
C {devices/ipin.sym} -400 -320 0 0 {name=p4 lab=vbp1}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=3.2 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 lab=src}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=cds}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 lab=src}
T {25 um2 for 2.2 mV mismatch} 60 180 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 0 480 0 0 {name=l142 lab=src}
T {estimated wire, over a shield on src} 30 440 0 0 0.2 0.2 {}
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
