v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=x}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=vo}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=vbp1}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=vbp2}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vbn2}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_M1_d lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1_g lab=x}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_M1_s lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_M1_b lab=vss}
T {input, flicker against gate load} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=20 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l_M2_d lab=vo}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_M2_g lab=vbn2}
C {devices/lab_pin.sym} 420 30 0 1 {name=l_M2_s lab=n1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l_M2_b lab=vss}
T {long cascode, output resistance} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=4 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l_M3_s lab=n2}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_M3_g lab=vbp1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l_M3_d lab=vo}
C {devices/lab_pin.sym} 820 0 0 1 {name=l_M3_b lab=vdd}
T {gate on vbp1, Vsg sets the stack's Vsd near 0.2 V} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l_M4_s lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_M4_g lab=vbp2}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l_M4_d lab=s1}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l_M4_b lab=vdd}
T {2/40 stack, saturates under 0.2 V} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l_M5_s lab=s1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l_M5_g lab=vbp2}
C {devices/lab_pin.sym} 20 230 0 1 {name=l_M5_d lab=s2}
C {devices/lab_pin.sym} 20 200 0 1 {name=l_M5_b lab=vdd}
T {2/40 stack, saturates under 0.2 V} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M6 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l_M6_s lab=s2}
C {devices/lab_pin.sym} 380 200 0 0 {name=l_M6_g lab=vbp2}
C {devices/lab_pin.sym} 420 230 0 1 {name=l_M6_d lab=s3}
C {devices/lab_pin.sym} 420 200 0 1 {name=l_M6_b lab=vdd}
T {2/40 stack, saturates under 0.2 V} 460 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=M7 L=10 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l_M7_s lab=s3}
C {devices/lab_pin.sym} 780 200 0 0 {name=l_M7_g lab=vbp2}
C {devices/lab_pin.sym} 820 230 0 1 {name=l_M7_d lab=n2}
C {devices/lab_pin.sym} 820 200 0 1 {name=l_M7_b lab=vdd}
T {2/40 stack, saturates under 0.2 V} 860 190 0 0 0.2 0.2 {}
