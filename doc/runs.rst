Long runs
=========

The sign-off configuration holds every row of the channel at four corners
with short runs and a 20-sample mismatch run of the trim. The runs described
here take longer or reach conditions that those rows leave out: the range of
strip leakage, start-up and the search on mismatched parts, the pole-zero
cancellation with mismatch, the crossings of the specification's ranges, and
the trim over 100 samples. They gate nothing. Each is a make target that
writes its own folder under ``build/runs`` and ends with a short table from
``runs/summary.py``. Every figure below comes from the extracted input pad
and CSA (capacitance only) with the shaper, trim DAC and discriminator on
their transistor schematics, and names the commit it ran at. A row's status
is signoff's.

Configuration
-------------

``runs/runs.toml`` includes ``signoff/channel.toml``, so it has the channel's
corners, benches, rows and the two drawn cells, and adds the crossing
corners, four benches and their rows. It lives outside ``signoff/`` so that
CI does not run it. Every target calls ``signoff sim`` on it with
``--corner``, ``--seed 0`` and ``-j`` (make variable ``JOBS``, 2 by default)
into a folder under ``build/runs``, with ``--samples`` and ``--at`` where the
run needs them, and writes the commit it ran at into ``tree.txt`` there.
Samples use the seeds 1 to N, so the first 20 samples of a run are the ones
that the trim rows of the sign-off run use.

.. list-table:: Corners added for the crossings
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ``ff_hot_low``
     - ff
     - 1.71
     - 85
     - low
   * - ``ss_cold_low_rc``
     - ss
     - 1.71
     - -10
     - low
   * - ``ff_hot_high_rc``
     - ff
     - 1.89
     - 85
     - high

Slow and cold at the lowest supply is the channel's own ``ss_cold`` corner
(ss, 1.71 V, -10 C, resistors and capacitors high), so it is not repeated.

.. list-table:: Benches added
   :header-rows: 1

   * - Bench
     - File
     - Differs from the channel's benches in
   * - ``channel_leakage``
     - ``runs/channel_leakage.sp``
     - The channel bench on ``runs/fixture_leakage.spice``, which sizes the
       strip's shot-noise resistor 2kT/(q ileak) for at least 1 fA, so that
       0 nA gives 52 TOhm instead of a division by zero. It also prints the
       feedback stack's drop and the baseline before the first hit.
   * - ``stability_leakage``
     - ``runs/stability_leakage.py``
     - The stability bench at the leakage that the run sets (the channel's
       bench runs at 1 nA), on the same fixture. Where the operating-point
       check fails, the margins are still printed to the log and the run
       fails. Where the phase of a negative loop climbs by a full turn below
       its crossover (the CSA loop opened at the feedback stack below about
       0.1 nA, where the servo alone then has a pair of right-half-plane
       poles near 100 Hz), the margin is read modulo 360 and the log says so.
   * - ``leakage_step``
     - ``runs/leakage_step.sp``
     - The trim bench with the search at ``ileak`` (0 nA), a step of the
       strip leakage to ``ileak_step`` (1 nA, in 1 us) at 0.7 ms, and the
       trimmed offset measured on a threshold ramp before the step and
       8 ms after it.
   * - ``startup_search``
     - ``runs/startup_search.sp``
     - The start-up bench (supply ramp over 10 us with every node
       discharged, ``rst`` high for 1 ms) followed by the search in the
       loop after its default start wait of 16384 cycles, and the trimmed
       offset on a threshold ramp from 60 mV below to 60 mV above the
       baseline at 50 mV/ms.

``startup_search`` and ``leakage_step`` run the search through
``runs/logic_window.spice``, which releases ``rst_n`` at ``search_release``
and runs the 2 MHz clock only from 1 us before that for 200 cycles. Before
the search the logic only counts its start wait with ``code`` at 0 and
``half`` low, and the DAC draws the same current at every code, so the
analog side sees the same sequence as with a clock from the start. In
``startup_search`` ``rst_n`` is taken to rise when ``rst`` falls, and the
search starts 8.192 ms later (``half`` rises at 9.19 ms).

