v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vdd}
C {iopin.sym} -200 60 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=pad}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {narrow, so its hot edge leakage (2 pA at ff_hot) stays below the pmos clamp's} 60 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2 W=10 L=0.2 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=pad}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {short L leaks 4 to 70 pA into the pad when hot, so the net clamp leakage flows into the input} 480 40 0 0 0.18 0.18 {}
