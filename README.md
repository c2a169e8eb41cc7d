# Strip readout channel

One analog channel of a SKY130 readout chip for 75 um pitch silicon strip X-ray
spectrometers. It reads a 1.5 pF p-on-n strip at 4 to 10 keV (1110 to 2780
electrons) from one 1.8 V supply over -10 to 85 C. A PMOS-input
telescopic-cascode charge-sensitive amplifier with a stacked MOS feedback
device feeds a pole-zero network and a CR-RC2 shaper with 1 us peaking. A
two-stage continuous-time discriminator compares the shaper output with a
threshold, and a 6-bit current-steering trim DAC at the discriminator input
removes the channel's offset. The DAC code is found at start-up by a binary
search in SystemVerilog. For high count rates a pulse stretcher gates the
shaper's baseline holder while a pulse is present and, in the baseline
restorer mode, resets both shaper stages shortly after each crossing.

```
 strip ── input_pad ── csa ── out ──> shaper ── sh ──> trim_dac ── inp/inn ──> discriminator ── hit
 1.5 pF, 1 nA           ▲ cal, rst      ▲ vbl, tp0/tp1, rst     ▲ vthr, d[5:0], half            │
                        └ Cf 53 fF, Mf, gate servo              └───── trim_search (SV) ◄───────┘ clk, rst_n
```

The input pad and the CSA are drawn in Magic (`layout/`), and every figure
below that involves them comes from their extracted netlist, with the shaper,
the trim DAC and the discriminator on their transistor schematics.

| Input pad | CSA |
|---|---|
| ![input pad](doc/layout/input_pad.png) | ![CSA](doc/layout/csa.png) |

## Results

The figures come from the CI run `signoff run signoff/channel.toml` at commit
9c1aa13 (a fresh clone with an empty HOME), on the extracted input pad and CSA
(capacitance only) and the transistor schematics of the other cells;
signoff's table labels them "on the schematic" for that reason. Limits are
the specification's, or the project's own where marked. Both configurations
end in SIGNOFF PASS. Items that are not met or not built are listed in
`signoff/pending` with their reason. The datasheet, `doc/datasheet.rst`,
gives the pins, the modes, the configuration register, the start-up
sequence, these figures and the main curves, and `doc/design_note.rst` works
the noise budget term by term.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| ENC, 1 nA (e rms) | at most 150 | 133.9 | 126.2 | 137.2 | 136.2 |
| ENC, 0.1 nA (e rms, stretch) | at most 80 | 64.4 | | | |
| peaking code chosen by the bench | | 2 | 0 | 0 | 3 |
| shaper peak, 2200 e (mV) | 200 to 500 | 330.5 | 283.3 | 290.5 | 377.2 |
| peaking time (us) | 0.8 to 1.3 | 1.055 | 0.986 | 1.043 | 0.976 |
| baseline 8 us after a hit (mV) | at most 5 | 0.20 | 0.38 | 0.03 | 0.50 |
| undershoot (% of peak) | at most 5 | 0.000 | 0.000 | 0.010 | 0.006 |
| power, idle (mW) | at most 1.7 | 1.345 | | | |
| trim range (mV each side) | at least 60 | 61.50 | 61.60 | 61.54 | 61.34 |
| trim step (mV) | at most 2 | 1.952 | 1.956 | 1.954 | 1.947 |
| untrimmed offset inside the range (mV), 20 samples | at least 0 | 54.7 (least) | | | |
| offset after trim (mV), 20 samples | at most 6 (3 stretch) | 1.29 (worst) | | | |
| signed offset after trim, mean of 20 samples (mV, own row) | within 0.488 | 0.39 | | | |
| hits missed or counted twice | 0 | 0 | 0 | 0 | 0 |
| smallest phase margin, restore state included (deg) | at least 60 | 69.9 | 67.6 | 69.6 | 65.3 |
| start-up to the baseline held within 2 mV (ms) | at most 10 | 1.56 | 2.53 | 6.23 | 3.37 |
| saturation margin of every tail, mirror and load (mV, own row) | at least 50 | 73.2 | 54.3 | 67.1 | 56.6 |
| model ENC against transistors, 1 nA (%) | at most 15 (5 own) | 0.01 | | 0.08 | |
| model ENC against transistors, 0.1 nA (%, own row) | at most 5 | 0.13 | | 0.24 | |
| time over threshold, 10 keV, restore on (us, own row) | at most 1.3 | 0.85 | 0.88 | 0.97 | 0.81 |
| time over threshold, 10 keV, gate only (us, printed) | | 2.60 | 2.30 | 2.41 | 2.47 |
| edges of a baseline pushed under the threshold, restore on (own row) | at most 2 | 2 | 2 | 2 | 2 |
| rate bench, hits missed or extra, gate / restore (own row) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| level between pulses at 100 kHz, gate only (mV, own row, model) | at most 5 | 3.18 | 2.98 | 2.19 | 3.60 |
| level between pulses at 100 kHz, restore on (mV, own row, model) | at most 5 | 0.47 | 1.39 | 0.71 | 1.65 |
| true rate at 10 % loss, gate only / restore on (kHz, model) | | 39.1 / 68.0 | 43.9 / 64.5 | 42.1 / 58.6 | 41.3 / 72.5 |
| logic bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | |
| stock flow: setup slack, hold slack (ns), routing violations | at least 0, 0, at most 0 | 99.38, 0.218, 0 | | | |

