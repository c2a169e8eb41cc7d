count rate, three isolated hits and a seeded Poisson train of 4, 8 and 10 keV hits, gate or restore mode
.param ileak=1n
.param blr_mode = 0
.csparam blr_mode = {blr_mode}
.include benches/fixture.spice
.param gate_on = 1
.include benches/modes.spice

* threshold 90 mV below the baseline, trim code 32, reset low, peaking code chosen below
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

* the hits, from tools/rate_train.py; the first lies after the peaking code's short runs
.include benches/rate_train.spice

.include benches/peaking_code.spice

.save v(xchannel.sh) v(hit) v(xchannel.gate) v(xchannel.blr)

* The longest step is 20 ns and the trapezoidal rule is damped, because a step that spans a
* switching of the stretcher can flip its gate latch (gates that end before their restore,
* restores of 2 ns or 0.8 us late). The plain rule at 20 ns and either rule at 30 ns show such
* flips, a run at 10 ns does not. KLU is not used: its operating point needs source stepping and
* starts sh 8 mV off the baseline, to return with the holder's millisecond time constant.
.options xmu=0.3

.control
set num_threads=1
let supply = @vdd[dc]

* The isolated hits run with the restore off in both modes, because the event model needs their
* whole pulses. In the restore mode the run stops once after them to switch the restore on.
if blr_mode > 0.5
  stop when time > $&isolated_end
end
tran 5n $&train_end 0 20n
if blr_mode > 0.5
  alter vblr_enable dc = $&supply
  delete all
  resume
end
wrdata rate_wave.txt v(xchannel.sh) v(hit) v(xchannel.gate) v(xchannel.blr)
.endc
.end
