search under beam, a search restarted with the gate enabled while 100 kHz of nominal hits arrive
.param ileak=1n
.include benches/fixture.spice
.include benches/logic.spice

* The first search runs at the logic's reset values before any hit. Hits of 2200 electrons
* arrive at a mean of 100 kHz from 30.7 us. The threshold moves 90 mV below the baseline after
* the first search, back to the baseline for the restarted one, and down again after it.
vtp1 tp1_source 0 {vdd}
rtp1 tp1_source tp1 1k
vtp0 tp0_source 0 0
rtp0 tp0_source tp0 1k
ctp1_logic tp1_logic 0 5f
ctp0_logic tp0_logic 0 5f
vrst rst_source 0 0
rrst rst_source rst 1k
vvthr vthr_source 0 pwl 0 1.0 30u 1.0 30.5u 0.91 99u 0.91 99.5u 1.0 168u 1.0 168.5u 0.91
rvthr vthr_source vthr 100
chit hit 0 5f
.include runs/rate_long_train.spice

.include benches/peaking_code.spice

.control
set num_threads=1
let supply = @vdd[dc]

* register frame as in the channel bench, shifted in from 100 us, with a start wait of 4 that
* restarts the search at the update
let frame = vector(56) * 0
let frame[0] = 1
let frame[1] = 1
let frame[8] = 1
let frame[14] = 1
let frame[18] = 1
let frame[32] = peaking_code - 2 * floor(peaking_code / 2)
let frame[33] = floor(peaking_code / 2)
let frame[41] = 1
let frame[43] = 1
let data = vector(4 * 56 + 4) * 0
let k = 0
while k < 56
  let edge = 100.25u + k * 0.5u
  let data[4 * k + 2] = edge
  let data[4 * k + 3] = data[4 * k + 1]
  let data[4 * k + 4] = edge + 2n
  let data[4 * k + 5] = supply * frame[k]
  let k = k + 1
end
let data[4 * 56 + 2] = 130u
let data[4 * 56 + 3] = data[4 * 56 + 1]
alter @vcfg_in[pwl] = data
let shift = vector(10) * 0
let shift[2] = 100.25u
let shift[4] = 100.252u
let shift[5] = supply
let shift[6] = 128.25u
let shift[7] = supply
let shift[8] = 128.252u
alter @vcfg_shift[pwl] = shift

tran 5n 200u 0 20n
meas tran tfirst when v(done)={vdd/2} rise=1
meas tran tsecond when v(done)={vdd/2} rise=2
if tfirst > 30u
  echo "error: the first search had not finished before the hits"
  quit 1
end
if tsecond > 168u
  echo "error: the restarted search had not finished before the threshold moved"
  quit 1
end
let half_vdd = v(vdd)[0] / 2
let t_read = tfirst + 2u
meas tran c5 find v(d5) at=t_read
meas tran c4 find v(d4) at=t_read
meas tran c3 find v(d3) at=t_read
meas tran c2 find v(d2) at=t_read
meas tran c1 find v(d1) at=t_read
meas tran c0 find v(d0) at=t_read
let code_first = 32 * (c5 gt half_vdd) + 16 * (c4 gt half_vdd) + 8 * (c3 gt half_vdd) + 4 * (c2 gt half_vdd) + 2 * (c1 gt half_vdd) + (c0 gt half_vdd)
let t_read = tsecond + 2u
meas tran c5 find v(d5) at=t_read
meas tran c4 find v(d4) at=t_read
meas tran c3 find v(d3) at=t_read
meas tran c2 find v(d2) at=t_read
meas tran c1 find v(d1) at=t_read
meas tran c0 find v(d0) at=t_read
let code_restarted = 32 * (c5 gt half_vdd) + 16 * (c4 gt half_vdd) + 8 * (c3 gt half_vdd) + 4 * (c2 gt half_vdd) + 2 * (c1 gt half_vdd) + (c0 gt half_vdd)
let code_shift = code_restarted - code_first
meas tran gate_during avg v(xchannel.gate) from=131u to=$&tsecond
let gate_during_pct = 100 * gate_during / supply
echo "code_first = $&code_first"
echo "code_restarted = $&code_restarted"
echo "code_shift = $&code_shift"
echo "gate_during_search_pct = $&gate_during_pct"
.endc
.end
