Long runs
=========

The sign-off configuration holds every row of the channel at four corners
with short runs and a 20-sample mismatch run of the trim. The runs described
here take longer or reach conditions that those rows leave out: the stated
range of strip leakage, start-up and the search on mismatched parts, the
pole-zero cancellation with mismatch, the crossings of the specification's
ranges, and the trim over 100 samples. They gate nothing. Each is a make
target that writes its own folder under ``build/runs`` and ends with a short
table. Every figure below comes from the transistor schematics with their
estimated wire loads, because no block is drawn yet.

Configuration
-------------

``runs/runs.toml`` includes ``signoff/channel.toml``, so it has the channel's
corners, benches and rows, and adds the crossing corners, four benches and
their rows. It lives outside ``signoff/`` so that CI does not run it. Every
target calls ``signoff sim`` on it with ``--corner``, ``--seed 0`` and
``-j 2`` (two ngspice runs at a time) into a folder under ``build/runs``,
and with ``--samples`` and ``--at`` where the run needs them. Samples use
the seeds 1 to N, so the first 20 samples of a run are the ones that the
trim rows of the sign-off run use.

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
       feedback device's drop, the baseline and ``vgf`` before the first hit.
   * - ``stability_leakage``
     - ``runs/stability_leakage.py``
     - The stability bench at the leakage that the run sets (the channel's
       bench always runs at 1 nA), on the same fixture. Where the operating
       point check fails, the margins are still printed to the log and the
       run fails.
   * - ``leakage_step``
     - ``runs/leakage_step.sp``
     - The trim bench with the search at ``ileak`` (0 nA), a step of the
       strip leakage to ``ileak_step`` (1 nA, in 1 us) at 0.7 ms, and the
       trimmed offset measured on a threshold ramp before the step and
       8 ms after it.
   * - ``startup_search``
     - ``runs/startup_search.sp``
     - The start-up bench (supply ramp over 10 us with every node
       discharged, ``rst`` high for 1 ms, 1 nA) followed by the search in
       the loop after its default start wait of 16384 cycles, and the
       trimmed offset on a threshold ramp from 60 mV below to 60 mV above
       the baseline at 50 mV/ms.

``startup_search`` and ``leakage_step`` run the search through
``runs/logic_window.spice``, which releases ``rst_n`` at ``search_release``
and runs the 2 MHz clock only from 1 us before that for 200 cycles. Before
the search the logic only counts its start wait with ``code`` at 0 and
``half`` low, and the DAC draws the same current at every code, so the
analog side sees the same sequence as with a clock from the start. In
``startup_search`` ``rst_n`` is taken to rise when ``rst`` falls, and the
search starts 8.192 ms later (``half`` rises at 9.19 ms). Clocking the
whole wait would cost hours a sample, because every clock edge is a
breakpoint of the transient.

The summaries are printed by ``runs/summary.py``, which reads the logs and
signoff's own table of rows. A row's status in the tables below is signoff's.
The summary exits non-zero if any run gave no figures.

.. list-table:: Targets
   :header-rows: 1

   * - Target
     - Benches
     - Corners, conditions
     - CPU time
   * - ``make runs-leakage``
     - ``startup``, ``channel_leakage`` at 0, 0.1 and 1 nA;
       ``stability_leakage`` at 0, 1, 10, 30, 100 and 1000 pA;
       ``leakage_step``
     - tt, ss_cold, ss_hot, ff_hot
     - 128 min
   * - ``make runs-startup-mismatch``
     - ``startup_search``, 20 samples
     - tt, ss_hot
     - 121 min
   * - ``make runs-pz-mismatch``
     - ``pulse`` at 0.2 nA, 20 samples and the nominal part
     - tt
     - 21 min
   * - ``make runs-crossings``
     - ``pulse``, ``dac``, ``stability``, ``startup``, ``noise``
     - ss_cold, ff_hot_low, ss_cold_low_rc, ff_hot_high_rc
     - 29 min
   * - ``make runs-trim100``
     - ``trim``, 100 samples (40 run so far)
     - tt
     - 81 min for 40

