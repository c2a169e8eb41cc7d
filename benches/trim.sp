trim, start-up search in the loop, then a slow threshold ramp for the residual offset
.param ileak=1n
.include benches/fixture.spice
.include benches/logic.spice

* peaking code 2, reset low; the threshold sits at the baseline for the search
* and then ramps slowly through it to find the trip point
vtp1 tp1_source 0 {vdd}
rtp1 tp1_source tp1 1k
vtp0 tp0_source 0 0
rtp0 tp0_source tp0 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vvthr vthr_source 0 pwl 0 1.0 32u 1.0 32.5u 0.988 36u 0.988 66u 1.012
rvthr vthr_source vthr 100
chit hit 0 5f

.control
set num_threads=1
* a 50 ns longest step gave the same offsets as 20 ns to 1 uV on four samples at tt, and 34 s of
* CPU a sample
tran 10n 66u 0 50n
meas tran tdone when v(done)={vdd/2} rise=1
if tdone > 31u
  echo "error: the search had not finished before the ramp"
  quit 1
end
if tdone < 20u
  echo "error: done rose too early"
  quit 1
end

* settled shaper output at each code of the search, 0.1 us before each change
let move_max = 0
let previous = 0
let k = 6
while k >= 0
  let t_sample = tdone - k * 4u - 0.1u
  meas tran sh_k find v(xchannel.sh) at=$&t_sample
  if k < 6
    let move = abs(sh_k - previous)
    if move > move_max
      let move_max = move
    end
  end
  let previous = sh_k
  let k = k - 1
end
let t_after = tdone + 2u
meas tran sh_final find v(xchannel.sh) at=$&t_after
let move = abs(sh_final - previous)
if move > move_max
  let move_max = move
end

* trip point of the trimmed channel on the rising threshold
meas tran t_trip when v(hit)={vdd/2} rise=1 from=36u
meas tran vthr_trip find v(vthr) at=t_trip
meas tran vbl_mean avg v(vbl) from=36u to=66u
if t_trip > 65.9u
  echo "error: no trip point inside the ramp"
  quit 1
end
let offset = vthr_trip - vbl_mean

* unit step of the DAC from its resistor drops at the found code: with half low the two
* drops add up to 63.5 unit currents, and a step is two unit currents
let drop_p_wave = v(xchannel.sh) - v(xchannel.inp)
let drop_n_wave = v(vthr) - v(xchannel.inn)
meas tran drop_p avg drop_p_wave from=34u to=36u
meas tran drop_n avg drop_n_wave from=34u to=36u
let step = 2 * (drop_p + drop_n) / 63.5
meas tran c5 find v(d5) at=t_after
meas tran c4 find v(d4) at=t_after
meas tran c3 find v(d3) at=t_after
meas tran c2 find v(d2) at=t_after
meas tran c1 find v(d1) at=t_after
meas tran c0 find v(d0) at=t_after
let half_vdd = v(vdd)[0] / 2
let code = 32 * (c5 gt half_vdd) + 16 * (c4 gt half_vdd) + 8 * (c3 gt half_vdd) + 4 * (c2 gt half_vdd) + 2 * (c1 gt half_vdd) + (c0 gt half_vdd)

* distance of the untrimmed offset from the nearer end of the trim range
let below = code * step + offset
let above = (63 - code) * step - offset
let margin = below
if above < below
  let margin = above
end

* the signed residual is positive when the trimmed input sits on the side that trips
* the discriminator, so that hit is already high with the threshold at vbl
let offset_signed_mv = -1e3 * offset

let range_margin_mv = 1e3 * margin
let offset_trimmed_mv = 1e3 * abs(offset)
let sh_move_uv = 1e6 * move_max
let step_mv = 1e3 * step
echo "trim_code = $&code"
echo "step_mv = $&step_mv"
echo "sh_move_uv = $&sh_move_uv"
echo "range_margin_mv = $&range_margin_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "offset_signed_mv = $&offset_signed_mv"
.endc
.end