CPU time below is user and system time of the whole ``signoff sim`` with
every ngspice run in it, on the 8-core machine while other runs shared it.

The runs up to the trim over 100 samples were made on the same circuit: from
commit bce6053 on, the cells, the layouts and the channel netlist changed
only in their comments, and the benches in the search clock of
``benches/logic.spice``, which the trim and channel benches use (same
trimmed offsets to 0.002 mV on two samples). That circuit had no pulse
stretcher and no restore switches. The runs of the section Count rate and
modes were made after both were added.

Leakage range
-------------

``make runs-leakage``, in three parts: the start-up and channel benches at
tt and ss_cold at commit ab452a0, at ss_hot and ff_hot and the leakage step
at commit 3a0e13f, and the stability run at every corner at commit acf426e
(2026-12-22). Together they took 131.3 min of CPU.

::

    signoff sim runs/runs.toml startup channel_leakage --corner CORNER --at ileak=LEAKAGE --seed 0 -j 2
    signoff sim runs/runs.toml stability_leakage --corner CORNER --at ileak=0,1e-12,1e-11,3e-11,1e-10,1e-9 --seed 0 -j 3
    signoff sim runs/runs.toml leakage_step --corner tt,ss_cold,ss_hot,ff_hot --at ileak=0 --seed 0 -j 2

.. list-table:: Start-up and hits against the strip leakage
   :header-rows: 1

   * - Corner
     - start-up (ms) at 0 / 0.1 / 1 nA
     - feedback drop (mV) at 0 / 0.1 / 1 nA
     - hits 4/8/10 keV and quiet
   * - tt
     - 7.47 / 2.31 / 1.04
     - -175.9 / 154.8 / 156.2
     - 1/1/1/0 at every leakage
   * - ss_cold
     - 6.47 / 2.58 / 2.53
     - 156.5 / 163.9 / 165.3
     - 1/1/1/0 at every leakage
   * - ss_hot
     - **12 (fails)** / 4.21 / 6.22
     - 154.9 / 175.2 / 176.7
     - 1/1/1/0 at every leakage
   * - ff_hot
     - 7.15 / 3.79 / 3.38
     - 143.8 / 144.9 / 146.0
     - 1/1/1/0 at every leakage

