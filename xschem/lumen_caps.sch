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
C {devices/iopin.sym} -300 90 0 0 {name=p9 lab=vss}
T {Terminal c0 is the top plate (capm, met4 side) and c1 the met3 bottom plate,
as the extraction rules of the PDK's Magic technology file order them. No bottom
plate may sit on x or cds.} -40 -260 0 0 0.2 0.2 {}
T {INTEGRATION AND TEST UNITS} -40 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Cfb model=cap_mim_m3_1 W=2.085 L=2.085 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=x}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vo}
T {one 10 fF unit sets gain} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=Ct model=cap_mim_m3_1 W=2.085 L=2.085 MF=1 spiceprefix=X}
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
T {BOTTOM PLATE LOADS} -40 360 0 0 0.3 0.3 {}
T {Met3 reaches 0.14 um past capm on each side, so C2's bottom plate is 7.18 um of met3.
It lies over a met1 shield driven from the buffer's source, with met2 kept clear
between them. The PDK's Magic technology file gives met3 to met1 34.54 aF/um2 of
area and 54.81 aF/um of perimeter: 51.6 um2 x 34.54 + 28.7 um x 54.81 aF = 3.35 fF
from p2 to the shield. The shield follows p2 during the transfer, so this costs
little gain, but its own steps reach p2 while p2 floats.
Cfb is one plate of 2.365 um met3 over substrate (12.37 aF/um2, 40.99 aF/um):
5.59 um2 x 12.37 + 9.46 um x 40.99 aF = 0.46 fF on vo.
C1's plates are 5.13 um of met3 over substrate, 2 x (26.3 um2 x 12.37 + 20.5 um
x 40.99 aF) = 2.33 fF on r1, which floats around the start sample.} -40 400 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 540 0 0 {name=Cw1 m=1 value=3.35f}
C {devices/lab_pin.sym} 0 510 0 1 {name=l13 lab=p2}
C {devices/lab_pin.sym} 0 570 0 1 {name=l14 lab=shield}
T {C2 bottom plate over the met1 shield} 30 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 540 0 0 {name=Cw2 m=1 value=0.46f}
C {devices/lab_pin.sym} 160 510 0 1 {name=l15 lab=vo}
C {devices/lab_pin.sym} 160 570 0 1 {name=l16 lab=vss}
T {Cfb bottom plate to substrate} 190 550 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 540 0 0 {name=Cw3 m=1 value=2.33f}
C {devices/lab_pin.sym} 320 510 0 1 {name=l17 lab=r1}
C {devices/lab_pin.sym} 320 570 0 1 {name=l18 lab=vss}
T {C1 bottom plates to substrate} 350 550 0 0 0.2 0.2 {}
