v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=hit}
C {ipin.sym} -200 30 0 0 {name=p2 lab=counting}
C {ipin.sym} -200 60 0 0 {name=p3 lab=gate_enable}
C {ipin.sym} -200 90 0 0 {name=p4 lab=blr_enable}
C {ipin.sym} -200 120 0 0 {name=p5 lab=delay0}
C {ipin.sym} -200 150 0 0 {name=p6 lab=delay1}
C {opin.sym} -200 180 0 0 {name=p7 lab=gate}
C {opin.sym} -200 210 0 0 {name=p8 lab=blr}
C {iopin.sym} -200 240 0 0 {name=p9 lab=ib}
C {iopin.sym} -200 270 0 0 {name=p10 lab=vdd}
C {iopin.sym} -200 300 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB0 W=16 L=2 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {reference diode for the 10 ua from the bias block} 60 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=MBq W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tq}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {0.5 ua, quiet timer} 480 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MBm W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tm}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {65 na, longest gate} 900 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 0 0 0 {name=MBd W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=td}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {1 ua, restore delay} 1320 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MBw W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=tw}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {1 ua, restore width} 1740 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=Cq model=cap_mim_m3_1 W=18.1 L=18.1 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l21 lab=tq}
C {lab_pin.sym} 0 250 0 0 {name=l22 lab=vss}
T {1.0 us to the inverter threshold} 60 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 220 0 0 {name=Cm model=cap_mim_m3_1 W=18.6 L=18.6 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 190 0 0 {name=l23 lab=tm}
C {lab_pin.sym} 420 250 0 0 {name=l24 lab=vss}
T {8 us at 65 na} 480 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 220 0 0 {name=Cd0 model=cap_mim_m3_1 W=14.3 L=14.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 190 0 0 {name=l25 lab=td}
C {lab_pin.sym} 840 250 0 0 {name=l26 lab=vss}
T {0.3 us, delay code 0} 900 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 220 0 0 {name=Cd1 model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 190 0 0 {name=l27 lab=td}
C {lab_pin.sym} 1260 250 0 0 {name=l28 lab=cd1}
T {0.4 us more with delay bit 0} 1320 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 220 0 0 {name=Cd2 model=cap_mim_m3_1 W=23.4 L=23.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 190 0 0 {name=l29 lab=td}
C {lab_pin.sym} 1680 250 0 0 {name=l30 lab=cd2}
T {0.8 us more with delay bit 1} 1740 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=Cw model=cap_mim_m3_1 W=16.5 L=16.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l31 lab=tw}
C {lab_pin.sym} 0 470 0 0 {name=l32 lab=vss}
T {0.4 us restore} 60 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=MSd1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 410 0 1 {name=l33 lab=cd1}
C {lab_pin.sym} 400 440 0 0 {name=l34 lab=delay0}
C {lab_pin.sym} 440 470 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 440 440 0 1 {name=l36 lab=vss}
T {bottom plate switch, full gate drive} 480 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=MSd2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 410 0 1 {name=l37 lab=cd2}
C {lab_pin.sym} 820 440 0 0 {name=l38 lab=delay1}
C {lab_pin.sym} 860 470 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 860 440 0 1 {name=l40 lab=vss}
T {bottom plate switch, full gate drive} 900 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=MRq1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 410 0 1 {name=l41 lab=tq}
C {lab_pin.sym} 1240 440 0 0 {name=l42 lab=hitb}
C {lab_pin.sym} 1280 470 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1280 440 0 1 {name=l44 lab=vss}
T {clears the quiet timer on hit} 1320 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=MRq2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 410 0 1 {name=l45 lab=tq}
C {lab_pin.sym} 1660 440 0 0 {name=l46 lab=blr}
C {lab_pin.sym} 1700 470 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1700 440 0 1 {name=l48 lab=vss}
T {clears the quiet timer during a restore} 1740 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MRm1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l49 lab=tm}
C {lab_pin.sym} -20 660 0 0 {name=l50 lab=gn}
C {lab_pin.sym} 20 690 0 1 {name=l51 lab=mr}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vss}
T {clears the longest gate timer} 60 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=MRm2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 630 0 1 {name=l53 lab=mr}
C {lab_pin.sym} 400 660 0 0 {name=l54 lab=quiet}
C {lab_pin.sym} 440 690 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 440 660 0 1 {name=l56 lab=vss}
T {only once quiet, so a gate ended by this timer stays ended until hit has been low} 480 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=MRd W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 630 0 1 {name=l57 lab=td}
C {lab_pin.sym} 820 660 0 0 {name=l58 lab=gn}
C {lab_pin.sym} 860 690 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 860 660 0 1 {name=l60 lab=vss}
T {clears the delay timer} 900 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=MRw W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 630 0 1 {name=l61 lab=tw}
C {lab_pin.sym} 1240 660 0 0 {name=l62 lab=dn}
C {lab_pin.sym} 1280 690 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1280 660 0 1 {name=l64 lab=vss}
T {clears the width timer} 1320 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=MTqan W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 630 0 1 {name=l65 lab=qn}
C {lab_pin.sym} 1660 660 0 0 {name=l66 lab=tq}
C {lab_pin.sym} 1700 690 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1700 660 0 1 {name=l68 lab=vss}
T {long threshold inverter, small crowbar current} 1740 700 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MTqap W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} -20 880 0 0 {name=l70 lab=tq}
C {lab_pin.sym} 20 910 0 1 {name=l71 lab=qn}
C {lab_pin.sym} 20 880 0 1 {name=l72 lab=vdd}
T {twice the nmos width} 60 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=MTqbn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 850 0 1 {name=l73 lab=quiet}
C {lab_pin.sym} 400 880 0 0 {name=l74 lab=qn}
C {lab_pin.sym} 440 910 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 440 880 0 1 {name=l76 lab=vss}
T {minimum inverter} 480 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 880 0 0 {name=MTqbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 850 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 820 880 0 0 {name=l78 lab=qn}
C {lab_pin.sym} 860 910 0 1 {name=l79 lab=quiet}
C {lab_pin.sym} 860 880 0 1 {name=l80 lab=vdd}
T {twice the nmos width} 900 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=MTman W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 850 0 1 {name=l81 lab=mn}
C {lab_pin.sym} 1240 880 0 0 {name=l82 lab=tm}
C {lab_pin.sym} 1280 910 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1280 880 0 1 {name=l84 lab=vss}
T {long threshold inverter, small crowbar current} 1320 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 880 0 0 {name=MTmap W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 850 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1660 880 0 0 {name=l86 lab=tm}
C {lab_pin.sym} 1700 910 0 1 {name=l87 lab=mn}
C {lab_pin.sym} 1700 880 0 1 {name=l88 lab=vdd}
T {twice the nmos width} 1740 920 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MTmbn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l89 lab=mdone}
C {lab_pin.sym} -20 1100 0 0 {name=l90 lab=mn}
C {lab_pin.sym} 20 1130 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 20 1100 0 1 {name=l92 lab=vss}
T {minimum inverter} 60 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MTmbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1070 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 400 1100 0 0 {name=l94 lab=mn}
C {lab_pin.sym} 440 1130 0 1 {name=l95 lab=mdone}
C {lab_pin.sym} 440 1100 0 1 {name=l96 lab=vdd}
T {twice the nmos width} 480 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MTdan W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1070 0 1 {name=l97 lab=dn}
C {lab_pin.sym} 820 1100 0 0 {name=l98 lab=td}
C {lab_pin.sym} 860 1130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 860 1100 0 1 {name=l100 lab=vss}
T {long threshold inverter, small crowbar current} 900 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MTdap W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1240 1100 0 0 {name=l102 lab=td}
C {lab_pin.sym} 1280 1130 0 1 {name=l103 lab=dn}
C {lab_pin.sym} 1280 1100 0 1 {name=l104 lab=vdd}
T {twice the nmos width} 1320 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MTdbn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 1 {name=l105 lab=ddone}
C {lab_pin.sym} 1660 1100 0 0 {name=l106 lab=dn}
C {lab_pin.sym} 1700 1130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1700 1100 0 1 {name=l108 lab=vss}
T {minimum inverter} 1740 1140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MTdbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} -20 1320 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 20 1350 0 1 {name=l111 lab=ddone}
C {lab_pin.sym} 20 1320 0 1 {name=l112 lab=vdd}
T {twice the nmos width} 60 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=MTwan W=0.42 L=0.5 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1290 0 1 {name=l113 lab=wn}
C {lab_pin.sym} 400 1320 0 0 {name=l114 lab=tw}
C {lab_pin.sym} 440 1350 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 440 1320 0 1 {name=l116 lab=vss}
T {long threshold inverter, small crowbar current} 480 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1320 0 0 {name=MTwap W=0.84 L=0.5 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1290 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 820 1320 0 0 {name=l118 lab=tw}
C {lab_pin.sym} 860 1350 0 1 {name=l119 lab=wn}
C {lab_pin.sym} 860 1320 0 1 {name=l120 lab=vdd}
T {twice the nmos width} 900 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=MTwbn W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1290 0 1 {name=l121 lab=wdone}
C {lab_pin.sym} 1240 1320 0 0 {name=l122 lab=wn}
C {lab_pin.sym} 1280 1350 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1280 1320 0 1 {name=l124 lab=vss}
T {minimum inverter} 1320 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1320 0 0 {name=MTwbp W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1290 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1660 1320 0 0 {name=l126 lab=wn}
C {lab_pin.sym} 1700 1350 0 1 {name=l127 lab=wdone}
C {lab_pin.sym} 1700 1320 0 1 {name=l128 lab=vdd}
T {twice the nmos width} 1740 1360 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=MH1n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 0 1 {name=l129 lab=hitn}
C {lab_pin.sym} -20 1540 0 0 {name=l130 lab=hit}
C {lab_pin.sym} 20 1570 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 20 1540 0 1 {name=l132 lab=vss}
T {minimum inverter} 60 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=MH1p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1510 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 400 1540 0 0 {name=l134 lab=hit}
C {lab_pin.sym} 440 1570 0 1 {name=l135 lab=hitn}
C {lab_pin.sym} 440 1540 0 1 {name=l136 lab=vdd}
T {twice the nmos width} 480 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=MH2n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1510 0 1 {name=l137 lab=hitb}
C {lab_pin.sym} 820 1540 0 0 {name=l138 lab=hitn}
C {lab_pin.sym} 860 1570 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 860 1540 0 1 {name=l140 lab=vss}
T {minimum inverter} 900 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1540 0 0 {name=MH2p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1510 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1240 1540 0 0 {name=l142 lab=hitn}
C {lab_pin.sym} 1280 1570 0 1 {name=l143 lab=hitb}
C {lab_pin.sym} 1280 1540 0 1 {name=l144 lab=vdd}
T {twice the nmos width} 1320 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1540 0 0 {name=MA0n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1510 0 1 {name=l145 lab=gq}
C {lab_pin.sym} 1660 1540 0 0 {name=l146 lab=gn}
C {lab_pin.sym} 1700 1570 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1700 1540 0 1 {name=l148 lab=vss}
T {minimum nor} 1740 1580 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=MA0n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1730 0 1 {name=l149 lab=gq}
C {lab_pin.sym} -20 1760 0 0 {name=l150 lab=quiet}
C {lab_pin.sym} 20 1790 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 1760 0 1 {name=l152 lab=vss}
T {parallel pull-down} 60 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1760 0 0 {name=MA0p0 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1730 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 400 1760 0 0 {name=l154 lab=gn}
C {lab_pin.sym} 440 1790 0 1 {name=l155 lab=A0s0}
C {lab_pin.sym} 440 1760 0 1 {name=l156 lab=vdd}
T {series pull-up, wider by the stack} 480 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1760 0 0 {name=MA0p1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1730 0 1 {name=l157 lab=A0s0}
C {lab_pin.sym} 820 1760 0 0 {name=l158 lab=quiet}
C {lab_pin.sym} 860 1790 0 1 {name=l159 lab=gq}
C {lab_pin.sym} 860 1760 0 1 {name=l160 lab=vdd}
T {series pull-up, wider by the stack} 900 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1760 0 0 {name=MA1n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1730 0 1 {name=l161 lab=armx}
C {lab_pin.sym} 1240 1760 0 0 {name=l162 lab=quiet}
C {lab_pin.sym} 1280 1790 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1280 1760 0 1 {name=l164 lab=vss}
T {minimum nor} 1320 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1760 0 0 {name=MA1n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1730 0 1 {name=l165 lab=armx}
C {lab_pin.sym} 1660 1760 0 0 {name=l166 lab=armed}
C {lab_pin.sym} 1700 1790 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1700 1760 0 1 {name=l168 lab=vss}
T {parallel pull-down} 1740 1800 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MA1p0 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} -20 1980 0 0 {name=l170 lab=quiet}
C {lab_pin.sym} 20 2010 0 1 {name=l171 lab=A1s0}
C {lab_pin.sym} 20 1980 0 1 {name=l172 lab=vdd}
T {series pull-up, wider by the stack} 60 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1980 0 0 {name=MA1p1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1950 0 1 {name=l173 lab=A1s0}
C {lab_pin.sym} 400 1980 0 0 {name=l174 lab=armed}
C {lab_pin.sym} 440 2010 0 1 {name=l175 lab=armx}
C {lab_pin.sym} 440 1980 0 1 {name=l176 lab=vdd}
T {series pull-up, wider by the stack} 480 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1980 0 0 {name=MA2n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l177 lab=armed}
C {lab_pin.sym} 820 1980 0 0 {name=l178 lab=gq}
C {lab_pin.sym} 860 2010 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 860 1980 0 1 {name=l180 lab=vss}
T {minimum nor} 900 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1980 0 0 {name=MA2n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1950 0 1 {name=l181 lab=armed}
C {lab_pin.sym} 1240 1980 0 0 {name=l182 lab=armx}
C {lab_pin.sym} 1280 2010 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1280 1980 0 1 {name=l184 lab=vss}
T {parallel pull-down} 1320 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1980 0 0 {name=MA2p0 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1950 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1660 1980 0 0 {name=l186 lab=gq}
C {lab_pin.sym} 1700 2010 0 1 {name=l187 lab=A2s0}
C {lab_pin.sym} 1700 1980 0 1 {name=l188 lab=vdd}
T {series pull-up, wider by the stack} 1740 2020 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=MA2p1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 0 1 {name=l189 lab=A2s0}
C {lab_pin.sym} -20 2200 0 0 {name=l190 lab=armx}
C {lab_pin.sym} 20 2230 0 1 {name=l191 lab=armed}
C {lab_pin.sym} 20 2200 0 1 {name=l192 lab=vdd}
T {series pull-up, wider by the stack} 60 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=MA3n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2170 0 1 {name=l193 lab=armedn}
C {lab_pin.sym} 400 2200 0 0 {name=l194 lab=armed}
C {lab_pin.sym} 440 2230 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 440 2200 0 1 {name=l196 lab=vss}
T {minimum inverter} 480 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2200 0 0 {name=MA3p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2170 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 820 2200 0 0 {name=l198 lab=armed}
C {lab_pin.sym} 860 2230 0 1 {name=l199 lab=armedn}
C {lab_pin.sym} 860 2200 0 1 {name=l200 lab=vdd}
T {twice the nmos width} 900 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2200 0 0 {name=MG1n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2170 0 1 {name=l201 lab=gset}
C {lab_pin.sym} 1240 2200 0 0 {name=l202 lab=hitn}
C {lab_pin.sym} 1280 2230 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 1280 2200 0 1 {name=l204 lab=vss}
T {minimum nor} 1320 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2200 0 0 {name=MG1n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2170 0 1 {name=l205 lab=gset}
C {lab_pin.sym} 1660 2200 0 0 {name=l206 lab=armedn}
C {lab_pin.sym} 1700 2230 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1700 2200 0 1 {name=l208 lab=vss}
T {parallel pull-down} 1740 2240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MG1p0 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} -20 2420 0 0 {name=l210 lab=hitn}
C {lab_pin.sym} 20 2450 0 1 {name=l211 lab=G1s0}
C {lab_pin.sym} 20 2420 0 1 {name=l212 lab=vdd}
T {series pull-up, wider by the stack} 60 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2420 0 0 {name=MG1p1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2390 0 1 {name=l213 lab=G1s0}
C {lab_pin.sym} 400 2420 0 0 {name=l214 lab=armedn}
C {lab_pin.sym} 440 2450 0 1 {name=l215 lab=gset}
C {lab_pin.sym} 440 2420 0 1 {name=l216 lab=vdd}
T {series pull-up, wider by the stack} 480 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2420 0 0 {name=MG2n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2390 0 1 {name=l217 lab=gx}
C {lab_pin.sym} 820 2420 0 0 {name=l218 lab=gset}
C {lab_pin.sym} 860 2450 0 1 {name=l219 lab=vss}
C {lab_pin.sym} 860 2420 0 1 {name=l220 lab=vss}
T {minimum nor} 900 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2420 0 0 {name=MG2n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 1 {name=l221 lab=gx}
C {lab_pin.sym} 1240 2420 0 0 {name=l222 lab=g}
C {lab_pin.sym} 1280 2450 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 1280 2420 0 1 {name=l224 lab=vss}
T {parallel pull-down} 1320 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2420 0 0 {name=MG2p0 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2390 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1660 2420 0 0 {name=l226 lab=gset}
C {lab_pin.sym} 1700 2450 0 1 {name=l227 lab=G2s0}
C {lab_pin.sym} 1700 2420 0 1 {name=l228 lab=vdd}
T {series pull-up, wider by the stack} 1740 2460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MG2p1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2610 0 1 {name=l229 lab=G2s0}
C {lab_pin.sym} -20 2640 0 0 {name=l230 lab=g}
C {lab_pin.sym} 20 2670 0 1 {name=l231 lab=gx}
C {lab_pin.sym} 20 2640 0 1 {name=l232 lab=vdd}
T {series pull-up, wider by the stack} 60 2680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2640 0 0 {name=MG3n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2610 0 1 {name=l233 lab=g}
C {lab_pin.sym} 400 2640 0 0 {name=l234 lab=quiet}
C {lab_pin.sym} 440 2670 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 440 2640 0 1 {name=l236 lab=vss}
T {minimum nor} 480 2680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2640 0 0 {name=MG3n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2610 0 1 {name=l237 lab=g}
C {lab_pin.sym} 820 2640 0 0 {name=l238 lab=mdone}
C {lab_pin.sym} 860 2670 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 860 2640 0 1 {name=l240 lab=vss}
T {parallel pull-down} 900 2680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2640 0 0 {name=MG3n2 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2610 0 1 {name=l241 lab=g}
C {lab_pin.sym} 1240 2640 0 0 {name=l242 lab=gx}
C {lab_pin.sym} 1280 2670 0 1 {name=l243 lab=vss}
C {lab_pin.sym} 1280 2640 0 1 {name=l244 lab=vss}
T {parallel pull-down} 1320 2680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2640 0 0 {name=MG3p0 W=2.52 L=0.15 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2610 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 1660 2640 0 0 {name=l246 lab=quiet}
C {lab_pin.sym} 1700 2670 0 1 {name=l247 lab=G3s0}
C {lab_pin.sym} 1700 2640 0 1 {name=l248 lab=vdd}
T {series pull-up, wider by the stack} 1740 2680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=MG3p1 W=2.52 L=0.15 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l249 lab=G3s0}
C {lab_pin.sym} -20 2860 0 0 {name=l250 lab=mdone}
C {lab_pin.sym} 20 2890 0 1 {name=l251 lab=G3s1}
C {lab_pin.sym} 20 2860 0 1 {name=l252 lab=vdd}
T {series pull-up, wider by the stack} 60 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2860 0 0 {name=MG3p2 W=2.52 L=0.15 nf=1 mult=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd=0.1151 nrs=0.1151 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2830 0 1 {name=l253 lab=G3s1}
C {lab_pin.sym} 400 2860 0 0 {name=l254 lab=gx}
C {lab_pin.sym} 440 2890 0 1 {name=l255 lab=g}
C {lab_pin.sym} 440 2860 0 1 {name=l256 lab=vdd}
T {series pull-up, wider by the stack} 480 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=MG4n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l257 lab=gn}
C {lab_pin.sym} 820 2860 0 0 {name=l258 lab=g}
C {lab_pin.sym} 860 2890 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 860 2860 0 1 {name=l260 lab=vss}
T {minimum inverter} 900 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2860 0 0 {name=MG4p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2830 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 1240 2860 0 0 {name=l262 lab=g}
C {lab_pin.sym} 1280 2890 0 1 {name=l263 lab=gn}
C {lab_pin.sym} 1280 2860 0 1 {name=l264 lab=vdd}
T {twice the nmos width} 1320 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2860 0 0 {name=MR1n0 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2830 0 1 {name=l265 lab=restore}
C {lab_pin.sym} 1660 2860 0 0 {name=l266 lab=dn}
C {lab_pin.sym} 1700 2890 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 1700 2860 0 1 {name=l268 lab=vss}
T {minimum nor} 1740 2900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3080 0 0 {name=MR1n1 W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3050 0 1 {name=l269 lab=restore}
C {lab_pin.sym} -20 3080 0 0 {name=l270 lab=wdone}
C {lab_pin.sym} 20 3110 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 20 3080 0 1 {name=l272 lab=vss}
T {parallel pull-down} 60 3120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3080 0 0 {name=MR1p0 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3050 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} 400 3080 0 0 {name=l274 lab=dn}
C {lab_pin.sym} 440 3110 0 1 {name=l275 lab=R1s0}
C {lab_pin.sym} 440 3080 0 1 {name=l276 lab=vdd}
T {series pull-up, wider by the stack} 480 3120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3080 0 0 {name=MR1p1 W=1.68 L=0.15 nf=1 mult=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.1726 nrs=0.1726 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3050 0 1 {name=l277 lab=R1s0}
C {lab_pin.sym} 820 3080 0 0 {name=l278 lab=wdone}
C {lab_pin.sym} 860 3110 0 1 {name=l279 lab=restore}
C {lab_pin.sym} 860 3080 0 1 {name=l280 lab=vdd}
T {series pull-up, wider by the stack} 900 3120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3080 0 0 {name=MR2p0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3050 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 1240 3080 0 0 {name=l282 lab=restore}
C {lab_pin.sym} 1280 3110 0 1 {name=l283 lab=blrn}
C {lab_pin.sym} 1280 3080 0 1 {name=l284 lab=vdd}
T {minimum nand} 1320 3120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 3080 0 0 {name=MR2p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3050 0 1 {name=l285 lab=vdd}
C {lab_pin.sym} 1660 3080 0 0 {name=l286 lab=counting}
C {lab_pin.sym} 1700 3110 0 1 {name=l287 lab=blrn}
C {lab_pin.sym} 1700 3080 0 1 {name=l288 lab=vdd}
T {parallel pull-up} 1740 3120 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3300 0 0 {name=MR2p2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3270 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} -20 3300 0 0 {name=l290 lab=blr_enable}
C {lab_pin.sym} 20 3330 0 1 {name=l291 lab=blrn}
C {lab_pin.sym} 20 3300 0 1 {name=l292 lab=vdd}
T {parallel pull-up} 60 3340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3300 0 0 {name=MR2n0 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3270 0 1 {name=l293 lab=R2s0}
C {lab_pin.sym} 400 3300 0 0 {name=l294 lab=restore}
C {lab_pin.sym} 440 3330 0 1 {name=l295 lab=vss}
C {lab_pin.sym} 440 3300 0 1 {name=l296 lab=vss}
T {series pull-down, wider by the stack} 480 3340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3300 0 0 {name=MR2n1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3270 0 1 {name=l297 lab=R2s1}
C {lab_pin.sym} 820 3300 0 0 {name=l298 lab=counting}
C {lab_pin.sym} 860 3330 0 1 {name=l299 lab=R2s0}
C {lab_pin.sym} 860 3300 0 1 {name=l300 lab=vss}
T {series pull-down, wider by the stack} 900 3340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3300 0 0 {name=MR2n2 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3270 0 1 {name=l301 lab=blrn}
C {lab_pin.sym} 1240 3300 0 0 {name=l302 lab=blr_enable}
C {lab_pin.sym} 1280 3330 0 1 {name=l303 lab=R2s1}
C {lab_pin.sym} 1280 3300 0 1 {name=l304 lab=vss}
T {series pull-down, wider by the stack} 1320 3340 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3300 0 0 {name=MR3n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3270 0 1 {name=l305 lab=blr}
C {lab_pin.sym} 1660 3300 0 0 {name=l306 lab=blrn}
C {lab_pin.sym} 1700 3330 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 1700 3300 0 1 {name=l308 lab=vss}
T {minimum inverter} 1740 3340 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3520 0 0 {name=MR3p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3490 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} -20 3520 0 0 {name=l310 lab=blrn}
C {lab_pin.sym} 20 3550 0 1 {name=l311 lab=blr}
C {lab_pin.sym} 20 3520 0 1 {name=l312 lab=vdd}
T {twice the nmos width} 60 3560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3520 0 0 {name=MO1p0 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3490 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 400 3520 0 0 {name=l314 lab=g}
C {lab_pin.sym} 440 3550 0 1 {name=l315 lab=gaten}
C {lab_pin.sym} 440 3520 0 1 {name=l316 lab=vdd}
T {minimum nand} 480 3560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 3520 0 0 {name=MO1p1 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3490 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 820 3520 0 0 {name=l318 lab=counting}
C {lab_pin.sym} 860 3550 0 1 {name=l319 lab=gaten}
C {lab_pin.sym} 860 3520 0 1 {name=l320 lab=vdd}
T {parallel pull-up} 900 3560 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3520 0 0 {name=MO1p2 W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3490 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1240 3520 0 0 {name=l322 lab=gate_enable}
C {lab_pin.sym} 1280 3550 0 1 {name=l323 lab=gaten}
C {lab_pin.sym} 1280 3520 0 1 {name=l324 lab=vdd}
T {parallel pull-up} 1320 3560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3520 0 0 {name=MO1n0 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3490 0 1 {name=l325 lab=O1s0}
C {lab_pin.sym} 1660 3520 0 0 {name=l326 lab=g}
C {lab_pin.sym} 1700 3550 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 1700 3520 0 1 {name=l328 lab=vss}
T {series pull-down, wider by the stack} 1740 3560 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3740 0 0 {name=MO1n1 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3710 0 1 {name=l329 lab=O1s1}
C {lab_pin.sym} -20 3740 0 0 {name=l330 lab=counting}
C {lab_pin.sym} 20 3770 0 1 {name=l331 lab=O1s0}
C {lab_pin.sym} 20 3740 0 1 {name=l332 lab=vss}
T {series pull-down, wider by the stack} 60 3780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3740 0 0 {name=MO1n2 W=1.26 L=0.15 nf=1 mult=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3710 0 1 {name=l333 lab=gaten}
C {lab_pin.sym} 400 3740 0 0 {name=l334 lab=gate_enable}
C {lab_pin.sym} 440 3770 0 1 {name=l335 lab=O1s1}
C {lab_pin.sym} 440 3740 0 1 {name=l336 lab=vss}
T {series pull-down, wider by the stack} 480 3780 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3740 0 0 {name=MO2n W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3710 0 1 {name=l337 lab=gate}
C {lab_pin.sym} 820 3740 0 0 {name=l338 lab=gaten}
C {lab_pin.sym} 860 3770 0 1 {name=l339 lab=vss}
C {lab_pin.sym} 860 3740 0 1 {name=l340 lab=vss}
T {minimum inverter} 900 3780 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3740 0 0 {name=MO2p W=0.84 L=0.15 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3710 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 1240 3740 0 0 {name=l342 lab=gaten}
C {lab_pin.sym} 1280 3770 0 1 {name=l343 lab=gate}
C {lab_pin.sym} 1280 3740 0 1 {name=l344 lab=vdd}
T {twice the nmos width} 1320 3780 0 0 0.18 0.18 {}
