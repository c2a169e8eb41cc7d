Design note: noise budget and front-end choices
================================================

The channel's ENC at 1 nA is set by two shot-noise terms, the strip's
leakage and the feedback device that returns it, which no sizing removes.
The rest of the front end is sized so that everything else stays well
inside the margin that they leave below 150 e. This note works the budget
term by term from the ENC equation with the channel's own weighting, and
explains the choices on the CSA's headroom at ss_cold and on the input
device against flicker noise.

ENC equation and weighting
--------------------------

With one-sided densities, a parallel current noise S_i at the CSA input, a
series voltage noise e_n^2 and a flicker term A_f/f at the input device's
gate, the ENC is

    ENC^2 q^2 = F_i tau_p S_i + F_v C_T^2 e_n^2 / tau_p + F_f C_T^2 A_f

where tau_p is the peaking time and C_T the total capacitance at the CSA
input. For an ideal CR-RC2 shaper F_i = 3 e^4/256 = 0.640, F_v = e^4/64 =
0.853 and F_f = e^4/16 = 3.41. The model (``model/enc.py``) does not use
these: it integrates each term through the channel's charge transfer |T(f)|,
measured at the corner by an AC analysis from the pad to the shaper output,
over the peak output per unit charge measured in a transient. Read as
coefficients at tau_p = 1 us, the channel's own weighting gives F_i = 0.635,
F_v = 0.847 and F_f = 3.40 at tt (code 2) and 0.613, 0.865 and 3.39 at
ss_hot (code 0). The pole-zero network, the baseline holder and the real
stages therefore weight the noise within 4 % of the ideal shaper.

Input capacitance
-----------------

C_T is 2.381 pF at tt and 2.364 pF at ss_hot (model bench of the sign-off
run at d868966):

.. list-table::
   :header-rows: 1

   * - Part
     - tt (fF)
     - ss_hot (fF)
     - From
   * - strip
     - 1500
     - 1500
     - specification
   * - input device, cgg
     - 724
     - 695
     - operating point of the device alone at the channel's bias
   * - feedback and injection capacitors
     - 67
     - 78
     - AC run of the two cap_mim_m3_1 devices
   * - drawn input pad (clamps and bond pad)
     - 45
     - 46
     - AC run of the extracted pad at the input level
   * - input wiring of the CSA
     - 44
     - 44
     - capacitors on the input net of the extracted CSA

The pad clamp capacitance belongs in C_T like the strip's, since the series
noise sees every capacitance at the input node.

Term by term
------------

The first columns are the device-by-device output of ``.noise`` at each
corner, from a run of the CI noise deck (commit d868966) with a summary
count on the noise analysis, with the extracted devices mapped back to their
schematic names and each group summed in quadrature. The model columns are
the model bench's terms.

.. list-table::
   :header-rows: 1

   * - Term
     - tt, transistors
     - tt, model
     - ss_hot, transistors
     - ss_hot, model
     - physical, tt / ss_hot
   * - strip leakage, 2qI at 1 nA
     - 88.9
     - 89.0
     - 87.4
     - 87.5
     - 89.0 / 87.5
   * - feedback stack
     - 90.4
     - 90.5
     - 93.9
     - 94.0
     - 89.1 / 87.7
   * - pad clamps
     - 0.0
     - 0.9
     - 1.5
     - 6.2
     - 0.9 / 6.2
   * - input device, white
     - 28.3 (white and flicker)
     - 20.9
     - 32.1 (white and flicker)
     - 24.5
     -
   * - input device, flicker
     -
     - 19.8
     -
     - 21.5
     -
   * - CSA current source
     - 24.5
     - 25.5
     - 27.5
     - 28.9
     -
   * - CSA bias chain and resistors
     - 11.4
     - 6.5
     - 12.3
     - 5.3
     -
   * - shaper (Mp, Rs, holder, stages)
     - 17.4
     - 16.9
     - 20.3
     - 19.8
     -
   * - cascodes, DAC, discriminator, bench sources
     - 2.5
     - not modelled
     - 2.8
     - not modelled
     -
   * - total
     - 133.9
     - 133.9
     - 137.2
     - 137.3
     - 133.0 / 133.0

