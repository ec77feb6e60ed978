v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=pd}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=x}
C {devices/iopin.sym} -300 -90 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -300 -60 0 0 {name=p4 lab=sel}
C {devices/iopin.sym} -300 -30 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=vss}
T {SELECT GATE} -20 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=pd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sel}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {NMOS alone, pd and x stay under 0.9 V} -20 50 0 0 0.2 0.2 {}
T {PARK GATE} -20 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=vref}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=selb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=pd}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {NMOS alone passes vref (0.8 V)} -20 250 0 0 0.2 0.2 {}
T {SELECT INVERTER} 460 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -60 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -90 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 460 -60 0 0 {name=l18 lab=sel}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l19 lab=selb}
C {devices/lab_pin.sym} 500 -60 0 1 {name=l20 lab=vdd}
T {minimum size logic} 540 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 60 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 30 0 1 {name=l21 lab=selb}
C {devices/lab_pin.sym} 460 60 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 500 90 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 500 60 0 1 {name=l24 lab=vss}
T {minimum size logic} 540 70 0 0 0.2 0.2 {}
T {JUNCTION BALANCE} 700 -160 0 0 0.3 0.3 {}
T {Each n+ diffusion on x or pd leaks about 70 fA to the substrate at 70 C. A p+
diffusion in the n-well returns about the same current, so every n+ diffusion on
x and pd faces one p+ drain here. The gates sit at vref, so these devices never
conduct and have no GIDL.} 700 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M7 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l25 lab=vref}
C {devices/lab_pin.sym} 700 0 0 0 {name=l26 lab=vref}
C {devices/lab_pin.sym} 740 30 0 1 {name=l27 lab=x}
C {devices/lab_pin.sym} 740 0 0 1 {name=l28 lab=vdd}
T {p+ drain against M1 on x} 700 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 0 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 1 {name=l29 lab=vref}
C {devices/lab_pin.sym} 900 0 0 0 {name=l30 lab=vref}
C {devices/lab_pin.sym} 940 30 0 1 {name=l31 lab=pd}
C {devices/lab_pin.sym} 940 0 0 1 {name=l32 lab=vdd}
T {p+ drain against M1 on pd} 900 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 0 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 1 {name=l33 lab=vref}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l34 lab=vref}
C {devices/lab_pin.sym} 1140 30 0 1 {name=l35 lab=pd}
C {devices/lab_pin.sym} 1140 0 0 1 {name=l36 lab=vdd}
T {p+ drain against M3 on pd} 1100 50 0 0 0.2 0.2 {}
