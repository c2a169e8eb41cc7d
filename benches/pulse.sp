pulse shape and idle power, 2200 electrons
.param ileak=1n
.include benches/fixture.spice
.param gate_on = 1
.include benches/modes.spice

* threshold 90 mV below the baseline as in operation, trim code 32, reset low,
* peaking code chosen below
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

* 2200 electrons in 10 ns, centred at 10.0055 us
ihit 0 pad pulse 0 35.25n 10u 1n 1n 9n 1

.include benches/peaking_code.spice

.control
set num_threads=1
tran 2n 40u 0 10n
wrdata pulse_shape.txt v(xchannel.sh)
meas tran base avg v(xchannel.sh) from=8u to=10u
meas tran low min v(xchannel.sh) from=10u to=20u
meas tran tpeak min_at v(xchannel.sh) from=10u to=20u
meas tran v8us find v(xchannel.sh) at=18.0055u
meas tran high max v(xchannel.sh) from=11u to=40u
meas tran idd avg i(vdd) from=2u to=10u
meas tran vsup avg v(vdd) from=2u to=10u
meas tran ivbl avg i(vvbl) from=2u to=10u
meas tran ivthr avg i(vvthr) from=2u to=10u
let peak = base - low
if peak < 0.01
  echo "error: no pulse on the shaper output"
  quit 1
end
if tpeak < 10.01u
  echo "error: the peak lies at the window's start"
  quit 1
end
let peak_mv = 1e3 * peak
let peaking_us = 1e6 * (tpeak - 10.0055u)
let baseline_error_mv = 1e3 * abs(v8us - base)
* a tail that never rises above the baseline has no undershoot
let over = high - base
if over < 0
  let over = 0
end
let undershoot_pct = 100 * over / peak
let power_mw = -1e3 * (vsup * idd + 1.0 * ivbl + 1.0 * ivthr)
echo "peak_mv = $&peak_mv"
echo "peaking_us = $&peaking_us"
echo "baseline_error_mv = $&baseline_error_mv"
echo "undershoot_pct = $&undershoot_pct"
echo "power_mw = $&power_mw"
.endc
.end
