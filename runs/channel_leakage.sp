channel at a set strip leakage, start-up search then hits at 4, 8 and 10 keV and a quiet stretch
.param ileak=1n
.include runs/fixture_leakage.spice
ileak 0 pad {ileak}
.include benches/logic.spice

* peaking code 2, reset low; the threshold sits at the baseline for the search
* and then 90 mV below it
vtp1 tp1_source 0 {vdd}
rtp1 tp1_source tp1 1k
vtp0 tp0_source 0 0
rtp0 tp0_source tp0 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vvthr vthr_source 0 pwl 0 1.0 32u 1.0 33u 0.91
rvthr vthr_source vthr 100
chit hit 0 5f

* 1110, 2220 and 2780 electrons (3.6 eV a pair) in 10 ns each
ihit 0 pad pwl 0 0 40u 0 40.001u 17.78n 40.01u 17.78n 40.011u 0
+ 60u 0 60.001u 35.57n 60.01u 35.57n 60.011u 0
+ 80u 0 80.001u 44.54n 80.01u 44.54n 80.011u 0

.control
set num_threads=1
tran 5n 120u 0 20n
meas tran tdone when v(done)={vdd/2} rise=1
if tdone > 31u
  echo "error: the search had not finished before the threshold moved"
  quit 1
end

* levels before the first hit, to tell a stuck front end from a missed count
meas tran pad_v avg v(pad) from=34u to=40u
meas tran out_v avg v(xchannel.out) from=34u to=40u
meas tran sh_v avg v(xchannel.sh) from=34u to=40u
meas tran vgf_v avg v(xchannel.vgf) from=34u to=40u
let feedback_drop_mv = 1e3 * (pad_v - out_v)
let baseline_offset_mv = 1e3 * (sh_v - 1.0)
echo "feedback_drop_mv = $&feedback_drop_mv"
echo "baseline_offset_mv = $&baseline_offset_mv"
echo "vgf_v = $&vgf_v"
let strip_leakage_na = 1e9 * @ileak[dc]
echo "strip_leakage_na = $&strip_leakage_na"

* rising edges of hit in each window: one for each hit, none in the quiet stretch
let high = v(hit) gt (v(vdd)[0] / 2)
let n = length(high)
let edges = (high[1,n-1] - high[0,n-2]) gt 0.5
let t = time[1,n-1]
let before = floor(mean(edges * (t gt 34u) * (t lt 40u)) * (n - 1) + 0.5)
let first = floor(mean(edges * (t gt 40u) * (t lt 55u)) * (n - 1) + 0.5)
let second = floor(mean(edges * (t gt 60u) * (t lt 75u)) * (n - 1) + 0.5)
let third = floor(mean(edges * (t gt 80u) * (t lt 95u)) * (n - 1) + 0.5)
let quiet = floor(mean(edges * (t gt 95u) * (t lt 120u)) * (n - 1) + 0.5)
let count_error = abs(first - 1) + abs(second - 1) + abs(third - 1) + before + quiet
echo "hits_4kev = $&first"
echo "hits_8kev = $&second"
echo "hits_10kev = $&third"
echo "hits_quiet = $&quiet"
echo "count_error = $&count_error"
.endc
.end
