Strip readout channel
=====================

The channel reads one 75 um strip of a silicon X-ray spectrometer, 1.5 pF
with up to 1 nA of leakage, at 4 to 10 keV (1110 to 2780 electrons at
3.6 eV a pair). It is built in SKY130 and runs from one supply of 1.71 to
1.89 V at -10 to 85 C. A PMOS-input telescopic-cascode charge-sensitive
amplifier (CSA) with a stacked MOS feedback device integrates the charge on
a 53 fF capacitor. A pole-zero network of 100 copies of the feedback device
and a CR-RC2 shaper of 1 us peaking follow, with a baseline holder that
keeps the shaper output at ``vbl``. A two-stage continuous-time
discriminator compares the shaper output with the threshold ``vthr``. A
6-bit current-steering trim DAC at the discriminator input removes the
channel's offset, and the code is found at start-up by a binary search in
the logic block ``trim_search``, which also holds the channel's
configuration. For high count rates a pulse stretcher gates the baseline
holder while a pulse is present, and in the baseline restorer (BLR) mode
resets both shaper stages shortly after each crossing of the threshold.

Block diagram
-------------

::

   strip -- input_pad -- csa -- out --> shaper -- sh --> trim_dac -- inp/inn --> discriminator -- hit
   1.5 pF, 1 nA         ^ cal, rst     ^ vbl, tp[1:0], rst   ^ vthr, code[5:0], half          |
                        Cf 53 fF, Mf,  ^ gate, blr           +------ trim_search <------------+
                        gate servo     +---- pulse_stretcher <--- hit, counting, gate_enable,
                                                                   blr_enable, delay[1:0]
                                       clk, rst_n, cfg_shift, cfg_in, cfg_out -> trim_search

The input pad and the CSA are drawn (figure 10), and every electrical figure
below that involves them comes from their extracted netlist (capacitance
only), with the shaper, the trim DAC, the discriminator and the pulse
stretcher on their transistor schematics.

Pins
----

The analog channel (SPICE subcircuit ``channel``):

.. list-table::
   :header-rows: 1
   :widths: 16 8 60

   * - Pin
     - Type
     - Function
   * - ``pad``
     - analog in
     - strip input (bond pad with the clamp diodes)
   * - ``cal``
     - analog in
     - test charge injection through 20 fF; hold at 0 V when unused
   * - ``vbl``
     - reference
     - baseline of the shaper output, 1.00 V, from a source of at most
       100 Ohm
   * - ``vthr``
     - reference
     - threshold, equal to ``vbl`` during the search and below it in
       operation (pulses go downward); at most 100 Ohm
   * - ``tp0``, ``tp1``
     - digital in
     - peaking-time code, from ``trim_search``
   * - ``rst``
     - digital in
     - analog reset, high during power-up and while the configuration is
       loaded; runs the baseline holder fast and bypasses the bias filters
   * - ``d0`` to ``d5``, ``half``
     - digital in
     - trim code and half step, from ``trim_search``
   * - ``counting``, ``gate_enable``, ``blr_enable``, ``delay0``,
       ``delay1``
     - digital in
     - mode lines of the pulse stretcher, from ``trim_search``
   * - ``hit``
     - digital out
     - discriminator output, high while the shaper output lies below the
       threshold
   * - ``ib_csa``, ``ib_shaper``, ``ib_disc``, ``ib_dac``, ``ib_stretch``
     - bias
     - 10 uA each, sunk by the chip's bias block
   * - ``vdd``, ``vss``
     - supply
     - 1.71 to 1.89 V

The logic (SystemVerilog module ``trim_search``):

.. list-table::
   :header-rows: 1
   :widths: 16 8 60

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 2 MHz
   * - ``rst_n``
     - in
     - reset, active low, released in step with ``clk``
   * - ``hit``
     - in
     - from the discriminator, asynchronous (two-stage synchroniser)
   * - ``cfg_shift``, ``cfg_in``
     - in
     - configuration shift enable and serial data
   * - ``cfg_out``
     - out
     - serial data to the next channel's ``cfg_in``
   * - ``code[5:0]``, ``half``
     - out
     - to ``d5`` to ``d0`` and ``half`` of the channel
   * - ``done``
     - out
     - search finished
   * - ``tp[1:0]``
     - out
     - to ``tp1`` and ``tp0`` of the channel
   * - ``counting``, ``gate_enable``, ``blr_enable``, ``delay[1:0]``
     - out
     - to the mode lines of the channel (see Configuration register)

Operation
---------