CPU time is user and system time of the whole ``signoff sim`` with every
ngspice run in it. Wall time is about half of it at ``-j 2``. The sample
counts are make variables (``MISMATCH_SAMPLES``, ``TRIM_SAMPLES``), as are
the corners and leakages.

Leakage range
-------------

``make runs-leakage`` ran at commit e0db753 (2026-12-21). At each corner
and at 0, 0.1 and 1 nA of strip leakage the start-up bench and the channel
bench ran, then the stability bench at six leakages from 0 to 1 nA, then
the leakage step at every corner. The feedback drop and the baseline are the
channel bench's levels before the first hit.

::

    signoff sim runs/runs.toml startup channel_leakage --corner CORNER --at ileak=LEAKAGE --seed 0 -j 2
    signoff sim runs/runs.toml stability_leakage --corner CORNER --at ileak=0,1e-12,1e-11,3e-11,1e-10,1e-9 --seed 0 -j 2
    signoff sim runs/runs.toml leakage_step --corner tt,ss_cold,ss_hot,ff_hot --at ileak=0 --seed 0 -j 2

.. list-table:: Start-up and counting over the leakage range
   :header-rows: 1

   * - Corner
     - Leakage (nA)
     - Start-up (ms)
     - Hits 4, 8, 10 keV, quiet
     - Feedback drop (mV)
     - Baseline from vbl (mV)
   * - tt
     - 0, 0.1, 1
     - 4.75, 3.78, 1.67
     - 1/1/1/0 at each
     - **-131.8**, 154.7, 155.7
     - -1.4
   * - ss_cold
     - 0, 0.1, 1
     - 3.45, 3.49, 2.89
     - 1/1/1/0 at each
     - **-141.2**, 164.0, 165.0
     - -3.1
   * - ss_hot
     - 0, 0.1, 1
     - 3.64, 1.87, 2.78
     - 1/1/1/0 at each
     - 157.1, 174.9, 176.4
     - -1.8
   * - ff_hot
     - 0, 0.1, 1
     - 4.69, 3.21, 1.74
     - 1/1/1/0 at each
     - 143.0, 144.1, 145.2
     - 1.5

The channel starts within the start-up row (at most 10 ms) and counts every
hit once at every corner and leakage.

.. list-table:: Phase margins over the leakage range (deg)
   :header-rows: 1

   * - Leakage
     - tt, smallest (servo)
     - ss_cold, smallest (servo)
     - ss_hot, smallest (servo)
     - ff_hot, smallest (servo)
   * - 0
     - no value (servo open)
     - no value (servo open)
     - 70.7 (73.1)
     - 67.9 (67.9)
   * - 1 pA
     - 70.2 (72.7)
     - **16.3** (16.3)
     - 63.5 (63.5)
     - 68.3 (68.3)
   * - 10 pA
     - **39.6** (39.6)
     - **42.2** (42.2)
     - **57.5** (57.5)
     - 68.3 (71.0)
   * - 30 pA
     - 61.4 (61.4)
     - 64.0 (64.0)
     - 70.7 (71.4)
     - 68.3 (75.4)
   * - 0.1 nA
     - 70.2 (79.8)
     - 67.6 (80.9)
     - 70.7 (83.5)
     - 68.3 (82.1)
   * - 1 nA
     - 70.2 (89.4)
     - 67.6 (89.7)
     - 70.7 (89.9)
     - 68.3 (89.3)

Every other loop holds 60 degrees at every leakage. The lowest swept leakage
from which every higher one holds 60 degrees is 30 pA at tt, ss_cold and
ss_hot, and 0 nA at ff_hot.

