startup, supply ramp from a discharged channel with rst held, to the baseline held within 2 mV
.param ileak=1n
.include spice/channel.spice


* supply and references ramp together over 10 us from zero
vdd vdd 0 pwl 0 0 10u {vdd}
vvbl vbl_source 0 pwl 0 0 10u 1.0
rvbl vbl_source vbl 100
vvthr vthr_source 0 pwl 0 0 10u 1.0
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

* rst follows the supply for 1 ms; code 32 and peaking code 2 from logic levels
vrst rst_source 0 pwl 0 0 10u {vdd} 1m {vdd} 1.000002m 0
rrst rst_source rst 1k
rtp1 vdd tp1 1k
rtp0 tp0 0 1k
rd5 vdd d5 1k
rd4 d4 0 1k
rd3 d3 0 1k
rd2 d2 0 1k
rd1 d1 0 1k
rd0 d0 0 1k
rhalf half 0 1k
rcal cal 0 1k
chit hit 0 5f

* mode lines low, as the logic holds them through reset and its first search
rcounting counting 0 1k
rgate_enable gate_enable 0 1k
rblr_enable blr_enable 0 1k
rdelay1 delay1 0 1k
rdelay0 delay0 0 1k

xchannel pad cal vbl vthr tp0 tp1 rst d0 d1 d2 d3 d4 d5 half
+ counting gate_enable blr_enable delay0 delay1 hit
+ ib_csa ib_shaper ib_disc ib_dac ib_stretch vdd 0 channel

.control
set num_threads=1
tran 20n 12m 0 2u uic
* the baseline the holder settles to is the output at the end of the run, which must no
* longer drift; its distance from vbl is a static offset that the trim removes
meas tran final find v(xchannel.sh) at=12m
meas tran before find v(xchannel.sh) at=10m
let error_wave = abs(v(xchannel.sh) - final)
meas tran held_at when error_wave=2m cross=LAST
let drift = abs(final - before)
let settle_ms = 1e3 * held_at
* still drifting at the end: the run's length is all that can be said, and it fails the row
if drift > 0.5m
  let settle_ms = 12
end
let offset_mv = 1e3 * (final - 1.0)
echo "baseline_offset_mv = $&offset_mv"
echo "settle_ms = $&settle_ms"
.endc
.end
