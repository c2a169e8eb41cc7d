leakage step, search at one strip leakage, then a step to another and the trimmed offset after it
.param ileak=0
.param ileak_step=1n
.param search_release=1u
.include runs/fixture_leakage.spice
.param forced_modes = 0
.include runs/logic_window.spice

* the strip leakage steps 0.7 ms after the search, as when the sensor bias comes up late
ileak 0 pad pwl 0 {ileak} 700u {ileak} 701u {ileak_step}

* peaking code 2, reset low; the threshold sits at the baseline for the search, then ramps
* through it once before the step and once 8 ms after it
vtp1 tp1_source 0 {vdd}
rtp1 tp1_source tp1 1k
vtp0 tp0_source 0 0
rtp0 tp0_source tp0 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vvthr vthr_source 0 pwl 0 1.0 32u 1.0 32.5u 0.988 40u 0.988 640u 1.012 660u 1.0
+ 8.6m 1.0 8.7m 0.97 8.8m 0.97 10m 1.03
rvthr vthr_source vthr 100
chit hit 0 5f

.control
set num_threads=1
tran 20n 10m 0 1u
meas tran tdone when v(done)={vdd/2} rise=1
if tdone > 31u
  echo "error: the search had not finished before the threshold moved"
  quit 1
end

* found code
let t_after = tdone + 2u
meas tran c5 find v(d5) at=t_after
meas tran c4 find v(d4) at=t_after
meas tran c3 find v(d3) at=t_after
meas tran c2 find v(d2) at=t_after
meas tran c1 find v(d1) at=t_after
meas tran c0 find v(d0) at=t_after
let half_vdd = v(vdd)[0] / 2
let code = 32 * (c5 gt half_vdd) + 16 * (c4 gt half_vdd) + 8 * (c3 gt half_vdd) + 4 * (c2 gt half_vdd) + 2 * (c1 gt half_vdd) + (c0 gt half_vdd)
echo "trim_code = $&code"

* levels before the step and settled after it
meas tran sh_before avg v(xchannel.sh) from=600u to=700u
meas tran sh_late avg v(xchannel.sh) from=7.6m to=7.8m
meas tran sh_after avg v(xchannel.sh) from=8.6m to=8.8m
meas tran sh_low min v(xchannel.sh) from=700u to=8.8m
meas tran sh_high max v(xchannel.sh) from=700u to=8.8m
let drop_wave = v(pad) - v(xchannel.out)
meas tran drop_before avg drop_wave from=600u to=700u
meas tran drop_after avg drop_wave from=8.6m to=8.8m
meas tran out_low min v(xchannel.out) from=700u to=8.8m
let error_wave = abs(v(xchannel.sh) - sh_after)
meas tran held_at when error_wave=2m cross=LAST from=700u to=8.8m
let recovery_ms = 1e3 * (held_at - 700u)
echo "recovery_ms = $&recovery_ms"
let swing = sh_high - sh_before
if sh_before - sh_low > swing
  let swing = sh_before - sh_low
end
let baseline_shift_mv = 1e3 * (sh_after - sh_before)
let baseline_swing_mv = 1e3 * swing
let baseline_drift_mv = 1e3 * abs(sh_after - sh_late)
let drop_before_mv = 1e3 * drop_before
let drop_after_mv = 1e3 * drop_after
echo "baseline_shift_mv = $&baseline_shift_mv"
echo "baseline_swing_mv = $&baseline_swing_mv"
echo "baseline_drift_mv = $&baseline_drift_mv"
echo "drop_before_mv = $&drop_before_mv"
echo "drop_after_mv = $&drop_after_mv"
echo "out_low_v = $&out_low"

* trip points of the trimmed channel on the two rising thresholds
meas tran hit_ramp_start find v(hit) at=8.8m
if hit_ramp_start > half_vdd
  echo "error: the offset after the step lies below the ramp"
  quit 1
end
meas tran t_trip_before when v(hit)={vdd/2} rise=1 from=40u
meas tran t_trip_after when v(hit)={vdd/2} rise=1 from=8.8m
if t_trip_before > 639u
  echo "error: no trip point inside the ramp before the step"
  quit 1
end
if t_trip_after > 9.99m
  echo "error: no trip point inside the ramp after the step"
  quit 1
end
meas tran vthr_before find v(vthr) at=t_trip_before
meas tran vthr_after find v(vthr) at=t_trip_after
meas tran vbl_before avg v(vbl) from=40u to=640u
meas tran vbl_after avg v(vbl) from=8.8m to=10m
let offset_before_signed_mv = 1e3 * (vthr_before - vbl_before)
let offset_after_signed_mv = 1e3 * (vthr_after - vbl_after)
let offset_before_mv = abs(offset_before_signed_mv)
let offset_after_mv = abs(offset_after_signed_mv)
echo "offset_before_signed_mv = $&offset_before_signed_mv"
echo "offset_after_signed_mv = $&offset_after_signed_mv"
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
.endc
.end