At power-up ``rst`` is held high for at least 1 ms after the supply is up,
and ``rst_n`` is low. The controller then releases ``rst_n``, shifts the
configuration of every channel of the chain in (56 clocks a channel) while
``rst`` is still high, and releases ``rst`` between 20 us and 3 ms after the
last shift clock. A new peaking code changes the DC current in the first
shaper stage's resistor, which only the baseline holder's fast mode returns
within microseconds (14 us at tt for a change from code 0 to 2). Outside
reset the holder needs an estimated 8 to 17 ms, longer than the default
start wait, so a peaking code must not be changed with ``rst`` low.

The update of a changed configuration restarts the search. After the start
wait (8.2 ms at the reset values), ``trim_search`` raises ``half``, sets the
code MSB first, waits the settling time, takes the samples of ``hit`` and
keeps each bit while most samples are low. After six bits it drops ``half``,
holds the code and raises ``done``, 11.8 ms after the update at the reset
values. During the search ``vthr`` must equal ``vbl``. Afterwards the
threshold is set below the baseline, 90 mV for the benches' hits of 4 keV
and more. Every search must run with the beam off, because hits during a
search bias its majority and lift the baseline that it trims against
(a search restarted under 100 kHz of hits is recorded in the long runs).
A threshold scan within about 2 sigma of the noise must run with the gate
and BLR off (bits 41 and 42 clear), because gates started by noise
crossings pull the level toward the threshold.

Modes and count rate
--------------------

The baseline holder is a linear integrator with a time constant of 0.9 to
2.0 ms (rate model bench). Left alone it would hold the mean of ``sh`` at
``vbl``, so that 100 kHz of nominal hits would lift the level between pulses
by about 61 mV. The pulse stretcher therefore gates it: while ``gate`` is
high the holder's input is parked on ``vbl`` and the integrator holds. In the
baseline restorer mode the stretcher also drives ``blr``, which holds both
shaper stages at the baseline for a set time shortly after each crossing,
and so cuts the pulse and its time over threshold.

The stretcher works from ``hit`` alone, asynchronously, with timers made of
mirrored fractions of ``ib_stretch`` into MIM capacitors:

.. list-table::
   :header-rows: 1
   :widths: 20 60 20

   * - Timer or latch
     - Rule
     - Value at tt
   * - quiet
     - runs while ``hit`` and the restore are low, cleared when either is high
     - 1.0 us
   * - armed
     - set once quiet has run out, cleared when a gate starts
     -
   * - gate
     - starts when ``hit`` rises while armed; ends once quiet has run out
       again, or after the longest gate
     - longest 8 us
   * - restore
     - one for each gate, starting a delay after the gate, for a set width
     - delay code 0 to 3: 0.32, 0.72, 1.13, 1.53 us; width 0.41 us

``gate`` is high while the gate enable, ``counting`` and the gate latch are
all high, and ``blr`` while the BLR enable, ``counting`` and the restore are.
A second hit during a gate extends it but gets no restore of its own. A hit
that arrives during a restore is lost, or, when little of the restore is
left, gives a smaller pulse after it. A baseline that lies under the
threshold, for example after a step of the strip leakage, gives one long
``hit``: the gate runs out after 8 us and is not started again until ``hit``
has been low for the quiet time, so the holder sees the error and corrects
it (3.7 to 6.5 ms for a step from 0 to 1 nA in the long runs).

A restore leaves a bump on the far side of the baseline, the pole-zero
network's tail that stage 2 shows after its release: 4.6 to 23.6 mV after a
10 keV hit (mode bench). It never crosses the threshold.

Power-up and searches: ``rst`` is high while the configuration is loaded,
the first search runs after ``rst`` falls, and every search, also a retrim,
runs with the beam off and ``vthr`` at ``vbl``. The gate and the restore act
only while the channel counts (after ``done``, or with a forced code), so no
search holds the holder, which must follow a new peaking code or a changed
leakage before it.

Configuration register
----------------------

The configuration is a 56-bit shift register, which the channels of a chip
chain from ``cfg_out`` to the next ``cfg_in``. While ``cfg_shift`` is high,
every clock moves the register one bit towards ``cfg_out`` and takes
``cfg_in`` into bit 55. A frame is therefore sent LSB first, and the frame of
the channel at the far end of the chain goes first. ``cfg_out`` is launched
on the falling edge of ``clk``, half a period before the next channel takes
it, so the chain keeps its hold margin when the clocks of neighbouring
channels are skewed. While ``cfg_shift`` is low, the register copies the
live fields on every clock. ``cfg_out`` then shows bit 0 from the next
falling edge, and a frame is read in the same clocks that write it. A
controller that only reads feeds ``cfg_out`` back into the chain.

