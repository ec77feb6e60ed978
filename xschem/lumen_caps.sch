v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -150 0 0 {name=p1 lab=x}
C {devices/iopin.sym} -300 -120 0 0 {name=p2 lab=vo}
C {devices/iopin.sym} -300 -90 0 0 {name=p3 lab=drive}
C {devices/iopin.sym} -300 -60 0 0 {name=p4 lab=p1}
C {devices/iopin.sym} -300 -30 0 0 {name=p5 lab=p2}
C {devices/iopin.sym} -300 0 0 0 {name=p6 lab=cds}
C {devices/iopin.sym} -300 30 0 0 {name=p7 lab=r1}
C {devices/iopin.sym} -300 60 0 0 {name=p8 lab=shield}
T {Terminal c0 is the top plate (capm, met4 side) and c1 the met3 bottom plate,
as the extraction rules of the PDK's Magic technology file order them. No bottom
plate may sit on x or cds.} -40 -260 0 0 0.2 0.2 {}
T {INTEGRATION AND TEST UNITS} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cfb model=cap_mim_m3_1 W=1.96 L=1.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vo}
T {one 10 fF unit sets gain} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=Ct model=cap_mim_m3_1 W=1.96 L=1.96 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 1 {name=l3 lab=x}
C {devices/lab_pin.sym} 160 30 0 1 {name=l4 lab=drive}
T {same unit as Cfb} 190 40 0 0 0.2 0.2 {}
T {SAMPLING CAPACITORS} -40 120 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C1a model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 1 {name=l5 lab=p1}
C {devices/lab_pin.sym} 0 270 0 1 {name=l6 lab=r1}
T {large plate of C1} 30 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 240 0 0 {name=C1b model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 210 0 1 {name=l7 lab=p1}
C {devices/lab_pin.sym} 160 270 0 1 {name=l8 lab=r1}
T {large plate of C1} 190 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 240 0 0 {name=C2 model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 210 0 1 {name=l9 lab=cds}
C {devices/lab_pin.sym} 320 270 0 1 {name=l10 lab=p2}
T {one large plate, least perimeter on p2} 350 280 0 0 0.2 0.2 {}