The channel starts and counts every hit once at every corner and leakage.
The start-up row (at most 10 ms, specified at 1 nA) fails at 0 nA and
ss_hot: the baseline is within 2 mV of its final value from 10.7 ms on, but
it still moves by 1.37 mV between 10 and 12 ms, which the bench counts as not
settled. With no strip leakage only the clamps' few pA (and the simulator's
gmin currents) flow through the feedback stack, so the gate servo and the
pole-zero copies settle on time constants that grow as that current falls.
At tt and 0 nA the drop across the feedback stack is reversed (-176 mV): the
clamps' net leakage into the input, 0.03 to 0.1 pA by the design failure note
on the pad clamps, is smaller than the currents that the simulator's gmin
draws from the input, so the stack returns current from the output to the
input. The servo then rests at its clamp, the CSA still works, and the
channel still counts. At ss_cold the clamps' net leakage flows out of the
input by about 1 fA (the NMOS clamp's is the larger), which the run cannot
resolve under gmin; the drop there is forward.

.. list-table:: Phase margin against the strip leakage (deg): smallest of every loop / gate servo
   :header-rows: 1

   * - Leakage
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - 0
     - no figure (servo at its clamp)
     - 67.6 / 71.4
     - 70.7 / 70.7
     - 66.9 / 66.9
   * - 1 pA
     - 70.2 / 83.2
     - **9.2** / 9.2
     - **58.4** / 58.4
     - 67.2 / 67.2
   * - 10 pA
     - **34.6** / 34.6
     - **39.8** / 39.8
     - **54.8** / 54.8
     - 68.3 / 70.2
   * - 30 pA
     - 60.8 / 60.8
     - 63.9 / 63.9
     - 70.7 / 71.0
     - 68.3 / 75.1
   * - 0.1 nA
     - 70.2 / 79.5
     - 67.6 / 80.8
     - 70.7 / 83.4
     - 68.3 / 81.6
   * - 1 nA
     - 70.2 / 89.2
     - 67.6 / 89.4
     - 70.7 / 89.7
     - 68.3 / 88.9

Every loop holds 60 degrees from 30 pA up at every corner, and at ff_hot at
every leakage. Below 30 pA the gate servo falls under 60 degrees at tt,
ss_cold and ss_hot (design review R16): its plant has a pole proportional to
the current through the feedback stack, which moves below the crossover as
that current falls, until the servo's own gain falls too and the margin
recovers (1 pA at tt). The worst is 9.2 degrees at 1 pA and ss_cold,
crossover 363 Hz. The README therefore specifies the channel for 0.1 to
1 nA. At 0.1 nA and below (at ff_hot from 0 nA, at ss_cold at 1 to 30 pA,
at ss_hot at 30 pA and 0.1 nA, at tt at 10 pA to 0.1 nA) the CSA loop,
opened at the feedback stack, has its phase turned by a full turn below its
crossover (see the bench table); its margin, read modulo 360 there, lies
with the others between 112.8 and 118.2 degrees at every leakage and
corner.

.. list-table:: Search at 0 nA, then a step of the strip leakage to 1 nA
   :header-rows: 1

   * - Corner
     - code
     - trimmed offset before the step (mV)
     - after (mV)
     - baseline shift (mV)
     - recovery (ms)
   * - tt
     - 31
     - -1.33
     - -1.32
     - 0.05
     - 4.85
   * - ss_cold
     - 30
     - -1.02
     - -0.89
     - 0.26
     - 5.75
   * - ss_hot
     - 30
     - 0.25
     - 0.96
     - 1.14
     - 6.52
   * - ff_hot
     - 32
     - -0.40
     - -0.44
     - -0.02
     - 3.75

The trimmed offset after the step stays within 1.32 mV at every corner
(limit 6 mV) and moves by at most 1.14 mV (ss_hot), which closes finding S2
of the design review. The step in 1 us drives the shaper output to the low
rail (a swing of 994 to 997 mV) before the holder brings it back within 3.75
to 6.52 ms; a real sensor's bias rises much more slowly than 1 us.

Start-up and search with mismatch
---------------------------------

``make runs-startup-mismatch JOBS=3`` ran at commit acf426e (2026-12-22):
the ``startup_search`` bench on 20 mismatch samples at tt and at ss_hot,
1 nA of strip leakage. It took 248.2 min of CPU (132.8 at tt, 115.4 at
ss_hot).

::

    signoff sim runs/runs.toml startup_search --corner CORNER --samples 20 --at ileak=1e-9 --seed 0 -j 3

.. list-table:: Start-up followed by the search, 20 samples, 1 nA
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - shaper baseline when ``rst`` falls, from its final value (mV)
     - -868.9 to 690.1
     - -897.6 to 635.3
   * - baseline error when the search starts (mV)
     - -0.02 to 0.04
     - -0.03 to 0.81
   * - code found
     - 25 to 33
     - 25 to 33
   * - trimmed offset, signed (mV)
     - -1.31 to 0.53
     - -1.54 to 0.62
   * - baseline drift during the offset ramp (mV)
     - at most 0.005
     - at most 0.187

Reset leaves a mismatched part with its baseline far off, up to 898 mV
(ss_hot, sample 3), because the fast holder regulates stage 1 while ``rst``
is high and stage 2's offset is then amplified by about 10 (design review,
R14). By the start of the search, 8.19 ms after ``rst`` falls, the baseline
has settled within 0.04 mV at tt and 0.81 mV at ss_hot on every sample, and
every trimmed offset lies within 1.54 mV (limit 6 mV, stretch 3 mV). The
ss_hot figures carry the slow tail that also makes ss_hot the slowest
corner of the start-up row (6.22 ms at 1 nA): 0.81 mV at the search is 0.41
of a step. The default start wait therefore holds R14 and the second
review's case on the reset (C3) closed on these 40 parts. How much of the
wait is used was not measured. At 0 nA the same bench ran on 14 samples at
tt only, at commit ce7666d, before the feedback capacitor was trimmed for
the drawn wiring: the baseline was within 0.054 mV at the search start and
every trimmed offset within 1.04 mV. That run was stopped after 14 of its 20
samples and was not repeated on the present circuit.

