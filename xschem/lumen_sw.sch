v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
T {SWITCH PAIR} -20 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {minimum L keeps halo Vt high} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 0 0 0 {name=M2 L=0.8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=vdd}
T {long L limits leakage near 1.55 V} 220 50 0 0 0.2 0.2 {}
T {ENABLE INVERTER} 460 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l11 lab=enb}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l12 lab=vdd}
T {minimum size logic} 540 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l13 lab=enb}
C {devices/lab_pin.sym} 460 60 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 500 90 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 500 60 0 1 {name=l16 lab=vss}
T {minimum size logic} 540 70 0 0 0.2 0.2 {}