The model rows compare the Python model with the transistors at the same
corner (model bench); the level and rate rows come from the rate model,
whose pulses, timers, holder and noise are simulated at the corner (rate
model bench). The rate bench counts a seeded train of 30 hits at 100 kHz
(4, 8 and 10 keV) on the transistors, edge for edge against an event model
built from isolated hits of the same run; at ff_hot in restore mode one hit
arrived late in a restore and gave a smaller pulse after it, an edge that
the bench lists and does not judge. The logic rows have no analog corner:
the flow times the search at ss_100C_1v60 and ff_n40C_1v95 with a 5 %
derate. The trim rows run 20 fixed-seed mismatch samples at tt with the
search in the loop; every other row runs without mismatch at the corner
given. The noise, pulse and channel benches first choose the peaking code
whose peaking time lies nearest 1.0 us at their corner. Every locked row
holds with the gate enabled, the register's reset value, and the noise row
with the restore switches in place. The five planted faults are caught: the
layout fault (the replica's gate on the input) by LVS of the CSA in the
front end's configuration, the converter's reference tap by the trim-step
row (3.93 mV), the pole-zero capacitor bus (half of `Cp`) by the shaper peak
(152.9 mV at ss_cold), the stretcher's bypassed quiet timer by the stuck
baseline row (9 edges at tt), and the search's majority slip by the logic
bench (1050 failures). An earlier run of the model bench at tt on a copy
with the pole-zero fault applied moved the model's ENC from 129.9 to
150.1 e and the gain from 150.0 to 80.5 uV per electron, because the model
takes both from the faulty shaper.

## Strip leakage

The channel is specified for a strip leakage of 0.1 to 1 nA. Every row holds
at 1 nA (the table above), the stretch ENC row at 0.1 nA, and the long runs
of `doc/runs.rst` show at 0.1 nA at every corner a start-up of 2.3 to
4.2 ms, every hit counted once, and at least 60 degrees of phase margin in
every loop (the gate servo 79.5 degrees or more). Without strip leakage the
channel still starts and counts every hit at every corner, but it is not
specified there: below 30 pA the gate servo's margin falls under 60 degrees
(34.6 degrees at 10 pA, tt), and at 0 nA and ss_hot the baseline takes
10.7 ms to settle within 2 mV. Both stand in `signoff/pending`.

The front end's own configuration, `signoff run signoff/frontend.toml`, ends
in SIGNOFF PASS: DRC in the KLayout deck and in Magic's full rules, LVS and
extraction of both cells, ENC on the extracted pad and CSA as above, both
cells 75 um wide or less (input pad 75.0 by 78.5 um, CSA 74.4 by 555.4 um),
and its planted layout fault caught by LVS.

## Running

The project needs `make`, `python3`, ngspice 45 (with `vlnggen` and
Verilator for the search's `d_cosim` library), Icarus Verilog 13 for the
logic test, xschem, Magic, Netgen and KLayout, the sky130A kit under
`$PDK_ROOT`, and the sign-off command `signoff`. Only a `signoff run` that
ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that
failed is on the pending list.

    make channel    # netlists, layouts, the search logic, and the whole channel at the typical corner
    make test       # the logic bench of the search and the tests of the bench scripts and the model

`make signoff` runs both configurations whole. `.ci/run` does all of this
from a clean tree; in a fresh clone with an empty HOME at commit 9c1aa13 it
took 20 min 44 s of wall time and 131 min 40 s of CPU (user, and 2 min 22 s
of system time) on 8 cores, the stock flow of the search included. The
long runs outside CI (`make runs`, and its parts `runs-leakage`,
`runs-startup-mismatch`, `runs-pz-mismatch`, `runs-crossings`,
`runs-trim100`, `runs-rate-long`, `runs-leakage-blr`, `runs-search-beam`)
and their results are described in `doc/runs.rst`. After a circuit change, `tools/nodeset.py` rewrites the
operating-point guesses in `spice/channel.nodeset` that every bench includes.

## Layout of the tree

| Path | Contents |
|---|---|
| `cells/` | the six leaf cells as xschem schematics, the sources of the circuits (no generator) |
| `layout/` | Magic scripts of the input pad and the CSA |
| `spice/` | the channel, joining the cells, and its operating-point guesses |
| `rtl/` | `trim_search` and its `d_cosim` wrapper |
| `benches/` | ngspice testbenches and the measurement scripts (stability, operating point) |
| `runs/` | decks and configuration of the long runs outside CI |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | Icarus testbench and reset test of the search, unit tests of the scripts, planted faults |
| `model/` | noise and error model in Python: ENC terms, threshold scans, spectra, the search in noise, the CSA's decay, count rate and the level between pulses |
| `tools/` | netlister, layout builder, layout pictures, operating-point guesses, the model's synthetic cases, the rate bench's hit train, the datasheet's plots |
| `doc/` | design review, layout, long runs, design failure notes, the model |

## Cells

| Cell | Ports |
|---|---|
| input_pad | pad vdd vss |
| csa | in out cal vgf vinr rst ib vdd vss |
| shaper | in vgf vinr vbl tp0 tp1 rst gate blr out ib vdd vss |
| trim_dac | sh vthr inp inn d0 d1 d2 d3 d4 d5 half vbl ib vdd vss |
| discriminator | inp inn hit ib vdd vss |
| pulse_stretcher | hit counting gate_enable blr_enable delay0 delay1 gate blr ib vdd vss |
| channel | pad cal vbl vthr tp0 tp1 rst d0 d1 d2 d3 d4 d5 half counting gate_enable blr_enable delay0 delay1 hit ib_csa ib_shaper ib_disc ib_dac ib_stretch vdd vss |
| trim_search | clk rst_n hit cfg_shift cfg_in cfg_out code[5:0] half done tp[1:0] counting gate_enable blr_enable delay[1:0] |

Each `ib` is a 10 uA reference that the chip's bias block sinks out of the cell.
`vbl` (1.00 V) and `vthr` come from references behind 100 Ohm. `rst` is high
for at least 1 ms after the supply is up.

## Search logic

`rtl/trim_search.sv` holds the start-up search and the 56-bit configuration
register, whose fields, timing and loading sequence are given in the
datasheet (`doc/datasheet.rst`). The register's mode byte (bits 48:41) holds
the gate enable, the BLR enable, the restore delay code and four reserved
bits, and a change of it does not restart the search. Only a complete frame
loads: the clocks with `cfg_shift` high are counted, the count clears while
`cfg_shift` is low, and the fall of `cfg_shift` loads the fields only after
a nonzero multiple of 56 clocks. `cfg_out` is launched on the falling edge
of `clk` as a lock-up stage, so channels chained across a skewed clock keep
their hold margin. The mode outputs, which drive the pulse stretcher, come
straight from flops:

| Output | Rule |
|---|---|
| `counting` | `done` or force enable |
| `gate_enable` | gate enable and `counting`, so no search holds the baseline holder |
| `blr_enable` | BLR enable |
| `delay[1:0]` | restore delay code |

The reset values of the fields are the module parameters `SAMPLES`,
`INTERVAL`, `SETTLE_CYCLES`, `START_CYCLES`, `PEAKING_CODE` and
`DELAY_CODE`. The `d_cosim` wrapper of the transistor benches
(`rtl/trim_search_cosim.sv`) sets 3 samples at an interval of 1, a settle of
4, a start of 8 and peaking and delay codes of 0, because transients carry
no device noise and because its outputs must start low (design failure note
on the logic's stale outputs). Its vectors, MSB first, are:

| Vector | Bits |
|---|---|
| input | clk, rst_n, hit, cfg_shift, cfg_in |
| output | counting, gate_enable, blr_enable, delay[1:0], code[5:0], half, done, tp[1:0], cfg_out |

`benches/logic.spice` bridges the mode outputs to the channel's mode lines
`counting`, `gate_enable`, `blr_enable`, `delay1` and `delay0` behind
1 kOhm. The channel bench shifts a 56-bit frame with the gate enabled and
BLR off. The search at the reset values ends one clock before that frame's
update restarts it, so the bench's own search is a restarted one, and the
bench checks the mode lines before, during and after it.

`make logic-bench` runs the search's testbench and reset test in Icarus
(`benches/logic_bench.sh`) and prints `failures` and `unknown_outputs`. The
testbench loads and reads back two chained channels whose clocks are 100 ns
apart, checks restarts, forced codes and `tp`, and compares the mode outputs
with the loaded fields on every clock. It writes and reads back every bit
of the mode byte during and after a search, follows `gate_enable` through a
first search, a restarted search (low while it runs), a forced code and a
reset, and shows that
short frames, over-long frames and paused frames leave every field and the
search alone while a whole frame straight after them loads. It runs
searches against a behavioural comparator with seeded Gaussian noise and
hysteresis over offsets inside and beyond the trim range. Offsets, noise
and residuals are in units of a = I_u R_T, half a step. A third channel runs
at the product's reset values with 21 a rms of noise, near the shaper's
21 mV rms. Every residual must lie within 1 a plus half the hysteresis plus
4 sigma sqrt(pi / 2n), the decision noise left by a majority of n samples of
noise sigma, and the mean residual of each noisy set must lie within four
standard errors of zero. The reset test fails on any unknown output after
reset, the mode outputs included, also with `hit` unknown or floating ahead
of the synchroniser.

`make logic-flow` takes `trim_search` through the kit's stock OpenROAD flow on
sky130hd (`flow/trim_search/`, `benches/logic_flow.sh`) to detailed routing,
and prints the worst setup and hold slack over the ss_100C_1v60 and
ff_n40C_1v95 libraries with a 5 % derate, on parasitics extracted by OpenRCX,
and the violations left by the router. `hit` is constrained as an
asynchronous input (100 ns into the synchroniser, no hold check), and
`rst_n` with an input delay, because its release is synchronous to `clk` at
the chip level. `cfg_in` is constrained as launched by the previous
channel's falling-edge flop and `cfg_out` as taken by the next channel's
rising-edge register, each with the neighbour's clock up to 25 ns early or
late, so the hold figure covers the chain.
