modes, time over threshold of a 10 keV hit with and without the restore, and a baseline pushed under the threshold
.param ileak=1n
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

* 2780 electrons (10 keV) in 10 ns at 5 us; the stuck case adds 150 pA of leakage at 5 us, which
* moves the baseline about twice the threshold's distance
ihit10 0 pad pulse 0 0 5u 1n 1n 9n 1
istep 0 pad pulse 0 0 5u 100n 100n 1 1

.include benches/peaking_code.spice

.control
set num_threads=1
* gate on, restore off, then restore on at the delay code of the register's reset value
alter @ihit10[pulse] = [ 0 44.54n 5u 1n 1n 9n 1 ]
tran 2n 12u 0 10n
meas tran rise_gate when v(hit)={vdd/2} rise=1
meas tran fall_gate when v(hit)={vdd/2} fall=1
meas tran edges_gate_check when v(hit)={vdd/2} rise=2
let tot_gate_us = 1e6 * (fall_gate - rise_gate)
echo "tot_gate_us = $&tot_gate_us"

let supply = @vdd[dc]
alter vblr_enable dc = $&supply
tran 2n 12u 0 10n
meas tran rise_blr when v(hit)={vdd/2} rise=1
meas tran fall_blr when v(hit)={vdd/2} fall=1
meas tran restore_start when v(xchannel.blr)={vdd/2} rise=1
meas tran restore_end when v(xchannel.blr)={vdd/2} fall=1
meas tran base_blr avg v(xchannel.sh) from=3u to=4.9u
meas tran residue_low min v(xchannel.sh) from=$&restore_end to=12u
meas tran residue_high max v(xchannel.sh) from=$&restore_end to=12u
let tot_blr_us = 1e6 * (fall_blr - rise_blr)
let restore_delay_us = 1e6 * (restore_start - rise_blr)
let restore_width_us = 1e6 * (restore_end - restore_start)
let residue_mv = 1e3 * max(abs(residue_low - base_blr), abs(residue_high - base_blr))
echo "tot_blr_us = $&tot_blr_us"
echo "restore_delay_us = $&restore_delay_us"
echo "restore_width_us = $&restore_width_us"
echo "residue_mv = $&residue_mv"
wrdata blr_wave.txt v(xchannel.sh) v(hit) v(xchannel.gate) v(xchannel.blr) v(xchannel.xshaper.out1)

* a leakage step pushes the baseline under the threshold: one restore, one long hit, and
* the holder free once the longest gate has run out
alter @ihit10[pulse] = [ 0 0 5u 1n 1n 9n 1 ]
alter @istep[pulse] = [ 0 150p 5u 100n 100n 1 1 ]
tran 5n 40u 0 20n
wrdata stuck_wave.txt v(xchannel.sh) v(hit) v(xchannel.gate) v(xchannel.blr) v(xchannel.xstretch.tm) v(xchannel.xstretch.g) v(xchannel.xstretch.quiet) v(xchannel.xstretch.mdone) v(xchannel.xstretch.tq)
let hit_high = v(hit) gt (v(vdd)[0] / 2)
let n = length(hit_high)
let stuck_edges = floor(mean((hit_high[1,n-1] - hit_high[0,n-2]) gt 0.5) * (n - 1) + 0.5)
meas tran stuck_hit find v(hit) at=39u
meas tran stuck_gate avg v(xchannel.gate) from=20u to=40u
let stuck_gate_pct = 100 * stuck_gate / v(vdd)[0]
if stuck_hit < v(vdd)[0] / 2
  echo "error: the leakage step did not push the baseline under the threshold"
  quit 1
end

echo "stuck_edges = $&stuck_edges"
echo "stuck_gate_pct = $&stuck_gate_pct"
.endc
.end