.. list-table:: Search at 0 nA, then a step to 1 nA
   :header-rows: 1

   * - Corner
     - Code
     - Offset before the step (mV)
     - Offset after the step (mV)
     - Output at the rail, recovered within 2 mV after (ms)
   * - tt
     - 31
     - -1.33
     - -1.32
     - 4.85
   * - ss_cold
     - 30
     - -1.02
     - -0.89
     - 5.76
   * - ss_hot
     - 30
     - 0.27
     - 0.70
     - 6.40
   * - ff_hot
     - 32
     - -0.41
     - -0.44
     - 3.76

The trimmed offset after the step stays within 6 mV at every corner, and
moves by at most 0.8 mV (ss_hot, where the baseline still drifted by 0.95 mV
per ms when the ramp began, so that figure carries part of the tail). The
step in 1 us drives the shaper output to the low rail (it swings by 994 to
997 mV) and the channel is blind until the baseline holder has taken up the
100 nA that the pole-zero copies now pass. A sensor bias ramps far slower
than 1 us, so this is a bound, and no row covers it.

The run took 128 min of CPU. It fails in two places.

**The CSA leaves its operating point at 0 nA at tt and ss_cold.** With no
strip leakage the output sits 132 mV (tt) and 141 mV (ss_cold) above the input
(pad 0.798 V, ``out`` 0.929 V, ``vgf`` 1.039 V at tt; pad 0.615 V, ``out``
0.756 V, ``vgf`` 0.877 V at ss_cold), against a drop of 143 to 176 mV the
other way everywhere else. The input node's own leakage (the pad clamps and
the devices on the input) therefore flows out of the input at 27 C and -10 C,
and the feedback device returns it from the output. The gate servo has lost
control, with a loop gain below unity even at 1 Hz, so the stability bench's
operating-point check fails and no servo margin exists (the other loops hold
67.6 degrees or more there). The channel still starts and counts, so the
function rows hold. The clamps were sized for a net inward leakage at 85 C
only (design review, R13). The fix at the cause is a clamp pair whose net
leakage flows into the input at every temperature of the range, for example a
PMOS clamp whose leakage exceeds the NMOS clamp's at -10 C and 27 C as well,
checked again by this run at 0 nA.

**The gate servo's margin falls below 60 degrees between about 1 and 30 pA.**
The worst figures are 16.3 degrees at 1 pA at ss_cold (crossover 353 Hz), 39.6
degrees at 10 pA at tt (1.14 kHz) and 57.5 degrees at 10 pA at ss_hot (685
Hz). This is design review R16: the servo's plant has a pole at I_leak/(C_f
U_T), which moves below the crossover as the current through the feedback
device falls. At the lowest currents the servo's gain falls as well (at 1 Hz,
from 33.2 dB at 30 pA to 19.7 dB at 0 nA at ss_hot, and from 35.7 dB at 10 pA
to 24.9 dB at 1 pA at tt), the crossover moves down with the pole, and the
margin recovers, so the worst case lies between 1 and 10 pA. Where exactly
depends on the clamps' net leakage at the corner. At ff_hot the clamps' own
leakage into the input keeps the servo's gain and its margin at 0 nA (67.9
degrees). The fix at the cause is the one proposed in R16, a lower servo
crossover by degeneration of the servo pair. The margin must then hold down to
the lowest net current through the feedback device that the clamp fix leaves.
Today 60 degrees are reached at 30 pA with the crossover at 0.8 to 1.6 kHz, so
1 pA needs a crossover about thirty times lower, and a servo gain that scales
with the feedback current may serve better than a fixed one.

Start-up and search with mismatch
---------------------------------

``make runs-startup-mismatch`` ran at commit e0db753 (2026-12-21): 20
mismatch samples at tt and at ss_hot, 1 nA of strip leakage. Each sample
ramps the supply from a discharged channel, holds ``rst`` for 1 ms, and runs
the search after its default start wait of 16384 cycles, so ``half`` rises
at 9.19 ms. The baseline error is the shaper output less its settled value
at 12 ms (which moved by at most 0.023 mV in the last millisecond), taken
when ``rst`` falls and when the search starts. The trimmed offset is the
threshold at which the trimmed channel trips, less ``vbl``, measured 0.2 to
2.6 ms after the search.