Pole-zero cancellation with mismatch
------------------------------------

``make runs-pz-mismatch`` ran at commit bce6053 (2026-12-22): the pulse
bench at tt and 0.2 nA, on the nominal part and on 20 mismatch samples, at
the peaking code the bench chose (2, 1.04 us). It took 36.6 min of CPU.

::

    signoff sim runs/runs.toml pulse --corner tt --samples 20 --at ileak=2e-10 --seed 0 -j 2

.. list-table:: Pulse at 0.2 nA, tt
   :header-rows: 1

   * - Part
     - peak (mV)
     - baseline error 8 us after the hit (mV)
     - undershoot (%)
   * - nominal
     - 331.6
     - 0.63
     - 0.000
   * - 20 samples
     - 329.9 to 333.6
     - 0.09 to 4.06 (median 1.24)
     - 0 to 0.632

Every sample meets the recovery row (at most 5 mV) and the undershoot row
(at most 5%). The largest error, 4.06 mV on sample 11, leaves 0.94 mV; the
spread over the samples is 1.26 mV (standard deviation), so a part beyond
5 mV at 0.2 nA is expected now and then, at well under one in twenty. This
closes design review R15, which the single feedback device had left at about
11% of parts.

Crossings
---------

``make runs-crossings`` ran at commit 3a2a209 (2026-12-22): each block's
shortest bench once at the four crossings, judged by the channel's rows. The
pulse and noise benches choose their peaking code first, as in the sign-off
run. It took 42.0 min of CPU.

::

    signoff sim runs/runs.toml pulse dac stability startup noise --corner CORNER --seed 0 -j 2

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row (limit)
     - ss_cold
     - ff_hot_low
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - peaking code chosen (pulse bench)
     - 0
     - 3
     - 3
     - 0
   * - ENC, 1 nA (at most 150 e)
     - 126.1
     - 136.0
     - 119.7
     - 144.8
   * - ENC, 0.1 nA, stretch (at most 80 e)
     - 60.7
     - 73.6
     - 59.7
     - 75.9
   * - shaper peak (200 to 500 mV)
     - 283.5
     - 374.7
     - 372.7
     - 292.9
   * - peaking time (0.8 to 1.3 us)
     - 0.980
     - 0.979
     - 0.870
     - 1.109
   * - recovery at 8 us (at most 5 mV)
     - 0.37
     - 0.73
     - 0.50
     - 0.33
   * - undershoot (at most 5%)
     - 0.000
     - 0.002
     - 0.000
     - 0.197
   * - idle power (at most 1.7 mW)
     - 1.260
     - 1.241
     - 1.247
     - 1.403
   * - trim range (at least 60 mV)
     - 61.60
     - 61.41
     - 61.61
     - 61.42
   * - trim step (at most 2 mV)
     - 1.956
     - 1.949
     - 1.956
     - 1.950
   * - smallest phase margin (at least 60 deg)
     - 67.6
     - 70.5
     - 72.3
     - 69.3
   * - start-up (at most 10 ms)
     - 2.53
     - 3.23
     - 1.04
     - 3.71

Every row is met at every crossing. Power is the specification's row at the
typical corner only and is shown for reference. The two passive crossings
sit at the ends of the peaking-code range: with resistors and capacitors
low under slow transistors code 3 (times 1.16) still gives only 0.870 us,
and with them high under fast, hot transistors code 0 (times 0.74) gives
1.109 us, where ENC at 1 nA is 144.8 e, the largest figure of these runs.

Trim over 100 samples
---------------------

``make runs-trim100 JOBS=3`` ran at commit 3a0e13f (2026-12-22): the trim
bench at tt on 100 mismatch samples (seeds 1 to 100) with the search in the
loop. It took 185.1 min of CPU.

::

    signoff sim runs/runs.toml trim --corner tt --samples 100 --seed 0 -j 3

