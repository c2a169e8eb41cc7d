leakage step in restore mode, search at 0 nA, then a step to 1 nA with the gate and the restore on
.param ileak=0
.param ileak_step=1n
.param search_release=1u
.param forced_modes = 1
.include runs/fixture_leakage.spice
.include runs/logic_window.spice

* the strip leakage steps 0.7 ms after the search, as when the sensor bias comes up late;
* three hits of 4, 8 and 10 keV follow at 8.8 ms
ileak 0 pad pwl 0 {ileak} 700u {ileak} 701u {ileak_step}
ihit 0 pad pwl 0 0 8.8m 0 8.800001m 17.78n 8.80001m 17.78n 8.800011m 0
+ 8.82m 0 8.820001m 35.57n 8.82001m 35.57n 8.820011m 0
+ 8.84m 0 8.840001m 44.54n 8.84001m 44.54n 8.840011m 0

* peaking code 2, reset low; the threshold sits at the baseline for the search, then 90 mV
* below it
vtp1 tp1_source 0 {vdd}
rtp1 tp1_source tp1 1k
vtp0 tp0_source 0 0
rtp0 tp0_source tp0 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vvthr vthr_source 0 pwl 0 1.0 32u 1.0 33u 0.91
rvthr vthr_source vthr 100
chit hit 0 5f

.control
set num_threads=1
tran 20n 8.9m 0 1u
meas tran tdone when v(done)={vdd/2} rise=1
if tdone > 31u
  echo "error: the search had not finished before the threshold moved"
  quit 1
end

* rising edges of hit after the step, before the test hits
let high = v(hit) gt (v(vdd)[0] / 2)
let n = length(high)
let edges = (high[1,n-1] - high[0,n-2]) gt 0.5
let t = time[1,n-1]
let false_hits = floor(mean(edges * (t gt 700u) * (t lt 8.79m)) * (n - 1) + 0.5)
let test_hits = floor(mean(edges * (t gt 8.79m)) * (n - 1) + 0.5)
let count_error = abs(test_hits - 3)
echo "false_hits = $&false_hits"
echo "test_hits = $&test_hits"
echo "count_error = $&count_error"

* the level's return and the gate's share after the step
meas tran sh_before avg v(xchannel.sh) from=600u to=700u
meas tran sh_after avg v(xchannel.sh) from=8.6m to=8.79m
let error_wave = abs(v(xchannel.sh) - sh_after)
meas tran held_at when error_wave=2m cross=LAST from=700u to=8.79m
let recovery_ms = 1e3 * (held_at - 700u)
let baseline_shift_mv = 1e3 * (sh_after - sh_before)
echo "recovery_ms = $&recovery_ms"
echo "baseline_shift_mv = $&baseline_shift_mv"
let gated = v(xchannel.gate) gt (v(vdd)[0] / 2)
let dt = time[1,n-1] - time[0,n-2]
let gate_first_ms_pct = 100 * mean(gated[0,n-2] * dt * (t gt 700u) * (t lt 1.7m)) * (n - 1) / 1m
let gate_last_ms_pct = 100 * mean(gated[0,n-2] * dt * (t gt 7.79m) * (t lt 8.79m)) * (n - 1) / 1m
echo "gate_first_ms_pct = $&gate_first_ms_pct"
echo "gate_last_ms_pct = $&gate_last_ms_pct"
.endc
.end
