v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -120 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 -90 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vss}
T {STACKED NMOS PAIR} -20 -160 0 0 0.3 0.3 {}
T {a only ever passes b at vref (0.8 V), which an NMOS passes, so the pair has
no PMOS and no inverter on a. mid floats while off, so the outer device
on a keeps a small Vds when a falls near ground.} -20 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {minimum junction on a, halo keeps Vt high} -20 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=mid}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=vss}
T {same device, stacked for leakage} 220 50 0 0 0.2 0.2 {}
