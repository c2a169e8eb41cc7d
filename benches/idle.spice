* the channel idle at peaking code 2 and trim code 32; the deck sets ileak
.include benches/fixture.spice
* The threshold sits at the baseline here, so hit and the stretcher's latches have no set state
* at the operating point; the gate stays off, so that no gate parks the holder there.
.param gate_on = 0
.include benches/modes.spice
vvthr vthr_source 0 1.0
rvthr vthr_source vthr 100
vtp1 tp1_source 0 {vdd}
rtp1 tp1_source tp1 1k
vtp0 tp0_source 0 0
rtp0 tp0_source tp0 1k
vrst rst_source 0 0
rrst rst_source rst 1k
.param nodeset_code = 32
vd5 d5_source 0 {vdd}
rd5 d5_source d5 1k
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
vhalf half 0 0
chit hit 0 5f
