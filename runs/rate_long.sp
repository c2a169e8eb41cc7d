rate, 5 ms of nominal hits at a mean of 100 kHz with the gate on, level between pulses
.param ileak=1n
.include benches/fixture.spice
.param gate_on = 1
.include benches/modes.spice

* threshold 90 mV below the baseline, trim code 32, peaking code 2, reset low
vvthr vthr_source 0 0.91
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

.include runs/rate_long_train.spice

.control
set num_threads=1
tran 10n 5.04m 0 20n
wrdata rate_long_wave.txt v(xchannel.sh) v(xchannel.gate)
.endc
.end
