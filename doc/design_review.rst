Design review
=============

The plan of the channel was reviewed against the specification before any
circuit was drawn, by hand calculation from the kit's model parameters. The
review worked concrete cases through the plan (headroom, range, stability and
start-up at the worst corner, the search sequence, the CPU time of the longest
run) and kept only faults that it could show. R1 to R9 come from that review
and were fixed in the plan before the first circuit. R10 to R12, R17 and R18
were found while the blocks were designed and simulated, and are kept here in
the same form. The changes that the design made to the plan were reviewed in
the same way, against the specification and the changed plan only, with hand
calculation and single-device runs, and R13 to R16 come from that review. C1
to C5 are cases from a second reading of the plan against the specification.
L1 to L5 come from a review of the configuration register, the benches that
load it and the model, made against the specification and the changed plan
only, with short Icarus and ngspice runs. T1 to T5 come from a review of the
plan for count rate and modes, made with hand calculation and small pulse
models, and U1 to U7 from a review of the channel as it met the
specification, with short runs at tt. V1 to V7 come from a review of the
count-rate plan as it was to be built (the stretcher's rules, the restore
switches, the register byte), against the specification and that plan only,
by hand calculation and numpy models, with no transistor run. A
finding is closed when the run in the last column shows it fixed; "open" in
that column means the fix or the covering run does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 38 14 25 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The trim DAC drew code times I_u (up to 6.1 uA) from ``sh``. The
       shaper's closed-loop output impedance is 27 to 80 kOhm until the
       500 us baseline holder recovers, so the MSB trial alone moved ``sh``
       by 85 to 190 mV and each code looked 2.4 to 5 times its 1.95 mV. A
       noiseless search from code 0 with zero offset ended 35 to 49 mV off.
       A ``vthr`` source impedance of more than 0.5 kOhm broke the 2.0 mV
       step.
     - blocks the trimmed offset, the range and the step
     - Every unit is steered through R_T or straight back to that
       resistor's source node, so ``sh`` and ``vthr`` supply the same
       current at every code.
     - dac bench (``sh_span_na``, ``sh_step_na``); trim bench
       (``sh_move_uv``, the largest settled move of ``sh`` between the
       codes of the search, limit a quarter step)
   * - R2
     - The converter forced vbl (1.2 V) across R_ref through an NMOS
       follower whose gate then needed about 2.0 V. I_u collapsed at every
       corner.
     - blocks the range and the step
     - vbl/4 from a res_high_po divider is forced across R_ref, of the same
       resistor as R_T. The step is a resistor ratio times vbl.
     - dac bench at every corner; the converter loop in the stability
       bench; operating point of the converter (saturation margins in the
       trim DAC's design report, 73 mV or more at every corner)
   * - R3
     - At power-up the CSA output rises to the rail and the gate servo,
       seeing too small a drop, turns the feedback device off. The input
       then charges through the strip leakage alone: 1.3 to 2.3 ms at
       1 nA, 13 to 23 ms at 0.1 nA, never at 0 nA.
     - blocks start-up at low leakage
     - The servo output is clamped to a feedback-device copy on the CSA
       output, so that the feedback device is never fully off and opens
       when the output sits high at power-up. ``rst`` no longer forces the
       feedback device open (see R17). It bypasses the bias filters and runs
       the baseline holder fast, and must stay high for 1 ms.
     - startup bench at every corner (1 nA); start-up runs at 0.1 nA and
       0 nA at every corner (R13)
   * - R4
     - The noise of Mp, Rs and the baseline holder was budgeted at under
       15 e, but Mp's noise refers to the input divided by sqrt N, Rs adds
       453/N e, and the holder, sinking N I_leak, adds as much as Mp. At
       N = 20 to 40 the total reached 147 to 151 e at ff, 85 C.
     - costs most of the ENC margin
     - N = 100 (Cp = 5 pF), a degenerated holder output, a 150 mV drop on
       the feedback device.
     - noise bench at every corner; the design note works the budget term
       by term
   * - R5
     - Stage 1, a single-stage folded cascode, drove stage 2's input
       resistors with a loop gain of about 4, so its gain fell 19 to 24%
       below Cp/Cs and drifted with temperature.
     - costs margin on the peak and the peaking time
     - Each stage ends in a low-impedance output with a loop gain above 20
       at 225 kHz.
     - pulse bench at every corner; ``loop_gain_stage1_225khz`` and
       ``loop_gain_stage2_225khz`` in the stability bench
   * - R6
     - The CSA input sits at 0.65 to 0.83 V at ss_cold, below what an NMOS
       pair in stage 1 needs, and the discriminator pair had 0.04 to 0.29 V
       across it at ss_cold with a 1.2 V baseline.
     - blocks the shaper and the ENC rows at ss_cold
     - Stage 1 has a pfet_01v8_lvt pair, the baseline is 1.0 V, and the
       discriminator pair is lvt.
     - operating-point bench (smallest saturation margin of every tail,
       mirror and load) at every corner; pulse and noise benches at
       ss_cold
   * - R7
     - An MSB-first search ends on the code below the trip point and
       leaves up to a full step on one side.
     - costs margin on the trimmed offset
     - A half unit, on during the search only, centres the result within
       half a step.
     - Icarus test of the search (residual within half a step at both ends
       of the range and both signs); trim bench over 20 samples
   * - R8
     - Four peaking codes with code 2 nominal reached only two steps one
       way, while the RC spread needs 0.74 to 1.27.
     - blocks ENC at ss_hot
     - Codes 0 to 3 scale every time constant by 0.74, 0.86, 1.0 and 1.16.
       The pulse, noise and channel benches first choose the code whose
       peaking time lies nearest 1.0 us by short pulse runs, walking from
       code 2, and print it.
     - closed: pulse and noise benches at every corner; codes 2, 0, 0 and
       3 give 1.059, 0.980, 1.039 and 0.979 us (tt, ss_cold, ss_hot,
       ff_hot, extracted pad and CSA, CI run at commit 3a0e13f), and at the
       crossings 0.870 us (code 3, ss_cold_low_rc) and 1.109 us (code 0,
       ff_hot_high_rc) (``make runs-crossings``, commit 3a2a209)
   * - R9
     - In silicon the shaper output carries about 21 mV rms of noise at the
       search, and a majority of 5 samples a bit leaves 45% of channels
       beyond 6 mV.
     - costs the trimmed offset in silicon
     - The sample count and the interval between samples are fields of the
       configuration register, 151 samples 4 us apart by default; the
       transistor benches load 3 samples on consecutive clocks (C1).
     - closed: model bench at tt and ss_hot, as C1
   * - R10
     - The kit's nfet_01v8_lvt model gives 2.2 times 2q I of drain noise in
       weak inversion at L = 2 um, not 2q I, so the feedback device adds
       131 e at tt instead of 89 e, and the ENC row fails at every corner.
     - blocks the ENC row
     - Attempts: a single device at L = 8 um (1.53 times 2q I, 108 e at
       tt, ENC 153 e) and at L = 16 or 24 um (still 1.5 to 1.7 times); a
       pfet_01v8_lvt device (0.5 times, fails on headroom at ss_cold and
       ff_hot); a two-device stack (1.08 to 1.17 times up to 100 kHz, ENC
       141, 133, 144 and 144 e at tt, ss_cold, ss_hot and ff_hot with the
       peaking code chosen); a three-device stack (0.95 to 1.04 times).
       The three-device stack is used, with the shaper's 100 copies
       stacked the same way and the operating point found as in R20.
     - closed: noise bench at every corner on the extracted pad and CSA,
       133.9, 126.1, 137.2 and 136.2 e (tt, ss_cold, ss_hot, ff_hot; both
       configurations of the CI run at commit 3a0e13f, with the feedback
       capacitor trimmed for the drawn wiring); 144.8 e at the crossing
       ff_hot_high_rc (``make runs-crossings``). Before the trim, at commit
       afc71a1: 136.3, 128.2, 139.1 and 138.4 e
   * - R11
     - The CSA's 400 uA sink copied the 10 uA reference forty times, so the
       reference's noise, and the bias block's, reached the input forty
       times larger: 412 e at tt.
     - blocks the ENC row
     - Degenerated mirror, a larger sink, and RC filters on the sink's gate
       (a replica-biased pseudo-resistor of about 40 MOhm into 20 pF) and
       on both cascode gates, bypassed while ``rst`` is high. A first
       filter resistor of 0.26 to 0.73 MOhm (a long device held on) added
       40 to 63 e of its own.
     - noise bench
   * - R12
     - The kit's threshold shift at the ss and ff corners scales with the
       total width of a device, so one W = 100 um, nf = 100 device passed
       0.92 times (tt) and 0.38 times (ss_cold) the current of 100 unit
       devices. A pole-zero network or DAC built from wide multi-finger
       devices loses its ratio at the corners.
     - blocks the pole-zero cancellation and the DAC step at ss
     - Mp is 100 instances of the feedback device's geometry, and every DAC
       unit is its own instance.
     - pulse bench at every corner (undershoot, recovery); dac bench at
       every corner
   * - R13
     - With 0.1 nA of leakage the CSA input reaches its operating point
       only 1.1 to 1.4 ms after power-up at ss_hot and ff_hot, after ``rst``
       has fallen, and the step in the pole-zero copies' current then takes
       the baseline holder several ms to remove. At 0 nA and ff_hot the
       pad's NMOS clamp draws about 88 pA out of the input while the
       clamped feedback device can return only 38 pA, so the CSA output
       stays at the rail.
     - blocks start-up at low leakage and the channel at 0 nA
     - Pad clamps resized so that their net leakage flows into the input at
       the hot corners (design failure note on the pad clamps); the servo is
       clamped so that the stack is never fully off (R3), and ``rst`` does
       not touch the stack or its copies (R17).
     - start-up and channel runs at 0, 0.1 and 1 nA at every corner
       (``make runs-leakage``, commits ab452a0 and 3a0e13f, extracted pad
       and CSA): at 0.1 nA start-up in 2.31 to 4.21 ms and every hit
       counted; at 0 nA every hit counted at every corner and start-up in
       6.5 to 7.5 ms, except ss_hot, where the baseline still moves 1.37 mV
       between 10 and 12 ms (within 2 mV from 10.7 ms). Closed from 0.1 nA
       up; the case at 0 nA and ss_hot is listed in ``signoff/pending``
   * - R14
     - While ``rst`` is high the fast holder regulates stage 1's output,
       so at release the shaper output still carries stage 2's offset
       times 10.3 (about 21 mV rms), which the slow holder removes in 1.9
       to 4.5 ms. A search started a few microseconds after ``rst`` trims
       that error in.
     - blocks the trimmed offset in silicon
     - The search now waits 16384 clock cycles (8.2 ms at 2 MHz) after its
       reset by default. The trim and channel benches start from a settled
       operating point and run 8 cycles.
     - closed: start-up followed by the search on 20 mismatch samples at
       tt and ss_hot, 1 nA (``make runs-startup-mismatch``, commit
       acf426e): baseline up to 898 mV off when ``rst`` falls, within
       0.04 mV (tt) and 0.81 mV (ss_hot) when the search starts, trimmed
       offsets within 1.54 mV
   * - R15
     - A single feedback device has a current spread of 8.4% (sigma) from
       mismatch against the average of its 100 copies. The pole-zero
       error leaves a tail of 5 mV at 8 us per unit of relative error at
       1 nA and 30 to 37 mV at 0.1 to 0.3 nA, so about 11% of channels miss
       the recovery row at low leakage.
     - costs yield on the recovery row
     - The three-device stack of R10, whose 100 copies in the shaper are
       stacked the same way, and the feedback capacitor trimmed for the
       drawn wiring between the CSA input and output (design failure note
       on the pole-zero wiring).
     - closed: pulse run at 0.2 nA on 20 mismatch samples at tt
       (``make runs-pz-mismatch``, commit bce6053, extracted pad and
       CSA): recovery 0.63 mV nominal, median 1.24 mV and at most 4.06 mV
       over the samples (limit 5), undershoot at most 0.63%
   * - R16
     - The gate servo's plant has a pole at Cf U_T / I_leak, so its phase
       margin falls to 60 degrees at 26 pA of leakage and to 24 degrees at
       3 pA.
     - breaks the stability rule near zero leakage
     - Not fixed in the circuit. The README states a strip leakage of
       0.1 to 1 nA for every row, where the servo has 79.5 degrees or more
       at every corner. The proposed fix, a servo crossover lowered by
       degeneration, is not built.
     - stability run at 0, 1, 10, 30, 100 and 1000 pA at every corner
       (``make runs-leakage``, commit acf426e, extracted pad and CSA):
       every loop holds 60 degrees from 30 pA up at every corner (servo
       60.8 degrees at tt, 30 pA, the least); below that the servo has
       34.6 degrees at 10 pA (tt) and 9.2 at 1 pA (ss_cold). Open below
       30 pA, listed in ``signoff/pending``.
   * - R17
     - The plan's R3 fix forced ``vgf`` to the supply while ``rst`` was
       high. ``vgf`` also drives the shaper's 100 copies of the feedback
       device, which then carried about 100 uA into stage 1. A switch from
       the CSA input to its output instead changed the copies' current from
       zero to 100 I_leak at release. Either way the shaper was left at a
       rail for more than 12 ms, because the holder's large-signal slew is
       a few mV per ms.
     - blocks start-up
     - ``rst`` does not touch the feedback device; the clamp of R3 opens it
       at power-up.
     - startup bench at every corner (1.3 to 2.9 ms)
   * - R18
     - Stage 1, opened at its OTA's inverting input so that only the global
       Rs and Cs loop is opened, had a phase margin of 50 to 58 degrees at
       the four corners; opened at its output it had shown 75 degrees.
       Stage 2 had 56 degrees at ff_hot.
     - blocked the stability row
     - A zero resistor in series with stage 1's Miller capacitor (now
       102 fF), a smaller load on the Miller node, 102 fF on stage 2's
       inverting input, and a larger zero resistor in stage 2. Stage 1 has
       70 to 85 degrees and stage 2 68 to 84 degrees, with loop gains at
       225 kHz of 46 and 31 or more.
     - stability bench at every corner
   * - R19
     - With the feedback stack in place the bias chain of the replica
       level and of the PMOS cascode still added 33 e at tt: the diode of
       the replica and cascode mirrors 22 e, the cascode branch sink 15 e,
       the cascode gate's filter resistor 12 e, the replica sink 10 e and
       the two reference mirrors 9 e each. ``vinr`` is stage 1's reference,
       so its noise has the gain of the CSA output, and the cascode gate
       filter (0.15 MOhm into 5 pF) had its corner near 200 kHz.
     - costs 4 to 5 e of the ENC margin at every corner
     - ``vinr`` leaves the CSA through an lvt pseudo-resistor of about
       150 MOhm into 3.2 pF, and the cascode gate through one of about
       40 MOhm into 5 pF, each biased by a diode-connected copy whose
       source sits on the filtered node; both are bypassed while ``rst``
       is high.
     - noise bench with a summary count: each of the six devices under
       3 e, the new filter 5 e at tt
   * - R20
     - With the stacks, ngspice's own search for the operating point
       failed at some corners and mismatch samples and not at others, and
       its transient fallback left the CSA output at a rail without an
       error. Guesses for a few nodes did not help.
     - blocks every bench
     - ``tools/nodeset.py`` writes the channel's operating point at tt, ss
       and ff, at trim code 32 and 0, into ``spice/channel.nodeset``, which
       every bench includes; the kit's process parameter and the deck's
       DAC code pick the set. The benches still check the CSA input, the
       stack's drop and the baseline before they print a figure.
     - every bench at every corner and the 20 trim samples converge
       without the fallback (CI run)
   * - R21
     - The clamp reference source MC1 fed 87 nA into the clamp's copy of
       the feedback stack. Stacked three high, that copy put ``vcl`` at
       1.56 V at ff_hot, and MC1 had 15 mV above its vdsat.
     - fails the project's saturation row at ff_hot
     - MC1 at L = 20 um, 44 nA.
     - op-check bench at every corner: 54 to 73 mV, least at ss_cold
   * - S1
     - At ff_hot with no strip leakage the pad's NMOS clamp drew more
       current out of the input than the clamped feedback stack can
       return, and the servo's margin falls with the leakage.
     - the channel at 0 nA and the stability row at low leakage
     - Pad clamps resized so that the net clamp leakage flows into the
       input at the hot corners (see the design failure note); servo: see
       R16. At ss_cold the NMOS clamp still leaks about 1 fA more than the
       PMOS clamp, out of the input.
     - leakage runs at 0, 0.1 and 1 nA at every corner (``make
       runs-leakage``): every corner starts and counts at 0 nA, including
       ff_hot (7.15 ms, drop 144 mV). The fA imbalance at ss_cold lies under
       the simulator's gmin currents and is listed in ``signoff/pending``;
       the servo below 30 pA as in R16
   * - S2
     - A search run before the sensor bias is on, followed by a step of
       the strip leakage to 1 nA, may leave a trimmed offset if the
       holder's residual depends on the leakage.
     - the trimmed offset after a leakage change
     - The holder is bipolar and integrating, so it has no residual that
       depends on the leakage.
     - closed: leakage step run, search at 0 nA then 1 nA in 1 us, at every
       corner (``make runs-leakage``, commit 3a0e13f): trimmed offset at
       most 1.32 mV after the step, moved by at most 1.14 mV (ss_hot)
   * - S3
     - The AC peak read from the shaper's own input carries the pole-zero
       network's zero and reads 1.48 us for 1.05 us, so a code chosen by
       it would run at 0.78 us.
     - the peaking time and the ENC row
     - The code is judged by short pulse runs from the pad (R8).
     - pulse and noise benches print the code and its peaking time
   * - C3
     - A mismatched part whose reset also opened the pole-zero copies
       would leave reset with its baseline far off, and a search started
       from a start wait set on a part without mismatch would trim that
       error in. Here ``rst`` does not touch the feedback stack or its
       copies (R17), so the part of the case that remains is R14.
     - the trimmed offset in silicon
     - Start wait of 16384 cycles (R14).
     - start-up followed by the search on 20 mismatch samples at tt and
       ss_hot (``make runs-startup-mismatch``, as R14): trimmed offsets
       within 1.54 mV
   * - C4
     - The binding ENC row could pass on the schematic while the drawn
       input pad and CSA, with their wiring, miss it.
     - the ENC row after extraction
     - The pad and CSA are drawn in Magic and have their own configuration
       of kind analog (DRC in both decks, LVS, capacitance extraction); the
       noise bench runs on their extracted netlist with the rest of the
       channel on transistors, and every channel row does too.
     - ``signoff run signoff/frontend.toml`` (CI run at commit 3a0e13f):
       133.9, 126.1, 137.2 and 136.2 e, DRC clean in both decks, LVS
       matched
   * - C5
     - If ``half`` acted like a smaller code bit, the noiseless residual
       would sit 0.5 to 1.5 steps on one side.
     - the trimmed offset in silicon
     - Already handled: the half unit works against the code bits, so the
       residual of a noiseless search lies within half a step on either
       side.
     - trim bench, signed residual over 20 samples: both signs, mean
       0.19 mV, inside a quarter step (the project's row
       ``trimmed_offset_centred``, CI run)
   * - C1
     - The plan gave no sample interval, so the natural design samples
       ``hit`` on consecutive clocks. Behind a 1 us CR-RC2 shaper the noise
       stays correlated for about 3 us, so 151 consecutive samples at
       10 MHz hold only about 6 independent ones, and about half the
       channels would miss 6 mV in silicon. The transistor benches have no
       noise and pass with 3 samples.
     - the trimmed offset in silicon
     - The configuration register holds the sample count (151) and the
       interval between samples (8 clocks, 4 us at 2 MHz). The model draws
       the noise at the sample times with the autocorrelation of the
       channel's own output noise spectrum from ``.noise``.
     - model bench (``silicon_beyond_6mv_pct``, 2000 channels, seed 1):
       0.40 % of channels beyond 6 mV at tt (95 % upper limit 0.72 %) and
       0.10 % at ss_hot (0.31 %); on consecutive clocks 5.1 % and 2.6 %.
       Consecutive samples are worse here only because the noise at 1 nA
       is mostly parallel, which stays positively correlated; series noise
       alone, through the band-pass weighting, gives the opposite (model
       tests)
   * - C2
     - The register of the plan had no write or read port and no ``tp``
       outputs, so a part could not receive the peaking code found at test.
       With code 2 a part with high resistors and capacitors peaks at
       1.33 us, and one with low values at 0.77 us. Every row still passed,
       because the benches set the code themselves.
     - the peaking time in silicon
     - A 48-bit chain (``cfg_shift``, ``cfg_in``, ``cfg_out``) with the
       fields of the plan, the read-only found code and ``done``, and
       ``tp[1:0]`` driven by the peaking-code field.
     - logic bench (register load and read-back, ``tp`` for every code);
       channel bench at every corner, which loads the code it chose through
       ``cfg_in`` and checks the logic's ``tp`` outputs
   * - L1
     - A new peaking code scales Rs, which carries (vbl - vinr)/Rs at DC,
       before the baseline holder can follow. At tt a change from code 0
       to 2 took ``sh`` from 0.999 V to 0.410 V. Outside reset the holder
       slews about 4.2 mV/ms into its 20 pF, so it needs an estimated 8 to
       17 ms, and a search restarted after the 8.2 ms start wait decides
       on a displaced baseline. The channel bench missed every hit at tt
       this way.
     - the trimmed offset in silicon, and the channel row in CI
     - The configuration is loaded while ``rst`` is high, which runs the
       holder fast. A debug run of the channel deck at tt with ``rst`` high
       and the code changed from 0 to 2 brought ``sh`` back within 8 mV of
       its reset level 14 us after the change. The datasheet gives the
       sequence. The transistor benches keep ``tp`` on sources at the
       chosen code (L2).
     - channel bench at every corner; the debug run above (not in CI).
       The recovery outside reset is an estimate and was not simulated
   * - L2
     - The XSPICE bridges hold every output of the logic low at the
       operating point, and a Verilator library restarted for a later
       analysis of the session does not report an output that is high
       from time zero. A bench that took ``tp`` from the logic therefore
       started at code 0 and changed code after the operating point (L1),
       and the logic's ``tp1`` read 0 at code 2 after the peaking code
       runs.
     - the channel and trim rows in CI
     - The benches drive ``tp`` from sources at the chosen code. The
       bench's wrapper of the logic resets the peaking code to 0, so that
       every output it drives starts low, and the channel bench checks the
       logic's ``tp`` outputs after loading the register.
     - channel bench at every corner (``tp1_level``, ``tp0_level``)
   * - L3
     - A search restarted while the forced code was enabled tripped at
       every trial and ended with code 0 and ``done`` high. Clearing the
       enable changed no restarting field, so code 0 was left driving the
       DAC with about 71 mV of offset.
     - the trimmed offset after a threshold scan
     - The search is held at its start while the forced code is enabled
       and starts again from its start wait when the enable falls.
     - logic bench (forced search, released, must reach the search's own
       code)
   * - L4
     - A controller that reads the chain by shifting in zeros loaded a
       sample count of 0, and the restarted search ended at code 63.
     - the trimmed offset after a read
     - A sample count of 0 acts as 1, and a settling wait under 2 clocks
       acts as 2, the depth of the synchroniser.
     - logic bench (a frame of all zeros searches correctly with one
       sample)
   * - L5
     - The first model figure at tt was taken with the pad capacitance of
       the wrong sign (-45 fF).
     - a misleading figure
     - Sign corrected; C_T is 2.381 pF at tt.
     - model bench at tt
   * - T1
     - Active feedback discharge reverses a switched half of Cf that also
       holds the gate servo's 150 mV drop, which moves ``out`` by about
       157 mV at 1 nA and saturates both shaper stages after every reset.
     - breaks both goals of that mode
     - The switched half holds no DC: its output-side plate follows a copy
       of ``out`` shifted up by the drop.
     - open: the mode is not built (pending list)
   * - T2
     - A restore of stage 2 alone leaves stage 1's tail, which comes back
       as a second bump after the release; with the discharge mode the
       overshoot also sits in stage 1. 4 keV hits 1 us apart were counted
       10 to 13 times in 20.
     - breaks the restore's goal and the discharge mode's burst goal
     - The restore resets both stages and ends before the next hit. The
       burst goal is stated at 1.5 us spacing.
     - mode bench at every corner (``tot_blr_us`` 0.81 to 0.97 us,
       ``residue_mv``); stability bench, both stages in the restore state;
       the burst is open with the discharge mode
   * - T3
     - A search at 0 nA and then a step to 1 nA: the restore lifts ``sh``
       above the threshold, it falls back 0.35 us after the release, and a
       restore after every crossing cycles at about 530 kHz with the holder
       gated nearly all the time.
     - locks the restore mode with no recovery
     - The gate and the restore re-arm only after ``hit`` has been low for
       about 1 us outside a restore, and a gate is at most 8 us long.
     - mode bench at every corner (``stuck_edges`` 2, ``stuck_gate_pct``
       under 0.01); the planted fault of the bypassed quiet timer (9
       edges at tt); ``make runs-leakage-blr`` (doc/runs.rst)
   * - T4
     - A slew-limited holder tight enough for 5 mV at 100 kHz rectifies the
       21 mV rms of noise at ``sh`` and settles 7 to 13 mV toward the
       threshold at zero rate. A noiseless transient shows nothing.
     - breaks the 5 mV rate row and the trimmed offset in silicon
     - The holder stays linear and is gated; the rate model carries the
       holder with noise of the shaper's spectrum.
     - rate model bench at every corner (``level_gate_mv``,
       ``level_blr_mv``)
   * - T5
     - A search under beam at 100 kHz with a linear holder trims to a level
       lifted by 47 to 59 mV, and hits bias the majority by about 12 mV
       even with the level held.
     - breaks the trimmed offset and the count
     - The datasheet requires the beam off during every search. The plan
       also held the holder through a search restarted after a ``done``;
       V2 showed that this breaks retrims without beam, so no search holds
       the holder.
     - ``make runs-search-beam`` (doc/runs.rst) records a search restarted
       under beam
   * - U1
     - The model printed the feedback stack's drain-side resistance, 4.2
       GOhm at 1 nA, as the feedback resistance. The resistance that sets
       the CSA's decay is the one seen from ``out``, about 34 MOhm.
     - a wrong figure in the model and the design note
     - The model gives the resistance seen from ``out`` and the decay it
       predicts beside the decay measured on the transistors.
     - model bench at tt and ss_hot (34.1 MOhm, 1.71 us predicted against
       2.00 us measured at tt; the model leaves out that ``vgf`` follows
       ``out`` by about 36 % during the return)
   * - U2
     - The model left out the CSA sink, the shaper, the pole-zero copies and
       the bias chain, 32 e in quadrature: 3 % of the ENC at 1 nA but 12 %
       at 0.1 nA.
     - the model's agreement at low leakage
     - Those terms come from block simulations at the corner.
     - model bench, own rows at 5 % (0.01 % and 0.13 % at tt, 0.08 % and
       0.24 % at ss_hot, at 1 nA and 0.1 nA)
   * - U3
     - The line fit had no background and no neighbouring line; an
       Fe-55-like spectrum read 0.35 to 0.9 % high in the centroid, and
       ``case_parameters`` took ``nan``.
     - misleading fits of real spectra
     - A flat background and an optional second line of known energy and
       ratio; non-finite parameters are refused.
     - model tests on spectra in ``tests/cases/model`` (two lines at 120 e,
       a line on a background, a garbled file)
   * - U4
     - The linear holder averages the pulses: a 200 kHz train lifted the
       level between pulses by 46 mV in 800 us, and the nominal hit stays
       over threshold for 2.37 us.
     - the count rate
     - The count-rate plan (T1 to T5, V1 to V7): a gated holder and the
       restore.
     - rate bench and rate model bench at every corner
   * - U5
     - The pole-zero fault was caught only by the ENC row, while it fails
       the shaper peak outright.
     - a fault that names a weak row
     - The fault names the shaper peak row.
     - planted fault ``pole_zero_bus_width``
   * - U6
     - Chained registers had 0.215 ns of hold margin with no clock skew, and
       any fall of ``cfg_shift`` loaded whatever the register held.
     - a chain of channels with clock skew; loading of short frames
     - ``cfg_out`` is launched on the falling edge of ``clk``, and only a
       nonzero multiple of 56 shift clocks loads.
     - logic bench (short, paused and chained frames, the first channel's
       clock 100 ns ahead of the second); logic flow with 25 ns of skew on
       the chain ports (224.8 ns of hold at the chain's input)
   * - U7
     - The CSA's layout script is a small router, the filter bank takes
       318 of its 555 um with nothing under it, and no drawn wire joins the
       pad to the CSA.
     - the drawing of the whole channel
     - Redraw by set coordinates with the whole channel.
     - open: the layout of the whole channel is not built (pending list)
   * - V1
     - With all of Cs parked on ``vbl`` during a restore, stage 1 is closed
       by Rs alone into the summing node's 5.55 pF: -2 to 8 degrees of
       phase margin, and the signal charge left on ``sum`` comes back after
       the release as 31 to 69 mV at ``sh``.
     - breaks the stability row in the restore state and the restore's
       purpose
     - One of the five units of Cs stays between ``out1`` and ``sum``, so
       the loop keeps a capacitive feedback, and the charge decays through
       Rs with 0.1 us during the 0.4 us restore. Stage 2 follows ``vbl``
       through a 930 kOhm resistor, so C2 sets its loop above the band.
       What the restore leaves is the pole-zero network's tail, which
       stage 2 shows as a bump away from the threshold.
     - stability bench, restore state (stage 1 67.9 to 71.2 degrees,
       stage 2 65.3 to 82.5 degrees); mode bench (``residue_mv`` 4.6 to
       23.6 mV for 10 keV, on the far side of the baseline)
   * - V2
     - Holding the holder through a restarted search integrates its own
       offset for 3.6 ms (8.4 mV rms left with a 1 ms holder), freezes
       the current that a new peaking code changes (0.41 to 0.85 V at
       ``sh`` at ss_cold), and ignores the leakage change that a retrim
       corrects (18.6 mV per 10 pA).
     - breaks the trimmed offset of every reconfigured or retrimmed part
     - The gate acts only while the channel counts (gate enable and
       ``counting`` and the gate latch), so no search holds the holder; a
       search needs the beam off.
     - channel bench at every corner (a search restarted with the gate
       enabled); ``make runs-search-beam``
   * - V3
     - A threshold scan within about 2 sigma of the noise with the gate on:
       gates start at noise crossings, the holder sees only one side of the
       noise, and the level moves 2 to 14 mV toward the threshold.
     - biased S-curves from forced-code scans
     - Noise scans run with the gate and the restore off; the datasheet
       says so.
     - open: no run; the datasheet gives the rule
   * - V4
     - A rate bench that predicts edges from fixed windows of the measured
       time over threshold disagrees with a correct channel on most seeded
       trains (pile-up below threshold, hits lost in a restore).
     - false count errors
     - The rate bench predicts every edge from the superposed single-hit
       waveforms through the stretcher's rules with the measured timer
       values.
     - rate bench at every corner in each mode, with the tests of its
       event model (0 hits missed or extra; at ff_hot in restore mode one
       hit arrived late in a restore and gave a smaller pulse after it,
       an edge that the bench lists and does not judge)
   * - V5
     - In silicon a tail crosses the threshold at 90 to 116 mV/us against
       21 mV rms of noise, and 2 to 5 % of hits give two edges of ``hit``.
       Noiseless transients count them once.
     - a count 2.5 to 5 % high at 1 nA
     - Count the gate latch's set, which needs the quiet time, or add
       hysteresis on the release edge only.
     - open: not built (pending list)
   * - V6
     - The bench's logic resets the delay code to 0, so a deck that relies
       on the reset value runs the restore at 0.3 us.
     - the restore row judged at the wrong code
     - The mode and rate decks set delay code 1 on sources, and the channel
       bench loads it, and the mode bench prints the delay it measured.
     - mode bench (``restore_delay_us`` 0.68 to 0.87 us)
   * - V7
     - If every complete frame restarted the search, each read-back would
       clear ``done`` and restart every channel.
     - a read-back that restarts searches, maybe under beam
     - Only a change of a search field restarts the search.
     - logic bench (mode bits written and read back during and after a
       search without a restart)
