* channel fixture for runs at a set strip leakage; the deck adds the leakage source

.include spice/channel.spice

* node guesses for the operating point, one set for each process
.include spice/channel.nodeset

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

* strip capacitance and the shot-noise element of its leakage
* The noise resistor is 2kT/(q ileak), sized for at least 1 fA: at 0 nA it is 52 TOhm,
* which leaves it out in effect where the plain fixture would divide by zero.
cstrip pad 0 1.5p
rshot pad shot {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak, 1f))} tc1=3.33167e-3
cshot shot 0 1

* calibration input held low behind 1 kOhm
vcal cal_source 0 0
rcal cal_source cal 1k

xchannel pad cal vbl vthr tp0 tp1 rst d0 d1 d2 d3 d4 d5 half
+ counting gate_enable blr_enable delay0 delay1 hit
+ ib_csa ib_shaper ib_disc ib_dac ib_stretch vdd 0 channel