::

    signoff sim runs/runs.toml startup_search --corner CORNER --samples 20 --seed 0 -j 2

The target now passes ``--at ileak=1e-9`` as well, which is the deck's own
default.

.. list-table:: Start-up and search with mismatch, 1 nA
   :header-rows: 1

   * - Sample
     - tt, baseline at release (mV)
     - tt, baseline at search start (mV)
     - tt, code
     - tt, trimmed offset (mV)
     - ss_hot, baseline at release (mV)
     - ss_hot, baseline at search start (mV)
     - ss_hot, code
     - ss_hot, trimmed offset (mV)
   * - 1
     - 24.7
     - 0.010
     - 27
     - -0.81
     - 27.3
     - 0.094
     - 27
     - -1.22
   * - 2
     - -449.2
     - 0.009
     - 32
     - -0.94
     - -463.7
     - 0.068
     - 32
     - -1.22
   * - 3
     - 323.8
     - -0.006
     - 31
     - 0.03
     - 336.5
     - -0.067
     - 31
     - -0.65
   * - 4
     - 165.2
     - -0.011
     - 31
     - -1.10
     - 165.7
     - -0.132
     - 30
     - -0.05
   * - 5
     - 482.3
     - -0.005
     - 36
     - -0.84
     - 497.1
     - -0.086
     - 36
     - -0.96
   * - 6
     - 66.2
     - -0.004
     - 28
     - 0.20
     - 60.5
     - 0.057
     - 28
     - 0.08
   * - 7
     - 209.4
     - -0.004
     - 29
     - -0.81
     - 202.5
     - -0.072
     - 28
     - 0.54
   * - 8
     - -339.8
     - 0.011
     - 29
     - -0.97
     - -351.5
     - 0.065
     - 28
     - 0.56
   * - 9
     - 3.6
     - 0.005
     - 30
     - -1.09
     - 7.3
     - 0.042
     - 30
     - -1.01
   * - 10
     - -36.2
     - -0.008
     - 33
     - -0.17
     - -41.2
     - -0.069
     - 33
     - -0.19
   * - 11
     - 104.6
     - -0.012
     - 31
     - 0.35
     - 102.5
     - -0.067
     - 31
     - 0.43
   * - 12
     - 505.2
     - -0.006
     - 30
     - -0.99
     - 512.3
     - -0.086
     - 29
     - 0.67
   * - 13
     - -694.5
     - 0.020
     - 31
     - -0.10
     - -722.4
     - 0.147
     - 31
     - -0.59
   * - 14
     - 63.4
     - -0.001
     - 31
     - -1.03
     - 52.3
     - 0.061
     - 30
     - 0.60
   * - 15
     - -511.4
     - 0.008
     - 32
     - -0.02
     - -531.6
     - 0.074
     - 32
     - -0.29
   * - 16
     - -111.2
     - -0.004
     - 38
     - 0.34
     - -110.1
     - -0.042
     - 38
     - 0.19
   * - 17
     - -87.2
     - -0.010
     - 34
     - -0.50
     - -95.3
     - -0.081
     - 34
     - -0.77
   * - 18
     - 22.9
     - 0.005
     - 30
     - -1.27
     - 19.3
     - 0.043
     - 30
     - -1.34
   * - 19
     - -130.3
     - -0.004
     - 29
     - -0.10
     - -134.5
     - -0.037
     - 29
     - -0.17
   * - 20
     - 256.4
     - -0.010
     - 29
     - -0.49
     - 265.4
     - -0.103
     - 29
     - -1.01