.. list-table:: Trim at tt, 100 samples
   :header-rows: 1

   * - Figure
     - min
     - p5
     - p25
     - p50
     - p75
     - p95
     - max
   * - untrimmed offset inside the range (mV)
     - 48.69
     - 49.44
     - 53.76
     - 56.94
     - 59.32
     - 61.86
     - 63.17
   * - trimmed offset, magnitude (mV)
     - 0.01
     - 0.09
     - 0.24
     - 0.45
     - 0.79
     - 1.29
     - 1.39

Every sample meets the range row (at least 0 mV inside, least 48.69 mV on
sample 60), the trimmed-offset row (at most 6 mV) and its stretch (at most
3 mV); the largest trimmed offset is 1.39 mV (sample 55). The signed offset
has a mean of 0.339 mV and a standard deviation of 0.583 mV over the 100
samples, inside a quarter step (0.488 mV) of zero; over the first 20, which
are the sign-off run's, the mean is 0.19 mV. The bench is noiseless and runs
the search with 3 samples a bit, so these figures hold for the transistors
and the logic, not for a search on a noisy shaper output.

The DAC step at the found code, from the units' resistor drops, spreads from
1.861 to 2.074 mV with mismatch (mean 1.952 mV, standard deviation
0.049 mV, 2.5%), and 16 of the 100 samples exceed 2 mV. The specification's
step row is judged at the corners without mismatch (at most 1.956 mV), so no
row fails, but the nominal step leaves only 2.4% to its limit. The range row
(at least 60 mV each side, 31.5 steps) holds the step at 1.905 mV or more, so
the step must stay within 1.905 to 2.0 mV, and a spread of about 0.8%
(standard deviation) would be needed for three standard deviations each
side. The step is a resistor
ratio times ``vbl``, so its spread comes from the converter's offset on its
0.25 V, the mirrors that copy I_u into the units, and R_ref against R_T. The
case is listed in ``signoff/pending``.

Count rate and modes
--------------------

Three runs cover what the rate rows cannot reach in CI: the steady state of
the baseline holder under 100 kHz of hits, a baseline pushed under the
threshold by a late leakage step in restore mode (design review, T3), and a
search restarted under beam (T5, V2). They use the benches below, with the
mode lines of ``benches/modes.spice`` (gate on, restore off, delay code 1)
or, where the search runs through ``runs/logic_window.spice``, the forced
mode lines that it takes when the deck sets ``forced_modes`` (gate and
restore on, delay code 1).

.. list-table:: Benches added for count rate and modes
   :header-rows: 1

   * - Bench
     - File
     - What it does
   * - ``rate_long``
     - ``runs/rate_long.sp``
     - 511 hits of 2200 electrons, Poisson at a mean of 100 kHz from
       20 us to 5.02 ms (``runs/rate_long_train.py``, seed 1), with the
       gate on, threshold 90 mV below the baseline, trim code 32, peaking
       code 2. ``runs/rate_long.py`` reads the level between pulses: the
       shaper output 50 ns before each hit that follows a gap of at least
       6 us, against the level before the train.
   * - ``leakage_step_blr``
     - ``runs/leakage_step_blr.sp``
     - The search at 0 nA, the threshold 90 mV below the baseline after it,
       gate and restore on, a step of the strip leakage to 1 nA in 1 us at
       0.7 ms, then hits of 4, 8 and 10 keV at 8.8 ms. It counts the rising
       edges of ``hit`` after the step, the time until the baseline stays
       within 2 mV of its final level, and the gate's share of the first
       and the last millisecond before the hits.
   * - ``search_under_beam``
     - ``runs/search_under_beam.sp``
     - The channel bench's logic and register frame: a first search at the
       reset values before any hit, then the train of ``rate_long`` from
       30.7 us, the threshold back at the baseline from 99.5 us and a frame
       shifted in from 100.25 us that restarts the search at 130 us with
       the gate enabled. It prints both found codes and the gate's share
       during the restarted search.

Steady state under 100 kHz
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make runs-rate-long``, first run at commit 903a8c0 (2026-12-22), 66.6 min
of CPU::

    signoff sim runs/runs.toml rate_long --corner tt