The parallel terms dominate, as they must at 1 nA: the strip and the
feedback stack give 127 e at tt together, and the input device 28 e. The
feedback stack carries the strip's leakage and the clamps' net leakage,
1.001 nA at tt. Seen from the output, where its source sits, its
small-signal resistance is 34.1 MOhm at tt and 39.4 MOhm at ss_hot (model
bench at 2087854), about n U_T / I, and with C_f it sets the CSA's return
(1.7 us predicted, 2.0 us on the transistors at tt; Noise and error model,
section Feedback resistance and the CSA's return). Its noise, read from the stack alone at the channel's operating
point, is 0.89 times 2qI where it is white (300 Hz to 30 kHz), rises at low
frequency with the devices' flicker noise and above 100 kHz where the
capacitance of the stack's inner nodes shorts each device's share. Through
the channel's weighting it gives 90.5 e at tt and 94.0 e at ss_hot, as the
transistors do.

Where the kit gives a device less noise than physics allows, the physical
column replaces it. A weak-inversion device with 150 mV across it (more
than 5 kT/q at 85 C) has 2qI of drain noise, so the feedback stack is held
to 2qI of its own current. The pad clamps' leakage is junction and
subthreshold leakage, which the kit's models give little or no shot noise
(0.0 e at tt, 1.5 e at ss_hot in ``.noise``); the model takes 2q times the
sum of both clamps' currents (0.11 pA at tt, 5.1 pA at ss_hot). With these
physical figures in place of the kit's, and the other terms as the
transistors give them, the ENC is 133.0 e at both corners, 17 e inside the
limit. The input device's white noise is 1.46 nV/sqrt(Hz) at tt for a g_m of
7.15 mS, 1.4 times 4kT (2/3)/g_m, so the kit does not flatter it.

At 0.1 nA the two shot-noise terms fall by sqrt(10) to about 40 e, and the
terms that do not scale with the leakage (about 44 e together at tt) set the
figure: 64.4 e on the transistors, against the stretch limit of 80 e.

Cascode headroom, slow and cold
-------------------------------

The CSA input sits at vdd - V_SG of the input device, because the input
device's source is at vdd, and the output sits 150 mV (the feedback drop)
below it. At ss_cold and 1.71 V the pfet_01v8 threshold is highest, so the
input falls to 0.615 V and the output to 0.450 V (operating point of the
sign-off run's op-check bench). Everything between the output and vss must
fit in those 450 mV: the NMOS cascode, the current source and its
degeneration. The current source is long (L = 3 um) for low noise and low
g_m, so it needs a vdsat of 168 mV; it gets 245 mV. The NMOS cascode is at
L = 0.5 um with a vdsat of 81 mV and gets 135 mV, the channel's smallest
saturation margin (54.3 mV against the project's 50 mV). The PMOS cascode
above the output has 1.0 V, and its gate follows a diode-connected replica
of the input device, so the input device keeps 262 mV against a vdsat of
104 mV. The first shaper stage uses a pfet_01v8_lvt pair, whose
common-mode ceiling tracks the CSA input level over process, so it stays in
saturation at the same corner (67.4 mV least in the shaper). At ff_hot the
input rises to 1.024 V and the NMOS side has 480 mV.

Input device against flicker noise
----------------------------------

The input device is a pfet_01v8 of W = 480 um and L = 0.3 um in 48 fingers
at about 400 uA. SKY130's PMOS flicker noise is high: the device alone
gives A_f = 4.8e-13 V^2 at tt (5.8e-13 at ss_hot), fitted as e_w^2 + A_f/f
to its gate-referred noise from 1 kHz to 10 MHz. The flicker term of the
ENC does not depend on the peaking time and grows as C_T/sqrt(W L) at fixed
L: ENC_f is proportional to (C_other + C_g)/sqrt(C_g), with C_g the gate
capacitance. Its minimum lies at C_g = C_other, 1.66 pF here, which would
need W = 1100 um. At W = 480 um the flicker term is 19.0 e; at the optimum
it would be about 8 % lower (17.5 e), for 2.3 times the gate area and a
white term that grows with C_T unless the current grows too (by an
estimated 5 e at the same current). The short channel keeps g_m per unit
capacitance high for the white term (20.0 e). With both near 20 e against
the 127 e of the parallel terms, the larger device would change the total
by about 1 e, so the smaller one was kept.