Reset leaves a mismatched part with its baseline far off, up to 694 mV at tt
and 722 mV at ss_hot (sample 13), because the fast holder regulates stage 1
while ``rst`` is high and stage 2's offset is then amplified by about 10
(design review, R14). The spread at release is about 300 mV rms at tt, far
above the 21 mV rms that R14 estimated, so the holder leaves its fast mode
with a large-signal error on most parts. By the start of the search the baseline has settled
within 0.02 mV at tt and 0.15 mV at ss_hot on every sample, less than a
tenth of a trim step, and every trimmed offset lies within 1.34 mV (limit
6 mV, stretch 3 mV). The default start wait therefore holds R14 closed on
these 40 parts. Nothing failed. The run took 121 min of CPU. How much of
the wait is used was not measured, and the run was made at 1 nA only. The
start-up bench takes 3.5 to 4.8 ms to settle at 0 nA without mismatch against
1.7 to 2.9 ms at 1 nA, so the same run was started at 0 nA and tt with
``make runs-startup-mismatch STARTUP_LEAKAGE=0 MISMATCH_CORNERS=tt`` at
commit ce7666d (the tree differed from it in this document only). It was
stopped after 14 of its 20 samples, for lack of time in this pass, so its
CPU time was not recorded (about 2.5 min a sample).

.. list-table:: Start-up and search with mismatch, 0 nA, tt
   :header-rows: 1

   * - Sample
     - baseline at release (mV)
     - baseline at search start (mV)
     - code
     - trimmed offset (mV)
   * - 1
     - 25.3
     - 0.053
     - 27
     - -0.75
   * - 2
     - -449.3
     - 0.038
     - 32
     - -0.90
   * - 3
     - 324.4
     - 0.018
     - 31
     - 0.07
   * - 4
     - 165.2
     - 0.015
     - 31
     - -1.04
   * - 5
     - 483.0
     - 0.030
     - 36
     - -0.78
   * - 6
     - 66.7
     - 0.043
     - 28
     - 0.26
   * - 7
     - 210.2
     - 0.026
     - 29
     - -0.76
   * - 8
     - -339.8
     - 0.040
     - 29
     - -0.92
   * - 9
     - 4.3
     - 0.034
     - 30
     - -1.04
   * - 10
     - -35.9
     - 0.052
     - 33
     - -0.11
   * - 11
     - 105.0
     - 0.038
     - 31
     - 0.40
   * - 12
     - 505.9
     - 0.030
     - 30
     - -0.93
   * - 13
     - -693.8
     - 0.054
     - 31
     - -0.05
   * - 14
     - 64.1
     - 0.012
     - 31
     - -1.00

On these 14 samples the baseline has settled within 0.054 mV at the search
start and every trimmed offset lies within 1.04 mV, so the default start
wait holds at 0 nA too. Samples 15 to 20 at 0 nA, and 0 nA at ss_hot, were
not run.

Pole-zero cancellation with mismatch
------------------------------------

``make runs-pz-mismatch`` ran at commit e0db753 (2026-12-21): the pulse bench
at tt with 0.2 nA of strip leakage, on the nominal part and 20 mismatch
samples. The recovery figure is the distance of the shaper output from its
baseline 8 us after the hit, whose limit is 5 mV, and the undershoot that of
the specification (at most 5% of the peak).

::

    signoff sim runs/runs.toml pulse --corner tt --samples 20 --at ileak=2e-10 --seed 0 -j 2