.. list-table:: Level between pulses against time, gate on, tt (mean over each 0.5 ms)
   :header-rows: 1

   * - Time (ms)
     - 0.5
     - 1.0
     - 1.5
     - 2.0
     - 2.5
     - 3.0
     - 3.5
     - 4.0
     - 4.5
     - 5.0
   * - level (mV)
     - -0.07
     - 0.28
     - 0.92
     - 1.29
     - 1.57
     - 1.72
     - 2.04
     - 2.35
     - 2.41
     - 2.21

The level between pulses is read on 273 of the 511 hits (those after a gap
of at least 6 us). It rises with the holder's time constant of about 1.5 ms
and settles near 2.3 mV (mean of the last millisecond, 2.29 mV), away from
the threshold, against the 61 mV that the ungated holder would give. The
gate was high 28.5 % of the time. The rate model bench gives 3.18 mV at tt for
the same rate in steady state (``rate_model.level_gate_mv``, with the
shaper's noise, from the merge of the rate model at commit 0894cf9), 0.9 mV
more than this noiseless transient. The transient is on its own noise-free
pulses only and ends about three holder time constants after the train's
start, and the model draws its own Poisson train, so the two agree in size
but not closely; the cause of the difference was not traced.

Leakage step in restore mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make runs-leakage-blr``, first run at commit 903a8c0 with the decks committed in
efac718 (2026-12-22), 20.0 min of CPU::

    signoff sim runs/runs.toml leakage_step_blr --corner tt,ss_cold,ss_hot,ff_hot --at ileak=0 -j 2

.. list-table:: Search at 0 nA, then a step to 1 nA with gate and restore on
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - rising edges of ``hit`` after the step
     - 2
     - 2
     - 2
     - 2
   * - baseline back within 2 mV (ms after the step)
     - 4.85
     - 5.76
     - 6.52
     - 3.74
   * - baseline shift across the step (mV)
     - 0.05
     - 0.27
     - 1.15
     - -0.02
   * - gate's share of the first ms after the step (%)
     - 0.73
     - 0.75
     - 1.25
     - 0.77
   * - gate's share of the last ms before the hits (%)
     - 0
     - 0
     - 0
     - 0
   * - test hits counted (of 3)
     - 3
     - 3
     - 3
     - 3

The step drives the shaper output far under the threshold. The first
crossing starts one gate and one restore, the output falls back under the
threshold after the release, and the second edge starts nothing, because
``hit`` has not been low for the quiet time. The gate ends after its 8 us
maximum, the holder sees the whole error and brings the baseline back in
3.7 to 6.5 ms, and the restore mode then counts every test hit. The
restores do not cycle at any corner (T3).

Search under beam
~~~~~~~~~~~~~~~~~

``make runs-search-beam``, first run at the same tree as the leakage step,
4.5 min of CPU::

    signoff sim runs/runs.toml search_under_beam --corner tt

The first search, with no hit, found code 30. The search restarted while
100 kHz of nominal hits arrived found code 19, 11 steps (21.5 mV) lower,
because every hit holds ``hit`` high for 2.4 us and the bench's search takes
only 3 samples a bit. The gate stayed low through the restarted search
(share 0.00004 %), as it must (V2). The run fails the trimmed offset by a
wide margin, which is why the datasheet requires the beam off during every
search.

Open items
----------

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Proposed fix
   * - gate servo under 60 degrees below 30 pA (tt, ss_cold, ss_hot); the
       channel is specified from 0.1 nA
     - ``runs-leakage``
     - a lower servo crossover, or a servo gain that scales with the
       feedback current (design review, R16)
   * - start-up at 0 nA and ss_hot still moving 1.37 mV between 10 and 12 ms
     - ``runs-leakage``
     - to be traced: the slow settling of the servo and the pole-zero copies
       at a few pA
   * - clamps' net leakage about 1 fA out of the input at ss_cold
     - failure note on the pad clamps (single-device runs)
     - a PMOS clamp whose leakage exceeds the NMOS clamp's also when cold
   * - DAC step with mismatch 1.861 to 2.074 mV, 16 of 100 above 2 mV
     - ``runs-trim100``
     - converter offset, unit mirrors and R_ref against R_T sized for under
       0.8% step spread

Each stands in ``signoff/pending``.