Only complete frames load. The block counts the clocks on which
``cfg_shift`` is high, and the count is cleared while ``cfg_shift`` is low.
On the first clock after ``cfg_shift`` falls, the writable fields take the
register's contents if the count is a nonzero multiple of 56, so a chain of
n channels is written in exactly n x 56 clocks. After any other count, such
as a short frame or a frame interrupted by a low ``cfg_shift``, every field
keeps its value and the register recaptures the live fields. Each 56 clocks
move every channel's contents one place along the chain, so a count of 56
on a longer chain also loads, with each channel taking the settings that
its neighbour held.

.. list-table::
   :header-rows: 1
   :widths: 8 16 14 50

   * - Bits
     - Field
     - Reset
     - Meaning
   * - 7:0
     - samples
     - 151
     - Samples of ``hit`` for each bit of the search, odd. 0 acts as 1.
   * - 11:8
     - interval
     - 8 (4 us)
     - Clocks between samples. 0 and 1 take consecutive clocks.
   * - 15:12
     - settle
     - 4
     - Settling wait after each code change, in clocks. Values under 2 act
       as 2.
   * - 31:16
     - start
     - 16384 (8.2 ms)
     - Start wait in clocks. 0 acts as 1.
   * - 33:32
     - peaking
     - 2
     - Peaking-time code, drives ``tp[1:0]``.
   * - 39:34
     - forced code
     - 0
     - Code driven on ``code[5:0]`` while bit 40 is set.
   * - 40
     - force enable
     - 0
     - Holds the search at its start and drives the forced code.
   * - 41
     - gate enable
     - 1
     - Holder gating, drives ``gate_enable`` while the channel counts.
   * - 42
     - BLR enable
     - 0
     - Baseline restorer, drives ``blr_enable``.
   * - 44:43
     - delay
     - 1
     - Restore delay code of the pulse stretcher, drives ``delay[1:0]``
       (0 is the shortest).
   * - 48:45
     - reserved
     - 0
     - Stored and read back. One bit is set aside for the enable of active
       feedback discharge.
   * - 54:49
     - found code
     - 0
     - Code found by the search, read only.
   * - 55
     - done
     - 0
     - ``done``, read only.

A load that changes any of bits 33:0 restarts the search from its start
wait, with code 0 and ``half`` and ``done`` low. A load of the same values,
such as a read-back, leaves the search and its result alone, and so does a
load that changes only bits 48:41. With bit 40 set, ``code`` shows the
forced code and ``half`` stays low (for threshold scans), while the search
is held at its start with bits 54:49 and 55 low. The load that clears bit 40
restarts the search. The peaking codes 0 to 3 scale every time constant of
the shaper by 0.74, 0.86, 1.0 and 1.16, and the code whose peaking time lies
nearest 1.0 us is found per part at test.

Bits 48:41 drive the mode outputs of ``trim_search``, which go to the pulse
stretcher. Each output comes from a flop, because the stretcher is
asynchronous and would take a glitch for a gate.

.. list-table::
   :header-rows: 1
   :widths: 16 60

   * - Output
     - Rule
   * - ``counting``
     - ``done`` or bit 40
   * - ``gate_enable``
     - bit 41 and ``counting``
   * - ``blr_enable``
     - bit 42
   * - ``delay[1:0]``
     - bits 44:43

No search therefore holds the baseline holder, which must follow a new
peaking code or a changed leakage before a retrim. Threshold scans with a
forced code are gated hit by hit.

Electrical characteristics
--------------------------