.. list-table:: Pulse at 0.2 nA, tt
   :header-rows: 1

   * - Sample
     - Peak (mV)
     - Recovery (mV)
     - Undershoot (%)
   * - nominal
     - 321.4
     - 1.92
     - 0.000
   * - 1
     - 321.5
     - 2.66
     - 0.000
   * - 2
     - 320.2
     - 0.39
     - 0.121
   * - 3
     - 321.1
     - 4.64
     - 0.000
   * - 4
     - 321.9
     - 0.67
     - 0.000
   * - 5
     - 324.0
     - 3.94
     - 0.000
   * - 6
     - 320.1
     - 0.32
     - 0.100
   * - 7
     - 322.2
     - 3.69
     - 0.000
   * - 8
     - 316.2
     - 4.71
     - 1.711
   * - 9
     - 322.6
     - 3.08
     - 0.000
   * - 10
     - 321.4
     - 2.20
     - 0.000
   * - 11
     - 320.7
     - 0.37
     - 0.007
   * - 12
     - 321.2
     - 2.19
     - 0.000
   * - 13
     - 322.3
     - 3.58
     - 0.000
   * - 14
     - 323.0
     - **5.68**
     - 0.000
   * - 15
     - 321.1
     - 3.26
     - 0.000
   * - 16
     - 320.1
     - 0.60
     - 0.189
   * - 17
     - 321.7
     - 2.51
     - 0.000
   * - 18
     - 321.5
     - 1.63
     - 0.000
   * - 19
     - 322.7
     - 4.19
     - 0.000
   * - 20
     - 319.6
     - 0.23
     - 0.076

Sample 14 misses the recovery row (5.68 mV), and samples 3, 8 and 19 lie
within 1 mV of it. The median is 2.59 mV, against 0.50 mV for the nominal
part at 1 nA in the sign-off run. An undershoot of 0 means that the tail
stays on the pulse's side of the baseline, that is, the pole is
under-compensated. Fifteen of the 21 parts are under-compensated, and the
largest overshoot (sample 8, 1.7%) stays far inside its row. The nominal part
alone already leaves 1.92 mV at 0.2 nA.

The cause is the current ratio of the feedback device to its 100 pole-zero
copies, which mismatch spreads (design review, R15). At 0.2 nA the tail is
several times larger per unit of ratio error than at 1 nA. The proposed fix is
the one of R10 and R15: the feedback device as a stack of two to four
devices with its copies stacked alike, which cuts the ratio spread to about
3.5% (sigma) and the drain noise to about 2qI. Once the stack is in, this run
must be repeated at 0.1 and 0.2 nA.

Crossings
---------

``make runs-crossings`` ran at commit e0db753 (2026-12-21): each block's
shortest bench once at the four crossings, judged by the channel's rows.
Every bench runs the peaking code fixed at 2, as in the sign-off run.

::

    signoff sim runs/runs.toml pulse dac stability startup noise --corner CORNER --seed 0 -j 2

.. list-table:: Rows at the crossings
   :header-rows: 1

   * - Row (limit)
     - ss_cold
     - ff_hot_low
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - ENC, 1 nA (at most 150 e)
     - **165.4**
     - 145.9
     - 127.5
     - **188.1**
   * - ENC, 0.1 nA, stretch (at most 80 e)
     - 72.4
     - 78.9
     - 65.2
     - **88.1**
   * - shaper peak (200 to 500 mV)
     - 276.2
     - 374.7
     - 373.1
     - 282.0
   * - peaking time (0.8 to 1.3 us)
     - 1.300
     - 0.850
     - **0.759**
     - **1.459**
   * - recovery at 8 us (at most 5 mV)
     - 1.56
     - 0.38
     - 0.21
     - 2.07
   * - undershoot (at most 5%)
     - 0.010
     - 0.008
     - 0.004
     - 0.018
   * - idle power (at most 1.7 mW)
     - 1.262
     - 1.240
     - 1.249
     - 1.401
   * - trim range (at least 60 mV)
     - 61.60
     - 61.41
     - 61.61
     - 61.41
   * - trim step (at most 2 mV)
     - 1.956
     - 1.949
     - 1.956
     - 1.950
   * - smallest phase margin (at least 60 deg)
     - 67.6
     - 69.8
     - 70.8
     - 69.3
   * - start-up (at most 10 ms)
     - 2.89
     - 1.61
     - 1.82
     - 1.60

