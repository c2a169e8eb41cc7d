channel, start-up search then hits at 4, 8 and 10 keV and a quiet stretch
.param ileak=1n
.include benches/fixture.spice
.include benches/logic.spice

* The peaking code is chosen below, and tp1 and tp0 stay driven from vtp1 and vtp0 at that
* code, because the logic's bridges hold every output low at the operating point and a
* peaking code that changes after it moves the baseline for milliseconds. The deck loads the
* same code into the logic's register through cfg_in and checks the logic's tp outputs.
* The threshold sits at the baseline for the search and then 90 mV below it.
vtp1 tp1_source 0 {vdd}
rtp1 tp1_source tp1 1k
vtp0 tp0_source 0 0
rtp0 tp0_source tp0 1k
ctp1_logic tp1_logic 0 5f
ctp0_logic tp0_logic 0 5f
vrst rst_source 0 0
rrst rst_source rst 1k
vvthr vthr_source 0 pwl 0 1.0 58u 1.0 59u 0.91
rvthr vthr_source vthr 100
chit hit 0 5f

* 1110, 2220 and 2780 electrons (3.6 eV a pair) in 10 ns each
ihit 0 pad pwl 0 0 66u 0 66.001u 17.78n 66.01u 17.78n 66.011u 0
+ 86u 0 86.001u 35.57n 86.01u 35.57n 86.011u 0
+ 106u 0 106.001u 44.54n 106.01u 44.54n 106.011u 0

.include benches/peaking_code.spice

.control
set num_threads=1
let supply = @vdd[dc]

* register frame, LSB first: 3 samples, interval 1, settling wait 4, start wait 4, the chosen
* peaking code, no forced code, gate enabled, BLR off, delay code 1. Each bit is set up at a
* falling clock edge, 1.75 us + k 0.5 us, and taken at the next rising one. The search at the
* reset values ends at 29 us, one clock before the update at 30 us, so the update restarts a
* finished search and the gate stays enabled through the new one. The start wait differs from
* the reset value of 8, so that the update restarts the search at every corner, also where the
* peaking code stays at the reset value of the bench's logic (0).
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
  let edge = 1.75u + k * 0.5u
  let data[4 * k + 2] = edge
  let data[4 * k + 3] = data[4 * k + 1]
  let data[4 * k + 4] = edge + 2n
  let data[4 * k + 5] = supply * frame[k]
  let k = k + 1
end
let data[4 * 56 + 2] = 30u
let data[4 * 56 + 3] = data[4 * 56 + 1]
alter @vcfg_in[pwl] = data
let shift = vector(10) * 0
let shift[2] = 1.75u
let shift[4] = 1.752u
let shift[5] = supply
let shift[6] = 29.75u
let shift[7] = supply
let shift[8] = 29.752u
alter @vcfg_shift[pwl] = shift

tran 5n 146u 0 20n
let tfirst = 1
meas tran tfirst when v(done)={vdd/2} rise=1
if tfirst > 30u
  echo "error: the search at the reset values had not finished before the update"
  quit 1
end
let tdone = 0
meas tran tdone when v(done)={vdd/2} rise=2
if tdone eq 0
  echo "error: the register update did not restart the search"
  quit 1
end
if tdone > 57u
  echo "error: the search had not finished before the threshold moved"
  quit 1
end
if tdone < 50u
  echo "error: the search after the update ended too early"
  quit 1
end
meas tran tp1_level find v(tp1_logic) at=40u
meas tran tp0_level find v(tp0_logic) at=40u
let tp_code = 2 * (tp1_level gt supply / 2) + (tp0_level gt supply / 2)
if tp_code ne peaking_code
  echo "error: the logic drives peaking code $&tp_code, not the chosen one"
  quit 1
end

* mode lines: counting after each search, the gate enabled from the first done, BLR off and
* delay code 1 from the update
let wrong_lines = 0
foreach line counting gate_enable blr_enable delay1 delay0
  meas tran level find v($line) at=20u
  let wrong_lines = wrong_lines + (level gt supply / 2)
end
foreach line counting blr_enable delay1
  meas tran level find v($line) at=40u
  let wrong_lines = wrong_lines + (level gt supply / 2)
end
foreach line gate_enable delay0
  meas tran level find v($line) at=40u
  let wrong_lines = wrong_lines + (level lt supply / 2)
end
foreach line blr_enable delay1
  meas tran level find v($line) at=140u
  let wrong_lines = wrong_lines + (level gt supply / 2)
end
foreach line counting gate_enable delay0
  meas tran level find v($line) at=140u
  let wrong_lines = wrong_lines + (level lt supply / 2)
end
if wrong_lines ne 0
  echo "error: $&wrong_lines of the logic's mode line checks failed"
  quit 1
end

* rising edges of hit in each window: one for each hit, none in the quiet stretch
let high = v(hit) gt (v(vdd)[0] / 2)
let n = length(high)
let edges = (high[1,n-1] - high[0,n-2]) gt 0.5
let t = time[1,n-1]
let before = floor(mean(edges * (t gt 60u) * (t lt 66u)) * (n - 1) + 0.5)
let first = floor(mean(edges * (t gt 66u) * (t lt 81u)) * (n - 1) + 0.5)
let second = floor(mean(edges * (t gt 86u) * (t lt 101u)) * (n - 1) + 0.5)
let third = floor(mean(edges * (t gt 106u) * (t lt 121u)) * (n - 1) + 0.5)
let quiet = floor(mean(edges * (t gt 121u) * (t lt 146u)) * (n - 1) + 0.5)
let count_error = abs(first - 1) + abs(second - 1) + abs(third - 1) + before + quiet
echo "hits_4kev = $&first"
echo "hits_8kev = $&second"
echo "hits_10kev = $&third"
echo "hits_quiet = $&quiet"
echo "count_error = $&count_error"
.endc
.end
