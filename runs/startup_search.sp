startup then search, supply ramp from a discharged channel, rst for 1 ms, the search after its default start wait
.param ileak=1n
* rst_n rises with the fall of rst; the search starts 16384 cycles (8.192 ms) later
.param search_release={1m + (16384 - 8) * 500n}
.include spice/channel.spice
.include runs/logic_window.spice

* supply and references ramp together over 10 us from zero
vdd vdd 0 pwl 0 0 10u {vdd}
vvbl vbl_source 0 pwl 0 0 10u 1.0
rvbl vbl_source vbl 100

* the threshold sits at the baseline for the search, then ramps through it after the search
vvthr vthr_source 0 pwl 0 0 10u 1.0 9.3m 1.0 9.35m 0.94 9.4m 0.94 11.8m 1.06
rvthr vthr_source vthr 100

* bias references come up with the supply
iib_csa ib_csa 0 pwl 0 0 10u 10u
rib_csa ib_csa 0 100meg
cib_csa ib_csa 0 1p
iib_shaper ib_shaper 0 pwl 0 0 10u 10u
rib_shaper ib_shaper 0 100meg
cib_shaper ib_shaper 0 1p
iib_disc ib_disc 0 pwl 0 0 10u 10u
rib_disc ib_disc 0 100meg
cib_disc ib_disc 0 1p
iib_dac ib_dac 0 pwl 0 0 10u 10u
rib_dac ib_dac 0 100meg
cib_dac ib_dac 0 1p
iib_stretch ib_stretch 0 pwl 0 0 10u 10u
rib_stretch ib_stretch 0 100meg
cib_stretch ib_stretch 0 1p

* strip and its leakage
cstrip pad 0 1.5p
ileak 0 pad {ileak}

* rst follows the supply for 1 ms; peaking code 2 from logic levels
vrst rst_source 0 pwl 0 0 10u {vdd} 1m {vdd} 1.000002m 0
rrst rst_source rst 1k
rtp1 vdd tp1 1k
rtp0 tp0 0 1k
rcal cal 0 1k
chit hit 0 5f

xchannel pad cal vbl vthr tp0 tp1 rst d0 d1 d2 d3 d4 d5 half
+ counting gate_enable blr_enable delay0 delay1 hit
+ ib_csa ib_shaper ib_disc ib_dac ib_stretch vdd 0 channel

.control
set num_threads=1
tran 20n 12m 0 2u uic

* search start (half rises) and end
meas tran t_start when v(half)={vdd/2} rise=1
meas tran tdone when v(done)={vdd/2} rise=1
if tdone > 9.29m
  echo "error: the search had not finished before the threshold moved"
  quit 1
end
let search_start_ms = 1e3 * t_start
echo "search_start_ms = $&search_start_ms"

* the settled baseline is the output at the end of the run, which must no longer drift
meas tran final avg v(xchannel.sh) from=11.9m to=12m
meas tran before avg v(xchannel.sh) from=10.9m to=11m
meas tran sh_release find v(xchannel.sh) at=1m
meas tran sh_start find v(xchannel.sh) at=t_start
meas tran sh_done find v(xchannel.sh) at=tdone
let baseline_release_mv = 1e3 * (sh_release - final)
let baseline_error_mv = 1e3 * (sh_start - final)
let baseline_error_done_mv = 1e3 * (sh_done - final)
let final_drift_mv = 1e3 * abs(final - before)
let baseline_offset_mv = 1e3 * (final - 1.0)
echo "baseline_release_mv = $&baseline_release_mv"
echo "baseline_error_mv = $&baseline_error_mv"
echo "baseline_error_done_mv = $&baseline_error_done_mv"
echo "final_drift_mv = $&final_drift_mv"
echo "baseline_offset_mv = $&baseline_offset_mv"

* found code
let t_after = tdone + 2u
meas tran c5 find v(d5) at=t_after
meas tran c4 find v(d4) at=t_after
meas tran c3 find v(d3) at=t_after
meas tran c2 find v(d2) at=t_after
meas tran c1 find v(d1) at=t_after
meas tran c0 find v(d0) at=t_after
meas tran vdd_late find v(vdd) at=t_after
let half_vdd = vdd_late / 2
let code = 32 * (c5 gt half_vdd) + 16 * (c4 gt half_vdd) + 8 * (c3 gt half_vdd) + 4 * (c2 gt half_vdd) + 2 * (c1 gt half_vdd) + (c0 gt half_vdd)
echo "trim_code = $&code"

* trip point of the trimmed channel on the rising threshold
meas tran hit_ramp_start find v(hit) at=9.4m
if hit_ramp_start > half_vdd
  echo "error: the trimmed offset lies below the ramp"
  quit 1
end
meas tran t_trip when v(hit)={vdd/2} rise=1 from=9.4m
if t_trip > 11.79m
  echo "error: no trip point inside the ramp"
  quit 1
end
meas tran vthr_trip find v(vthr) at=t_trip
meas tran vbl_mean avg v(vbl) from=9.4m to=11.8m
let offset_signed_mv = 1e3 * (vthr_trip - vbl_mean)
let offset_trimmed_mv = abs(offset_signed_mv)
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
.endc
.end
