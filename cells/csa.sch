v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {opin.sym} -200 30 0 0 {name=p2 lab=out}
C {ipin.sym} -200 60 0 0 {name=p3 lab=cal}
C {opin.sym} -200 90 0 0 {name=p4 lab=vgf}
C {opin.sym} -200 120 0 0 {name=p5 lab=vinr}
C {ipin.sym} -200 150 0 0 {name=p6 lab=rst}
C {ipin.sym} -200 180 0 0 {name=p7 lab=ib}
C {iopin.sym} -200 210 0 0 {name=p8 lab=vdd}
C {iopin.sym} -200 240 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=480 L=0.3 nf=48 mult=1 ad=69.6 as=72.5 pd=493.92 ps=514.5 nrd=0.0006 nrs=0.0006 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input device, moderate inversion at 400 uA for gm near 6 mS with 0.7 pF of gate} 60 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M2 W=240 L=0.3 nf=24 mult=1 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l5 lab=out}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=vcpf}
C {lab_pin.sym} 440 -30 0 1 {name=l7 lab=x1}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {pmos cascode, half the input width} 480 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 W=300 L=0.5 nf=30 mult=1 ad=43.5 as=46.4 pd=308.7 ps=329.28 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=vcnf}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=x2}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {nmos cascode, low vdsat for output headroom at ss_cold} 900 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 W=300 L=3 nf=30 mult=1 ad=43.5 as=46.4 pd=308.7 ps=329.28 nrd=0.001 nrs=0.001 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=x2}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=vbnf}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=xd}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {400 uA sink, large area against flicker noise, 0.17 V vdsat for ss_cold headroom} 1320 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1680 0 0 0 {name=R2 L=0.8 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 -30 0 0 {name=l17 lab=xd}
C {lab_pin.sym} 1680 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1660 0 0 0 {name=l19 lab=vss}
T {degeneration, 50 mV, all the headroom at ss_cold allows} 1740 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=Mfa W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 190 0 1 {name=l20 lab=in}
C {lab_pin.sym} -20 220 0 0 {name=l21 lab=vgf}
C {lab_pin.sym} 20 250 0 1 {name=l22 lab=fm}
C {lab_pin.sym} 20 220 0 1 {name=l23 lab=vss}
T {feedback stack, top; three long devices in series have about 2qI of drain noise in the models, one alone 1.6 times; copied 100 times by the pole-zero network} 60 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 220 0 0 {name=C1 model=cap_mim_m3_1 W=4.72 L=4.72 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l24 lab=in}
C {lab_pin.sym} 420 250 0 0 {name=l25 lab=out}
T {feedback capacitor, 47.4 fF; with the 2.7 fF of extracted wiring between in and out this gives the smallest pole-zero tail at 0.2 nA} 480 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 220 0 0 {name=C2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 190 0 0 {name=l26 lab=in}
C {lab_pin.sym} 840 250 0 0 {name=l27 lab=cal}
T {test injection, 20 fF} 900 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 220 0 0 {name=MB0 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l28 lab=ib}
C {lab_pin.sym} 1240 220 0 0 {name=l29 lab=ib}
C {lab_pin.sym} 1280 190 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1280 220 0 1 {name=l31 lab=vdd}
T {reference diode for the 10 uA from the bias block} 1320 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 220 0 0 {name=MB1 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l32 lab=vbn}
C {lab_pin.sym} 1660 220 0 0 {name=l33 lab=ib}
C {lab_pin.sym} 1700 190 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1700 220 0 1 {name=l35 lab=vdd}
T {10 uA into the nmos reference} 1740 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN0 W=5 L=2 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l36 lab=vbn}
C {lab_pin.sym} -20 440 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 20 470 0 1 {name=l38 lab=x0}
C {lab_pin.sym} 20 440 0 1 {name=l39 lab=vss}
T {reference, one sixtieth of the sink} 60 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 420 440 0 0 {name=R3 L=6.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 410 0 0 {name=l40 lab=x0}
C {lab_pin.sym} 420 470 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 400 440 0 0 {name=l42 lab=vss}
T {sixty times the sink's degeneration} 480 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=MPR W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l43 lab=vbn}
C {lab_pin.sym} 820 440 0 0 {name=l44 lab=gpn}
C {lab_pin.sym} 860 470 0 1 {name=l45 lab=vbnf}
C {lab_pin.sym} 860 440 0 1 {name=l46 lab=vss}
T {pseudo-resistor, about 40 Mohm at the replica's 0.8 nA, keeps the reference's noise off the sink} 900 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 440 0 0 {name=MRN W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l47 lab=gpn}
C {lab_pin.sym} 1240 440 0 0 {name=l48 lab=gpn}
C {lab_pin.sym} 1280 470 0 1 {name=l49 lab=vbn}
C {lab_pin.sym} 1280 440 0 1 {name=l50 lab=vss}
T {replica of the pseudo-resistor, sets its gate drive} 1320 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 440 0 0 {name=MQ1 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 1 {name=l51 lab=vbq}
C {lab_pin.sym} 1660 440 0 0 {name=l52 lab=ib}
C {lab_pin.sym} 1700 410 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1700 440 0 1 {name=l54 lab=vdd}
T {about 100 nA for the pseudo-resistor bias} 1740 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MQ2 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l55 lab=vbq}
C {lab_pin.sym} -20 660 0 0 {name=l56 lab=vbq}
C {lab_pin.sym} 20 690 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 20 660 0 1 {name=l58 lab=vss}
T {reference for the 0.8 nA sink} 60 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MQ3 W=0.42 L=19 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l59 lab=vpq}
C {lab_pin.sym} 400 660 0 0 {name=l60 lab=vbq}
C {lab_pin.sym} 440 690 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l62 lab=vss}
T {about 0.8 nA at tt (0.4 to 0.8 nA over the corners); L of 20 has no model at ss, -10 C} 480 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=MQ4 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l63 lab=vpq}
C {lab_pin.sym} 820 660 0 0 {name=l64 lab=vpq}
C {lab_pin.sym} 860 630 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 860 660 0 1 {name=l66 lab=vdd}
T {mirror for the 0.8 nA sources} 900 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 660 0 0 {name=MQ5 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 690 0 1 {name=l67 lab=gpn}
C {lab_pin.sym} 1240 660 0 0 {name=l68 lab=vpq}
C {lab_pin.sym} 1280 630 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1280 660 0 1 {name=l70 lab=vdd}
T {0.8 nA into the replica} 1320 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 660 0 0 {name=C4 model=cap_mim_m3_1 W=100 L=100 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 630 0 0 {name=l71 lab=vbnf}
C {lab_pin.sym} 1680 690 0 0 {name=l72 lab=vss}
T {20 pF, the filter's own resistor noise falls with the square of it} 1740 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MBY W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l73 lab=vbn}
C {lab_pin.sym} -20 880 0 0 {name=l74 lab=rst}
C {lab_pin.sym} 20 910 0 1 {name=l75 lab=vbnf}
C {lab_pin.sym} 20 880 0 1 {name=l76 lab=vss}
T {bypasses the filter while rst is high so start-up is fast} 60 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=MB3 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 910 0 1 {name=l77 lab=vbm}
C {lab_pin.sym} 400 880 0 0 {name=l78 lab=ib}
C {lab_pin.sym} 440 850 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 440 880 0 1 {name=l80 lab=vdd}
T {10 uA for the other nmos biases} 480 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=MN4 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l81 lab=vbm}
C {lab_pin.sym} 820 880 0 0 {name=l82 lab=vbm}
C {lab_pin.sym} 860 910 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 860 880 0 1 {name=l84 lab=vss}
T {plain reference for the cascode and replica sinks} 900 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 880 0 0 {name=MB2 W=10 L=1 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 910 0 1 {name=l85 lab=vcn}
C {lab_pin.sym} 1240 880 0 0 {name=l86 lab=ib}
C {lab_pin.sym} 1280 850 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 1280 880 0 1 {name=l88 lab=vdd}
T {10 uA for the nmos cascode bias} 1320 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=MN1 W=1.8 L=6 nf=1 mult=1 ad=0.522 as=0.522 pd=4.18 ps=4.18 nrd=0.1611 nrs=0.1611 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l89 lab=vcn}
C {lab_pin.sym} 1660 880 0 0 {name=l90 lab=vcn}
C {lab_pin.sym} 1700 910 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1700 880 0 1 {name=l92 lab=vss}
T {high current density so vcn leaves the sink about 0.3 V} 1740 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MP1 W=8 L=4 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l93 lab=vcp}
C {lab_pin.sym} -20 1100 0 0 {name=l94 lab=vcp}
C {lab_pin.sym} 20 1070 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l96 lab=vdd}
T {high current density diode, tracks pmos threshold and supply} 60 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=MN2 W=10 L=2 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l97 lab=vcp}
C {lab_pin.sym} 400 1100 0 0 {name=l98 lab=vbm}
C {lab_pin.sym} 440 1130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 440 1100 0 1 {name=l100 lab=vss}
T {10 uA through the pmos cascode bias} 480 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=MR1 W=10 L=0.3 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1130 0 1 {name=l101 lab=xr}
C {lab_pin.sym} 820 1100 0 0 {name=l102 lab=vir}
C {lab_pin.sym} 860 1070 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 860 1100 0 1 {name=l104 lab=vdd}
T {replica of one input finger at equal current density} 900 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MR3 W=5 L=0.3 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1130 0 1 {name=l105 lab=vir}
C {lab_pin.sym} 1240 1100 0 0 {name=l106 lab=vcpf}
C {lab_pin.sym} 1280 1070 0 1 {name=l107 lab=xr}
C {lab_pin.sym} 1280 1100 0 1 {name=l108 lab=vdd}
T {cascode so the replica sees the input device's drain voltage} 1320 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1680 1100 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 1070 0 0 {name=l109 lab=vir}
C {lab_pin.sym} 1680 1130 0 0 {name=l110 lab=vsr}
C {lab_pin.sym} 1660 1100 0 0 {name=l111 lab=vss}
T {150 mV servo reference below the replica} 1740 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MN3 W=8.33 L=2 nf=1 mult=1 ad=2.4157 as=2.4157 pd=17.24 ps=17.24 nrd=0.0348 nrs=0.0348 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l112 lab=vsr}
C {lab_pin.sym} -20 1320 0 0 {name=l113 lab=vbm}
C {lab_pin.sym} 20 1350 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 20 1320 0 1 {name=l115 lab=vss}
T {8.33 uA, the input device density in the replica} 60 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1320 0 0 {name=MS1 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1350 0 1 {name=l116 lab=sa}
C {lab_pin.sym} 400 1320 0 0 {name=l117 lab=out}
C {lab_pin.sym} 440 1290 0 1 {name=l118 lab=st}
C {lab_pin.sym} 440 1320 0 1 {name=l119 lab=vdd}
T {servo pair, weak inversion} 480 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1320 0 0 {name=MS2 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1350 0 1 {name=l120 lab=sb}
C {lab_pin.sym} 820 1320 0 0 {name=l121 lab=vsr}
C {lab_pin.sym} 860 1290 0 1 {name=l122 lab=st}
C {lab_pin.sym} 860 1320 0 1 {name=l123 lab=vdd}
T {servo pair, weak inversion} 900 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1320 0 0 {name=MS3 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1350 0 1 {name=l124 lab=st}
C {lab_pin.sym} 1240 1320 0 0 {name=l125 lab=ib}
C {lab_pin.sym} 1280 1290 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1280 1320 0 1 {name=l127 lab=vdd}
T {servo tail, about 100 nA} 1320 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1320 0 0 {name=MS4 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l128 lab=sa}
C {lab_pin.sym} 1660 1320 0 0 {name=l129 lab=sa}
C {lab_pin.sym} 1700 1350 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1700 1320 0 1 {name=l131 lab=vss}
T {servo load} 1740 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MS5 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l132 lab=sb}
C {lab_pin.sym} -20 1540 0 0 {name=l133 lab=sb}
C {lab_pin.sym} 20 1570 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l135 lab=vss}
T {servo load} 60 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1540 0 0 {name=MS6 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1510 0 1 {name=l136 lab=vgf}
C {lab_pin.sym} 400 1540 0 0 {name=l137 lab=sb}
C {lab_pin.sym} 440 1570 0 1 {name=l138 lab=vss}
C {lab_pin.sym} 440 1540 0 1 {name=l139 lab=vss}
T {one twentieth of the load current, to slow the servo} 480 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MS7 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1510 0 1 {name=l140 lab=sc}
C {lab_pin.sym} 820 1540 0 0 {name=l141 lab=sa}
C {lab_pin.sym} 860 1570 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 860 1540 0 1 {name=l143 lab=vss}
T {one twentieth of the other side} 900 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MS8 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1570 0 1 {name=l144 lab=sc}
C {lab_pin.sym} 1240 1540 0 0 {name=l145 lab=sc}
C {lab_pin.sym} 1280 1510 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 1280 1540 0 1 {name=l147 lab=vdd}
T {output mirror diode} 1320 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1540 0 0 {name=MS9 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1570 0 1 {name=l148 lab=vgf}
C {lab_pin.sym} 1660 1540 0 0 {name=l149 lab=sc}
C {lab_pin.sym} 1700 1510 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1700 1540 0 1 {name=l151 lab=vdd}
T {output source} 1740 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=C3 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1730 0 0 {name=l152 lab=vgf}
C {lab_pin.sym} 0 1790 0 0 {name=l153 lab=vss}
T {servo integrator, 5 pF} 60 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1760 0 0 {name=MC1 W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l154 lab=vcl}
C {lab_pin.sym} 400 1760 0 0 {name=l155 lab=ib}
C {lab_pin.sym} 440 1730 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 440 1760 0 1 {name=l157 lab=vdd}
T {about 45 nA for the clamp reference; at 90 nA the three-device clamp stack left it unsaturated at ff_hot} 480 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1760 0 0 {name=MC2 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l158 lab=vcl}
C {lab_pin.sym} 820 1760 0 0 {name=l159 lab=vcl}
C {lab_pin.sym} 860 1790 0 1 {name=l160 lab=cm}
C {lab_pin.sym} 860 1760 0 1 {name=l161 lab=vss}
T {clamp reference, top; a copy of the feedback stack so the clamp sets the same current} 900 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 1760 0 0 {name=MC3 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 1240 1760 0 0 {name=l163 lab=vcl}
C {lab_pin.sym} 1280 1790 0 1 {name=l164 lab=vgf}
C {lab_pin.sym} 1280 1760 0 1 {name=l165 lab=vss}
T {holds vgf at least a few kT/q of gate drive above out} 1320 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1760 0 0 {name=MPR2 W=0.42 L=10 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 1 {name=l166 lab=vcn}
C {lab_pin.sym} 1660 1760 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1700 1790 0 1 {name=l168 lab=vcnf}
C {lab_pin.sym} 1700 1760 0 1 {name=l169 lab=vss}
T {long channel resistor, filters the cascode gate} 1740 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1980 0 0 {name=C5 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1950 0 0 {name=l170 lab=vcnf}
C {lab_pin.sym} 0 2010 0 0 {name=l171 lab=vss}
T {5 pF on the cascode gate} 60 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1980 0 0 {name=MBY2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=l172 lab=vcn}
C {lab_pin.sym} 400 1980 0 0 {name=l173 lab=rst}
C {lab_pin.sym} 440 2010 0 1 {name=l174 lab=vcnf}
C {lab_pin.sym} 440 1980 0 1 {name=l175 lab=vss}
T {bypass while rst is high} 480 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 1980 0 0 {name=MPR3 W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l176 lab=vcp}
C {lab_pin.sym} 820 1980 0 0 {name=l177 lab=gqc}
C {lab_pin.sym} 860 2010 0 1 {name=l178 lab=vcpf}
C {lab_pin.sym} 860 1980 0 1 {name=l179 lab=vss}
T {pseudo-resistor, about 40 Mohm, keeps the pmos bias chain's noise off the cascode gate} 900 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1980 0 0 {name=C6 model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1950 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 1260 2010 0 0 {name=l181 lab=vcpf}
T {5 pF, cascode gate held to the supply it tracks} 1320 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1980 0 0 {name=MBY3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1950 0 1 {name=l182 lab=vcp}
C {lab_pin.sym} 1660 1980 0 0 {name=l183 lab=rst}
C {lab_pin.sym} 1700 2010 0 1 {name=l184 lab=vcpf}
C {lab_pin.sym} 1700 1980 0 1 {name=l185 lab=vss}
T {bypass while rst is high} 1740 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2200 0 0 {name=Mfb W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l186 lab=fm}
C {lab_pin.sym} -20 2200 0 0 {name=l187 lab=vgf}
C {lab_pin.sym} 20 2230 0 1 {name=l188 lab=fn}
C {lab_pin.sym} 20 2200 0 1 {name=l189 lab=vss}
T {feedback stack, middle} 60 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2200 0 0 {name=Mfc W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l190 lab=fn}
C {lab_pin.sym} 400 2200 0 0 {name=l191 lab=vgf}
C {lab_pin.sym} 440 2230 0 1 {name=l192 lab=out}
C {lab_pin.sym} 440 2200 0 1 {name=l193 lab=vss}
T {feedback stack, bottom} 480 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2200 0 0 {name=MC2b W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2170 0 1 {name=l194 lab=cm}
C {lab_pin.sym} 820 2200 0 0 {name=l195 lab=vcl}
C {lab_pin.sym} 860 2230 0 1 {name=l196 lab=cn}
C {lab_pin.sym} 860 2200 0 1 {name=l197 lab=vss}
T {clamp reference, middle} 900 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 2200 0 0 {name=MC2c W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 1 {name=l198 lab=cn}
C {lab_pin.sym} 1240 2200 0 0 {name=l199 lab=vcl}
C {lab_pin.sym} 1280 2230 0 1 {name=l200 lab=out}
C {lab_pin.sym} 1280 2200 0 1 {name=l201 lab=vss}
T {clamp reference, bottom} 1320 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2200 0 0 {name=MQ6 W=0.42 L=8 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2230 0 1 {name=l202 lab=gqv}
C {lab_pin.sym} 1660 2200 0 0 {name=l203 lab=vpq}
C {lab_pin.sym} 1700 2170 0 1 {name=l204 lab=vdd}
C {lab_pin.sym} 1700 2200 0 1 {name=l205 lab=vdd}
T {about 0.2 nA into the replica filter's bias diode, a quarter of its neighbours'} 1740 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2420 0 0 {name=MRV W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l206 lab=gqv}
C {lab_pin.sym} -20 2420 0 0 {name=l207 lab=gqv}
C {lab_pin.sym} 20 2450 0 1 {name=l208 lab=vir}
C {lab_pin.sym} 20 2420 0 1 {name=l209 lab=vss}
T {replica of the pseudo-resistor, source on the replica node} 60 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 2420 0 0 {name=MPV W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 2390 0 1 {name=l210 lab=vir}
C {lab_pin.sym} 400 2420 0 0 {name=l211 lab=gqv}
C {lab_pin.sym} 440 2450 0 1 {name=l212 lab=vinr}
C {lab_pin.sym} 440 2420 0 1 {name=l213 lab=vss}
T {pseudo-resistor, about 150 Mohm, keeps the bias chain's noise off the shaper's reference} 480 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2420 0 0 {name=C7 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 2390 0 0 {name=l214 lab=vinr}
C {lab_pin.sym} 840 2450 0 0 {name=l215 lab=vss}
T {3.2 pF, filter corner near 300 Hz} 900 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2420 0 0 {name=MBY4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 1 {name=l216 lab=vir}
C {lab_pin.sym} 1240 2420 0 0 {name=l217 lab=rst}
C {lab_pin.sym} 1280 2450 0 1 {name=l218 lab=vinr}
C {lab_pin.sym} 1280 2420 0 1 {name=l219 lab=vss}
T {bypass while rst is high} 1320 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2420 0 0 {name=MQ7 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2450 0 1 {name=l220 lab=gqc}
C {lab_pin.sym} 1660 2420 0 0 {name=l221 lab=vpq}
C {lab_pin.sym} 1700 2390 0 1 {name=l222 lab=vdd}
C {lab_pin.sym} 1700 2420 0 1 {name=l223 lab=vdd}
T {0.8 nA into the cascode filter's bias diode} 1740 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2640 0 0 {name=MRC W=0.42 L=4 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l224 lab=gqc}
C {lab_pin.sym} -20 2640 0 0 {name=l225 lab=gqc}
C {lab_pin.sym} 20 2670 0 1 {name=l226 lab=vcp}
C {lab_pin.sym} 20 2640 0 1 {name=l227 lab=vss}
T {replica of the pseudo-resistor, source on the cascode bias} 60 2680 0 0 0.18 0.18 {}
