* channel fixture: supply, bias references, baseline reference, strip

.include spice/channel.spice

* node guesses for the operating point, one set for each process
.include spice/channel.nodeset

* the cells that the front end's configuration leaves on their schematics
.include build/netlist/shaper.spice
.include build/netlist/trim_dac.spice
.include build/netlist/discriminator.spice
.include build/netlist/pulse_stretcher.spice



vdd vdd 0 {vdd}

* bias references, 10 uA each, sunk by the chip's bias block
iib_csa ib_csa 0 10u
rib_csa ib_csa 0 100meg
cib_csa ib_csa 0 1p
iib_shaper ib_shaper 0 10u
rib_shaper ib_shaper 0 100meg
cib_shaper ib_shaper 0 1p
iib_disc ib_disc 0 10u
rib_disc ib_disc 0 100meg
cib_disc ib_disc 0 1p
iib_dac ib_dac 0 10u
rib_dac ib_dac 0 100meg
cib_dac ib_dac 0 1p
iib_stretch ib_stretch 0 10u
rib_stretch ib_stretch 0 100meg
cib_stretch ib_stretch 0 1p

* baseline reference behind 100 ohm
vvbl vbl_source 0 1.0
rvbl vbl_source vbl 100

* strip: capacitance, leakage into the pad, and the leakage's shot noise
* The noise resistor is 2kT/(q ileak) at 27 C and follows absolute temperature through
* tc1 = 1/300.15, so it gives 2q ileak at every corner. Current sources are silent in .noise.
cstrip pad 0 1.5p
ileak 0 pad {ileak}
rshot pad shot {2*1.380649e-23*300.15/(1.602176634e-19*ileak)} tc1=3.33167e-3
cshot shot 0 1

* calibration input held low behind 1 kOhm
vcal cal_source 0 0
rcal cal_source cal 1k

xchannel pad cal vbl vthr tp0 tp1 rst d0 d1 d2 d3 d4 d5 half
+ counting gate_enable blr_enable delay0 delay1 hit
+ ib_csa ib_shaper ib_disc ib_dac ib_stretch vdd 0 channel