Power is the specification's row at the typical corner only; it is shown here
for reference. Fast and hot at 1.71 V meets every row. The failures at the
passive crossings are those of the fixed peaking code. With resistors and
capacitors low under slow transistors the peaking time falls to 0.759 us,
below 0.8 us. With them high under fast, hot transistors it grows to
1.459 us, and ENC there reaches 188 e at 1 nA, because the parallel terms
dominate at 1 nA and grow with the square root of the peaking time. The ENC
at ss_cold is the open ENC row of the sign-off run. The fix at the cause is
the per-corner peaking code of design review R8, not built yet: code 3
(times 1.16) would bring 0.759 us to about 0.88 us, and code 0 (times 0.74)
would bring 1.459 us to about 1.08 us. Both crossings must then be run again,
and ``ff_hot_high_rc`` kept as a row if its ENC still misses.

Trim over 100 samples
---------------------

``make runs-trim100 TRIM_SAMPLES=40`` ran at commit d107122 (2026-12-22):
the trim bench at tt on the first 40 of the target's 100 samples (seeds 1 to
40). The full 100 samples take about 200 min of CPU and did not fit into this
pass.

::

    signoff sim runs/runs.toml trim --corner tt --samples 40 --seed 0 -j 2

.. list-table:: Trim over 40 samples, tt (mV)
   :header-rows: 1

   * - Figure
     - Min
     - 5%
     - 25%
     - 50%
     - 75%
     - 95%
     - Max
   * - untrimmed offset inside the range (``range_margin_mv``)
     - 46.07
     - 50.02
     - 55.41
     - 56.97
     - 58.73
     - 61.20
     - 63.90
   * - offset after trim (``offset_trimmed_mv``)
     - 0.01
     - 0.06
     - 0.24
     - 0.52
     - 0.92
     - 1.19
     - 1.25

Both rows hold on every sample: the untrimmed offset lies at least 46.07 mV
inside the range (sample 16, limit 0) and the offset after trim is at most
1.25 mV (sample 18, limit 6 mV, stretch 3 mV). The first 20 samples give the
figures of the sign-off run (46.1 and 1.25 mV). The codes found lie between
26 and 38, and ``sh`` moved by at most 0.1 uV between the codes of a search.
The run took 81 min of CPU.

The DAC step with mismatch, which the bench derives from the drops on the two
R_T at the found code, spreads from 1.846 to 2.032 mV (median 1.948 mV). It
lies above 2 mV on 3 samples and below 1.905 mV, where 63 steps no longer
span 60 mV each side, on 10 of the 40. The DAC's range and step rows are
judged on the nominal part only, so no row fails, and the row that carries
the range with mismatch (the untrimmed offset inside the range) holds with
46 mV to spare. The step is a resistor ratio times ``vbl``, so its spread
comes from the converter's offset on its 0.25 V, from the mirrors that copy
I_u into the units, and from R_ref against R_T. The proposed fix is to size
these for a step spread well under 1% (sigma), after a mismatch run of the
dac bench has split the spread between them.

Open items
----------

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Proposed fix
   * - CSA output above its input at 0 nA (tt, ss_cold), servo without
       control
     - ``runs-leakage``
     - pad clamps with a net inward leakage at every temperature
   * - servo margin below 60 degrees from 1 to 30 pA (tt, ss_cold, ss_hot)
     - ``runs-leakage``
     - lower servo crossover, or a servo gain that scales with the feedback
       current (design review, R16)
   * - recovery 5.68 mV on one of 20 samples at 0.2 nA
     - ``runs-pz-mismatch``
     - stacked feedback device and copies (design review, R10 and R15)
   * - peaking time 0.759 us (ss_cold_low_rc) and 1.459 us, ENC 188 e
       (ff_hot_high_rc)
     - ``runs-crossings``
     - per-corner peaking code (design review, R8)
   * - DAC step with mismatch from 1.846 to 2.032 mV (no row judges it)
     - ``runs-trim100``
     - converter offset and R_ref against R_T sized for under 1% step
       spread
   * - trim over samples 41 to 100; start-up and search at 0 nA on samples
       15 to 20 at tt and at ss_hot
     - not run
     - to be run next
