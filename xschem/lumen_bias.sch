v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=vbp1}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vbp2}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=vbn2}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_s lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_d lab=r1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=vdd}
T {reference stack, sets vbp1} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_M2_s lab=r1}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_M2_g lab=ibias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_M2_d lab=r2}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_M2_b lab=vdd}
T {reference stack, sets vbp1} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_M3_s lab=r2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_M3_g lab=ibias}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_M3_d lab=r3}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_M3_b lab=vdd}
T {reference stack, sets vbp1} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_M4_s lab=r3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_M4_g lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_M4_d lab=m1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_M4_b lab=vdd}
T {reference stack, sets vbp1} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=4 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_M5_s lab=m1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_M5_g lab=ibias}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_M5_d lab=ibias}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_M5_b lab=vdd}
T {wide cascode, keeps the stack saturated} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=4 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_M6_s lab=m1}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_M6_g lab=ibias}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_M6_d lab=gr}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_M6_b lab=vdd}
T {small split, sets the filter resistance} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M7 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_M7_d lab=gr}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_M7_g lab=gr}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_M7_s lab=ibias}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_M7_b lab=vss}
T {diode, sets Vgs on M8} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M8 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l_M8_d lab=ibias}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l_M8_g lab=gr}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l_M8_s lab=vbp1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l_M8_b lab=vss}
T {filter resistor} 1260 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M9 L=8 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l_M9_s lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l_M9_g lab=vbp1}
C {devices/lab_pin.sym} 20 430 0 1 {name=l_M9_d lab=vdd}
C {devices/lab_pin.sym} 20 400 0 1 {name=l_M9_b lab=vdd}
T {filter capacitor, inverted} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M10 L=8 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_M10_s lab=vdd}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_M10_g lab=vbp1}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_M10_d lab=vdd}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_M10_b lab=vdd}
T {filter capacitor, inverted} 460 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M11 L=8 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_M11_s lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_M11_g lab=vbp1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_M11_d lab=vdd}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_M11_b lab=vdd}
T {filter capacitor, inverted} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M12 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_M12_s lab=vdd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_M12_g lab=ibias}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_M12_d lab=f1}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_M12_b lab=vdd}
T {feed stack, half reference} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l_M13_s lab=f1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l_M13_g lab=ibias}
C {devices/lab_pin.sym} 20 630 0 1 {name=l_M13_d lab=f2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l_M13_b lab=vdd}
T {feed stack, half reference} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M14 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 570 0 1 {name=l_M14_s lab=f2}
C {devices/lab_pin.sym} 380 600 0 0 {name=l_M14_g lab=ibias}
C {devices/lab_pin.sym} 420 630 0 1 {name=l_M14_d lab=f3}
C {devices/lab_pin.sym} 420 600 0 1 {name=l_M14_b lab=vdd}
T {feed stack, half reference} 460 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M15 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l_M15_s lab=f3}
C {devices/lab_pin.sym} 780 600 0 0 {name=l_M15_g lab=ibias}
C {devices/lab_pin.sym} 820 630 0 1 {name=l_M15_d lab=f4}
C {devices/lab_pin.sym} 820 600 0 1 {name=l_M15_b lab=vdd}
T {feed stack, half reference} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=M16 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 570 0 1 {name=l_M16_s lab=f4}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l_M16_g lab=ibias}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l_M16_d lab=f5}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l_M16_b lab=vdd}
T {feed stack, half reference} 1260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l_M17_s lab=f5}
C {devices/lab_pin.sym} -20 800 0 0 {name=l_M17_g lab=ibias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l_M17_d lab=f6}
C {devices/lab_pin.sym} 20 800 0 1 {name=l_M17_b lab=vdd}
T {feed stack, half reference} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M18 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 1 {name=l_M18_s lab=f6}
C {devices/lab_pin.sym} 380 800 0 0 {name=l_M18_g lab=ibias}
C {devices/lab_pin.sym} 420 830 0 1 {name=l_M18_d lab=f7}
C {devices/lab_pin.sym} 420 800 0 1 {name=l_M18_b lab=vdd}
T {feed stack, half reference} 460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M19 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l_M19_s lab=f7}
C {devices/lab_pin.sym} 780 800 0 0 {name=l_M19_g lab=ibias}
C {devices/lab_pin.sym} 820 830 0 1 {name=l_M19_d lab=vbn2}
C {devices/lab_pin.sym} 820 800 0 1 {name=l_M19_b lab=vdd}
T {feed stack, half reference} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M20 L=20 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l_M20_d lab=vbn2}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l_M20_g lab=vbn2}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l_M20_s lab=e}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l_M20_b lab=vss}
T {narrow cascode replica, sets vbn2} 1260 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M21 L=2 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l_M21_d lab=e}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l_M21_g lab=e}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l_M21_s lab=vss}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l_M21_b lab=vss}
T {sets input drain level, 64 um2} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M22 L=2 W=32 nf=1 mult=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l_M22_d lab=lg}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l_M22_g lab=e}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l_M22_s lab=vss}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l_M22_b lab=vss}
T {load gate sink, copy of M21} 460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M23 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l_M23_s lab=vdd}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l_M23_g lab=lg}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l_M23_d lab=g1}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l_M23_b lab=vdd}
T {copies the load at half current} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M24 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l_M24_s lab=g1}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l_M24_g lab=lg}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l_M24_d lab=g2}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l_M24_b lab=vdd}
T {copies the load at half current} 1260 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M25 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l_M25_s lab=g2}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l_M25_g lab=lg}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l_M25_d lab=g3}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l_M25_b lab=vdd}
T {copies the load at half current} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M26 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l_M26_s lab=g3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l_M26_g lab=lg}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l_M26_d lab=g4}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l_M26_b lab=vdd}
T {copies the load at half current} 460 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M27 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l_M27_s lab=g4}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l_M27_g lab=lg}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l_M27_d lab=g5}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l_M27_b lab=vdd}
T {copies the load at half current} 860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M28 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l_M28_s lab=g5}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l_M28_g lab=lg}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l_M28_d lab=g6}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l_M28_b lab=vdd}
T {copies the load at half current} 1260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M29 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l_M29_s lab=g6}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l_M29_g lab=lg}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l_M29_d lab=g7}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l_M29_b lab=vdd}
T {copies the load at half current} 60 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M30 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l_M30_s lab=g7}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l_M30_g lab=lg}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l_M30_d lab=lm}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l_M30_b lab=vdd}
T {copies the load at half current} 460 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=M31 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l_M31_s lab=lm}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l_M31_g lab=ibias}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l_M31_d lab=lg}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l_M31_b lab=vdd}
T {copy of the amplifier cascode, gate before the filter} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=M32 L=6 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l_M32_s lab=lm}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l_M32_g lab=ibias}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l_M32_d lab=gl}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l_M32_b lab=vdd}
T {small split, sets the filter resistance} 1260 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M33 L=1 W=16 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l_M33_d lab=gl}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l_M33_g lab=gl}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l_M33_s lab=lg}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l_M33_b lab=vss}
T {wide diode, low Vgs on M34} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=M34 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l_M34_d lab=lg}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l_M34_g lab=gl}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l_M34_s lab=vbp2}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l_M34_b lab=vss}
T {filter resistor} 460 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1600 0 0 {name=M35 L=8 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l_M35_s lab=vdd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l_M35_g lab=vbp2}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l_M35_d lab=vdd}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l_M35_b lab=vdd}
T {filter capacitor, inverted} 860 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1600 0 0 {name=M36 L=8 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l_M36_s lab=vdd}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l_M36_g lab=vbp2}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l_M36_d lab=vdd}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l_M36_b lab=vdd}
T {filter capacitor, inverted} 1260 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M37 L=8 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l_M37_s lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l_M37_g lab=vbp2}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l_M37_d lab=vdd}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l_M37_b lab=vdd}
T {filter capacitor, inverted} 60 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1800 0 0 {name=M38 L=0.5 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l_M38_d lab=vbp2}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l_M38_g lab=vbp2}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l_M38_s lab=lg}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l_M38_b lab=vss}
T {start-up slew diode, idle at zero Vds} 460 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2000 0 0 {name=M39 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l_M39_d lab=vbp1}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l_M39_g lab=vbp1}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l_M39_s lab=ibias}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l_M39_b lab=vss}
T {slew diode for vbp1 where no pulse comes, 2 um keeps it under 1% of M8's conductance and 0.25 pA of junction at ff 70 C} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2000 0 0 {name=M40 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l_M40_d lab=vbp1}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l_M40_g lab=start}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l_M40_s lab=ibias}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l_M40_b lab=vss}
T {start-up switch across M8, smallest drain on vbp1} 460 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 2000 0 0 {name=M41 L=0.5 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l_M41_d lab=vbp2}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l_M41_g lab=start}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l_M41_s lab=lg}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l_M41_b lab=vss}
T {start-up switch across M34, smallest drain on vbp2} 860 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2200 0 0 {name=Ct model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l_Ct_top lab=start}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l_Ct_bottom lab=vdd}
T {about 100 fF, lifts start with vdd} 60 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M42 L=20 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l_M42_d lab=start}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l_M42_g lab=e}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l_M42_s lab=vss}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l_M42_b lab=vss}
T {12 to 17 pA from e, drains start 4 to 5 ms after e rises} 460 2190 0 0 0.2 0.2 {}
T {vbp1 is the reference stack's gate, filtered, for the buffer and the cascodes.
vbp2 is the gate of the amplifier's load, which runs in moderate inversion, so its
own branch copies the load at half current behind a filter with its corner near
50 Hz. M38 pulls vbp2 down from vdd at start-up and carries nothing once vbp2
equals lg.
A supply ramp carries both filtered lines up with vdd, and each filter resistor
passes back down only its saturated current (M8 about 40 pA, M34 about 10 pA).
Without the switches vbp1 took 6 to 8 ms, and vbp2, left some 230 mV above lg
where M38 stops, held the amplifier's start to 13 to 19 ms. Ct lifts start with
vdd, which closes M40 and M41 across the filter resistors until M42 has drained
it. In steady state start sits at vss, so both switches are off with their
gates 0.5 V or more below their sources. M38 and M39 pull the lines down where
no pulse comes.} 0 2300 0 0 0.2 0.2 {}
