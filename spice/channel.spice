* strip readout channel, leaf cells joined at the SPICE level

.subckt channel pad cal vbl vthr tp0 tp1 rst d0 d1 d2 d3 d4 d5 half
+ counting gate_enable blr_enable delay0 delay1 hit
+ ib_csa ib_shaper ib_disc ib_dac ib_stretch vdd vss
xpad pad vdd vss input_pad
xcsa pad out cal vgf vinr rst ib_csa vdd vss csa
xshaper out vgf vinr vbl tp0 tp1 rst gate blr sh ib_shaper vdd vss shaper
xdac sh vthr inp inn d0 d1 d2 d3 d4 d5 half vbl ib_dac vdd vss trim_dac
xdisc inp inn hit ib_disc vdd vss discriminator
xstretch hit counting gate_enable blr_enable delay0 delay1 gate blr ib_stretch vdd vss pulse_stretcher

* wires between the cells, estimates
cw_sh sh vss 30f
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_hit hit vss 10f
cw_gate gate vss 10f
cw_blr blr vss 10f
.ends