Every figure below comes from the CI sign-off run ``signoff run
signoff/channel.toml`` at commit 9c1aa13, with the input pad and the CSA on
their extracted netlist (capacitance only) and the other cells on their
transistor schematics. signoff's own table labels these figures "on the
schematic" for that reason. The model figures come from the Python model
run by the same sign-off (the model bench and the rate model bench). The
strip is 1.5 pF with 1 nA of leakage unless stated. Every bench runs with
the gate enabled, the register's reset value, and the restore off unless
stated. Limits are the specification's; rows marked "stretch" gate nothing,
and rows marked "own" are the project's.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 10 12

   * - Parameter
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Source
   * - ENC, 1 nA (e rms)
     - at most 150
     - 133.9
     - 126.2
     - 137.2
     - 136.2
     - extracted
   * - ENC, 0.1 nA (e rms, stretch)
     - at most 80
     - 64.4
     - 
     - 
     - 
     - extracted
   * - peaking code chosen
     - 
     - 2
     - 0
     - 0
     - 3
     - extracted
   * - shaper peak, 2200 e (mV)
     - 200 to 500
     - 330.5
     - 283.3
     - 290.5
     - 377.2
     - extracted
   * - peaking time (us)
     - 0.8 to 1.3
     - 1.055
     - 0.986
     - 1.043
     - 0.976
     - extracted
   * - baseline 8 us after a hit (mV)
     - at most 5
     - 0.20
     - 0.38
     - 0.03
     - 0.50
     - extracted
   * - undershoot (% of peak)
     - at most 5
     - 0.000
     - 0.000
     - 0.010
     - 0.006
     - extracted
   * - power, idle (mW)
     - at most 1.7
     - 1.345
     - 
     - 
     - 
     - extracted
   * - trim range each side (mV)
     - at least 60
     - 61.50
     - 61.60
     - 61.54
     - 61.34
     - schematic (DAC)
   * - trim step (mV)
     - at most 2
     - 1.952
     - 1.956
     - 1.954
     - 1.947
     - schematic (DAC)
   * - untrimmed offset inside the range, least of 20 samples (mV)
     - at least 0
     - 54.7
     - 
     - 
     - 
     - extracted
   * - offset after trim, worst of 20 samples (mV)
     - at most 6 (3 stretch)
     - 1.29
     - 
     - 
     - 
     - extracted
   * - signed offset after trim, mean of 20 samples (mV, own)
     - within 0.488
     - 0.39
     - 
     - 
     - 
     - extracted
   * - hits missed or counted twice
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
   * - smallest phase margin of any loop, restore state included (deg)
     - at least 60
     - 69.9
     - 67.6
     - 69.6
     - 65.3
     - extracted
   * - start-up to the baseline within 2 mV (ms)
     - at most 10
     - 1.56
     - 2.53
     - 6.23
     - 3.37
     - extracted
   * - saturation margin of every tail, mirror, load (mV, own)
     - at least 50
     - 73.2
     - 54.3
     - 67.1
     - 56.6
     - extracted
   * - time over threshold, 10 keV, restore on, delay code 1 (us, own)
     - at most 1.3
     - 0.85
     - 0.88
     - 0.97
     - 0.81
     - extracted
   * - time over threshold, 10 keV, gate only (us)
     - 
     - 2.60
     - 2.30
     - 2.41
     - 2.47
     - extracted
   * - restore delay, code 1 (us)
     - 
     - 0.72
     - 0.78
     - 0.87
     - 0.68
     - extracted
   * - bump after a restore, 10 keV, far side of the baseline (mV)
     - 
     - 13.3
     - 6.2
     - 5.6
     - 23.6
     - extracted
   * - edges of a baseline pushed under the threshold, restore on (own)
     - at most 2
     - 2
     - 2
     - 2
     - 2
     - extracted
   * - rate bench, hits missed or extra, gate / restore (own)
     - 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - 0 / 0
     - extracted
   * - level between pulses at 100 kHz, gate only (mV, own)
     - at most 5
     - 3.18
     - 2.98
     - 2.19
     - 3.60
     - model
   * - level between pulses at 100 kHz, restore on (mV, own)
     - at most 5
     - 0.47
     - 1.39
     - 0.71
     - 1.65
     - model
   * - true rate at 10 % loss, gate only (kHz)
     - 
     - 39.1
     - 43.9
     - 42.1
     - 41.3
     - model
   * - true rate at 10 % loss, restore on (kHz)
     - 
     - 68.0
     - 64.5
     - 58.6
     - 72.5
     - model
   * - model ENC against transistors, 1 nA (%)
     - at most 15 (5 own)
     - 0.01
     - 
     - 0.08
     - 
     - model
   * - model ENC against transistors, 0.1 nA (%, own)
     - at most 5
     - 0.13
     - 
     - 0.24
     - 
     - model
   * - model ENC (e rms)
     - 
     - 133.9
     - 
     - 137.3
     - 
     - model
   * - trimmed offset in silicon, share beyond 6 mV (%)
     - 
     - 0.25
     - 
     - 0.15
     - 
     - model
   * - trimmed offset in silicon, rms (mV)
     - 
     - 1.90
     - 
     - 1.74
     - 
     - model
   * - feedback resistance seen from ``out`` (MOhm)
     - 
     - 34.1
     - 
     - 39.4
     - 
     - model
   * - CSA decay, model / transistors (us)
     - 
     - 1.71 / 2.00
     - 
     - 2.27 / 2.65
     - 
     - model, extracted

The trim rows run 20 fixed-seed mismatch samples at tt with the search in
the loop; every other row runs without mismatch. The peaking code is chosen
by each bench at its corner, as it is per part at test. The logic's rows
have no analog corner: the logic bench gives 0 failures and 0 unknown
outputs after reset, and the stock flow gives a worst setup slack of
99.38 ns, a worst hold slack of 0.218 ns over ss_100C_1v60 and ff_n40C_1v95
with a 5 % derate, and 0 routing violations.

The channel is specified for a strip leakage of 0.1 to 1 nA. Below 30 pA the
gate servo's phase margin falls under 60 degrees, and at 0 nA and ss_hot the
baseline takes 10.7 ms to settle within 2 mV. The DAC step exceeds 2 mV on
16 of 100 mismatch samples (1.861 to 2.074 mV). These items and their runs
are listed in ``signoff/pending`` and described in the long runs.

Model
-----

The Python model (``model/``) computes the ENC from the ENC equation with the
channel's own charge transfer at the corner, measured by an AC analysis,
and parameters from block simulations at the same corner: the input
device's g_m, white noise and flicker coefficient, the feedback stack's
resistance and noise spectrum, the pad's capacitance and clamp leakage, the
CSA's current source and bias chain, the pole-zero copies, the shaper's own
noise, and C_T. It agrees with the transistors within 0.3 % at 1 nA and
0.1 nA, at tt and ss_hot (``doc/model.rst``). The feedback stack's
resistance seen from ``out`` (34.1 MOhm at tt) predicts a CSA decay of
1.71 us against 2.00 us measured, 15 % short, because ``vgf`` follows
``out`` by about a third during the return and the model holds it. The
offset spreads of the shaper baseline (2.4 mV) and of the discriminator
(4.5 mV) come from 16 mismatch samples of each at tt, and give an untrimmed
spread of 5.1 mV against a trim range of 61 mV. The trimmed offset in
silicon is the start-up search at 151 samples 4 us apart, run on 2000
channels in noise drawn with the autocorrelation of the channel's output
noise spectrum. With 151 samples on consecutive clocks the share beyond
6 mV would be 5.3 % at tt.

The rate model (``model/rate.py``) runs an event model of the channel:
single-hit pulses at ``sh`` simulated at the corner are superposed, the
stretcher's rules cut them at each restore with its simulated timers, and a
linear holder with its simulated time constant integrates the ungated
difference from the baseline in noise of the shaper's spectrum. It gives the
level between pulses and the counted rate against the true rate. A 5 ms
transistor run at 100 kHz (long runs) settled at 2.3 mV at tt, against the
model's 3.2 mV.


Curves
------

.. figure:: datasheet/pulse_shapes.png

   Figure 1. Shaper output for 2200 electrons at the four corners, each at
   the peaking code chosen there (pulse bench).

.. figure:: datasheet/enc_leakage.png

   Figure 2. ENC against strip leakage at tt. The model curve is ENC^2 = a I
   + b through the model's figures at 1 nA and 0.1 nA; the points are the
   transistors' ENC there.

.. figure:: datasheet/enc_peaking.png

   Figure 3. ENC against peaking time over the four peaking codes, at tt
   and ss_hot (model bench).

.. figure:: datasheet/dac_transfer.png

   Figure 4. Shift of the discriminator input against the trim code at the
   four corners (DAC bench).

.. figure:: datasheet/scurves.png

   Figure 5. Hit probability against threshold for 4, 8 and 10 keV at tt,
   from the model's gain and ENC with Fano noise.

.. figure:: datasheet/spectrum.png

   Figure 6. Spectrum of lines at 4, 8 and 10 keV through the channel's gain
   and the model's ENC, Fano noise included (model, seed 1).

.. figure:: datasheet/trimmed_offset.png

   Figure 7. Offset after the start-up search: 20 mismatch samples of the
   transistor channel (3 samples a bit, no device noise) and the model's
   2000 channels in noise at the default 151 samples 4 us apart.

.. figure:: datasheet/rate_counted.png

   Figure 8. Counted against true rate at tt from the rate model, gate only
   and restore on, with the rate bench's 30-hit trains on the transistors
   at the four corners.

.. figure:: datasheet/rate_level.png

   Figure 9. Level between pulses against the rate of 2200 e hits, gate
   only and restore on, at the four corners (rate model).

.. figure:: layout/csa.png

   Figure 10. Layout of the CSA (74.4 by 555.4 um); the input pad
   (75.0 by 78.5 um) is in ``layout/input_pad.png``.

The curves are drawn by ``tools/datasheet_plots.py`` from the run folder of
the sign-off run (``make datasheet-plots``).
