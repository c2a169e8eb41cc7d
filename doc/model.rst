Noise and error model
=====================

The Python package ``model/`` carries the noise and offset figures that the
transistor benches cannot give: the ENC of every input noise source through
the channel's measured charge transfer, the threshold scans and spectra from
which ENC, gain and offset are read, and the trimmed offset that the start-up
search leaves in silicon, where the shaper noise dithers its decisions. It
needs numpy alone and works in SI units, with photon energies in eV. The
benches feed it arrays from ngspice runs at the same corner.

Model bench
-----------

``benches/noise_model.py`` is the model's sign-off bench, run at tt and
ss_hot. It simulates, through the corner's header and netlist, the whole
channel and then blocks held at the channel's own levels. The channel runs
give the transfer, the gain and the transistors' ENC that the model is
compared with. The blocks give the model's parameters:

- the whole channel at 1 nA: its operating point, the peaking code nearest
  1.0 us and its charge gain, the AC transfer from a current at the pad to
  the shaper output, and its own ``.noise`` analysis, which gives the
  transistor ENC and the output noise spectrum; then the gain, peaking
  time, transfer and noise at every peaking code, and one 2200-electron hit
  with the CSA output's return over 10 us;
- the whole channel at 0.1 nA: operating point, peaking code, transfer and
  ``.noise``;
- at each of the two leakages, the blocks below at the channel's levels
  there;
- the input device alone at the channel's bias (g_m, cgg, gate-referred
  noise fitted as e_w^2 + A_f/f from 1 kHz to 10 MHz);
- the three-device feedback stack alone between the channel's input and
  output levels (current and current-noise spectrum with the noise taken at
  the input, and the resistance seen from the output at 100 Hz);
- one pole-zero copy of the stack between the stage-1 summing node and the
  CSA output levels (current, current-noise spectrum);
- the CSA's sink, M4 with its degeneration R2, with its drain held at the
  cascode's source level (current, drain-current noise spectrum);
- the CSA's signal path, M1, M2, M3, M4 and R2 with every gate and ``out``
  held, once for each gate excited (the transconductance from M1's gate and
  from each bias gate to ``out``, and M1's input capacitance on its cascode);
- the back end: the shaper with its pole-zero copies replaced by their DC
  current, the trim DAC and the discriminator, with the CSA's input, output
  and ``vgf`` and the shaper's ``vinr`` held at the channel's levels. The
  CSA's own bias chain runs in the same deck. It gives the shaper's output
  noise, the transfer from ``vinr`` to the shaper output, and the noise of
  the CSA's bias nodes ``vbnf``, ``vcpf`` and ``vcnf`` and of its replica
  level ``vinr``;
- the drawn pad at the input level (capacitance at 100 kHz, clamp
  currents), the feedback and injection capacitors and the 100 pole-zero
  capacitors;
- 16 mismatch samples (seeds 1 to 16) of the channel's operating point, for
  the shaper baseline against ``vbl``, and of the discriminator alone, for
  its trip point.

Each block must carry the channel's current (2 %, the stack 10 %), and the
CSA's bias block must reproduce the channel's bias and replica levels within
5 mV, or the bench fails. At commit 2087854 the bench took 127 s of CPU at tt
and 114 s at ss_hot (92.6 s at tt at 51ed19f, before the runs at 0.1 nA, the
back end and the CSA's return were added). The bench prints the parameters, each ENC term at
1 nA and at 0.1 nA, the model and transistor ENC and their difference at
both leakages, the CSA's return, the ENC at every peaking code, the S-curves
and line widths at 4, 8 and 10 keV, the offset spreads, and the trimmed
offset in silicon for 2000 channels at the default sample count and interval
and, for comparison, on consecutive clocks. The figures that the sign-off
rows and the text below use are:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``enc_model_e``, ``enc_transistors_e``, ``enc_error_pct``
     - ENC at 1 nA, model and ``.noise``, and their difference
   * - ``enc_low_model_e``, ``enc_low_transistors_e``, ``enc_error_low_pct``
     - the same at 0.1 nA
   * - ``enc_NAME_e``, ``enc_low_NAME_e``
     - each term of the model, at 1 nA and at 0.1 nA
   * - ``feedback_resistance_gohm``, ``feedback_resistance_low_gohm``
     - the feedback stack's resistance seen from ``out``
   * - ``csa_decay_model_us``, ``csa_decay_transistors_us``, ``csa_decay_error_pct``
     - the CSA's return time constant, C_f times that resistance and fitted on the transistors
   * - ``csa_return_gate_follow_pct``
     - the share of the output's excursion that ``vgf`` follows during the fitted return
   * - ``c_gate_miller_ff``
     - M1's input capacitance on its cascode beyond its own cgg

ENC of the channel
------------------

An AC analysis gives the charge transfer ``|T(f)|``, the output voltage per
coulomb of input charge (the response to a current at the pad times 2πf),
and a transient gives the peak output per coulomb ``G``.
Every density is one-sided, defined for f from 0 to infinity, so the strip's
shot noise is 2qI and a resistor's current noise 4kT/R. A noise source at the
input then gives at the output:

.. list-table::
   :header-rows: 1

   * - Source
     - Density at the input
     - Output density
   * - parallel current
     - S_i (A²/Hz)
     - S_i \|T\|² / (2πf)²
   * - series voltage
     - S_v (V²/Hz)
     - C_T² S_v \|T\|²
   * - series flicker
     - A_f / f (V²/Hz)
     - C_T² (A_f / f) \|T\|²

The ENC of a source is the square root of its output noise power over
(qG)², and the total is the root sum of squares over the sources.
``enc_terms`` integrates by the trapezoid rule on f S(f) in ln f. On a
smooth transfer, 20 points a decade give the coefficients below to 1e-4.
The grid must reach, at both ends, where f S(f) of every term has fallen
under 1e-3 of the peak of f S(f) of all terms together, or the function
raises ``ValueError``. For the channel at 1 us, 10 Hz to 100 MHz is enough.
A single CR-RC stage leaves the series weighting falling only as 1/f and
needs the grid to 10 GHz. A noise measured at the output is referred to the
input as the parallel current S_i = S_out (2πf)² / \|T\|²
(``referred_current_noise``), which gives S_out back at the output. Terms
named in ``measured`` were simulated on the grid itself, and only their lower
end is judged: the shaper output has a floor of about 35 nV/√Hz at 100 MHz,
and the transistors' ``.noise`` that the model is compared with ends there
as well.

Terms of the model
------------------

Each term comes from one block at the channel's levels and enters at the
input as below. C_f is the feedback capacitor with its extracted wiring from
``in`` to ``out``, C_p the 100 pole-zero capacitors, and G_k the
transconductance from gate k of the signal path to ``out``.

.. list-table::
   :header-rows: 1

   * - Term
     - Block
     - Enters as
   * - ``strip``
     - 2qI at the leakage
     - parallel current
   * - ``feedback``
     - the stack alone, current noise at its input
     - parallel current, as simulated
   * - ``clamps``
     - 2q times the sum of both clamp currents of the channel
     - parallel current
   * - ``copies``
     - one pole-zero copy, current noise S_p
     - parallel current N S_p (C_f / C_p)², N = 100
   * - ``shaper``
     - the back end's output noise
     - parallel current through the measured transfer
   * - ``replica``
     - the bias chain's noise at ``vinr`` times the back end's transfer from ``vinr``
     - parallel current through the measured transfer
   * - ``input_white``, ``input_flicker``
     - the input device alone, e_w² and A_f
     - series voltage and flicker
   * - ``sink``
     - M4 and R2, drain-current noise S_k
     - series voltage S_k / \|G_in\|²
   * - ``bias``
     - the bias chain's noise at ``vbnf``, ``vcpf`` and ``vcnf``
     - series voltage Σ S_k \|G_k\|² / \|G_in\|²

A current at the CSA output is cancelled by the input voltage i / G_in, so
the sink and the bias nodes refer to the input like the input device's own
drain noise. The copies' current enters the summing node, where a charge at
the input arrives multiplied by C_p / C_f. In the back end the copies carry
their DC current from a noiseless source. Their conductance only loads the
held CSA output there, so the shaper's own noise is unchanged. The feedback
gate ``vgf`` is held in every block: the copies share it with the stack, and
the noise that it carries reaches the summing node once through the stack
and the CSA and once through the copies, with opposite signs. The bias nodes
share only the CSA's 10 uA reference, so their noises are added as
uncorrelated.

C_T holds the strip, the drawn pad, M1's capacitance, the feedback and
injection capacitors and the extracted wiring of the input net. M1's
capacitance is taken from the signal path, where its drain sits on the
cascode as in the channel, and exceeds the cgg of the device alone, whose
drain is held, by 103 fF at tt (``c_gate_miller_ff``), because the
gate-drain capacitance sees the gain to the cascode node. An AC run of the
channel at tt with a current injected at ``out``, set against the transfer
from the pad, showed the series terms 4 % low without it. The cascodes'
own noise (2.0 e in the transistors at tt), the bench's sources (0.5 e) and
the servo's devices are left out.

Against the transistors
-----------------------

The model bench's runs ``signoff sim signoff/channel.toml model --corner tt``
and ``--corner ss_hot`` at commit 2087854, on the extracted input pad and CSA
with the shaper, trim DAC and discriminator on their schematic transistor
netlists (the netlists that ``signoff sim`` uses), give:

.. list-table::
   :header-rows: 1

   * - ENC (e rms)
     - tt, 1 nA
     - tt, 0.1 nA
     - ss_hot, 1 nA
     - ss_hot, 0.1 nA
   * - model
     - 133.85
     - 64.35
     - 137.28
     - 69.03
   * - transistors, ``.noise``
     - 133.86
     - 64.43
     - 137.17
     - 68.87
   * - difference
     - -0.01 %
     - -0.13 %
     - +0.08 %
     - +0.24 %

The peaking codes 0 to 3 agree within 0.04 e at tt and 0.34 e at ss_hot. The
project's own rows hold both differences within 5 % at tt and ss_hot, beside
the specification's 15 % at 1 nA. The table sets each term of the same runs
against the transistors' noise by device, read from separate runs of the
bench's channel deck at both leakages and corners with a summary count on
the noise analysis, and summed in quadrature by group. These transistor
figures only check the terms and enter no parameter.

.. list-table:: ENC terms, model / transistors (e rms)
   :header-rows: 1

   * - Term
     - tt, 1 nA
     - tt, 0.1 nA
     - ss_hot, 1 nA
     - ss_hot, 0.1 nA
   * - strip leakage (``strip``)
     - 89.00 / 88.94
     - 27.89 / 27.87
     - 87.47 / 87.41
     - 27.50 / 27.49
   * - feedback stack (``feedback``)
     - 90.47 / 90.39
     - 40.05 / 40.02
     - 94.01 / 93.90
     - 41.30 / 41.22
   * - input device, white and flicker
     - 28.77 / 28.26
     - 28.88 / 28.36
     - 32.60 / 32.07
     - 32.74 / 32.20
   * - sink, M4 and R2 (``sink``)
     - 25.54 / 26.23
     - 25.66 / 26.34
     - 28.87 / 29.68
     - 29.01 / 29.82
   * - shaper, DAC and discriminator (``shaper``)
     - 14.57 / 14.76
     - 14.43 / 14.56
     - 17.71 / 17.89
     - 17.53 / 17.65
   * - pole-zero copies (``copies``)
     - 8.59 / 9.30
     - 3.82 / 4.16
     - 8.88 / 9.63
     - 3.91 / 4.24
   * - CSA bias chain (``bias`` and ``replica``)
     - 6.53 / 6.65
     - 6.48 / 6.45
     - 5.33 / 5.26
     - 5.30 / 5.11
   * - pad clamps (``clamps``)
     - 0.94 / 0.04
     - 0.94 / 0.04
     - 6.24 / 1.47
     - 6.21 / 1.46
   * - cascodes M2 and M3
     - left out / 1.98
     - left out / 1.98
     - left out / 1.91
     - left out / 1.92
   * - bench sources
     - left out / 0.51
     - left out / 0.51
     - left out / 0.66
     - left out / 0.66

The pad clamps stand at 2q times their current, where the kit's models give
their junction and subthreshold leakage little shot noise. The input device
reads 2 % high and the sink and the copies 3 % and 8 % low, which leaves the
totals within 0.3 %. At 0.1 nA the feedback stack gives 40 e against the
strip's 28 e. Its current noise, near 2qI at low frequency, doubles where the
capacitance of its inner nodes shorts each device's share, and that corner
falls with the current, from about 1 MHz at 1 nA to about 100 kHz at
0.1 nA, which lies in the shaper's band. The stack's block reproduces it.

Feedback resistance and the CSA's return
----------------------------------------

The stack's drain sits on ``in`` and its source on ``out``. Seen from ``out``
with ``in`` held, its small-signal resistance is about n U_T / I: 34.1 MOhm
at 1 nA and 0.293 GOhm at 0.1 nA at tt, 39.4 MOhm and 0.338 GOhm at ss_hot.
That resistance and C_f set the CSA's return, and the pole-zero copies,
whose sources sit on ``out`` too, cancel it in the shaper. The drain side
conducts about 120 times less (4.2 GOhm at 1 nA, tt, model bench at
51ed19f) and sets nothing that the channel uses. The model predicts the return's time constant as C_f R
with the gate held. The transistors' return is fitted after one
2200-electron hit at 1 nA (``decay.fit_decay``), from 80 % to 20 % of the
peak excursion, because the return starts slowly while the stack's inner
nodes settle and ends slightly past the baseline as the servo follows.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - C_f (fF)
     - 50.10
     - 57.64
   * - resistance seen from ``out``, 1 nA (MOhm)
     - 34.1
     - 39.4
   * - return, model C_f R (us)
     - 1.709
     - 2.268
   * - return, transistors (us)
     - 2.000
     - 2.650
   * - difference
     - -14.6 %
     - -14.4 %
   * - ``vgf`` following ``out`` over the fitted span
     - 35.7 %
     - 33.5 %
   * - return at 0.1 nA, model C_f R (us)
     - 14.7
     - 19.5

The model reads the return about 15 % short at both corners. In the channel
the gate ``vgf`` follows ``out`` by about a third during the return
(``csa_return_gate_follow_pct``), while the block holds it. In weak
inversion the stack's current follows V_G - n V_S, so a gate that follows
the source lowers the conductance that the return sees. The bench does not simulate the return at 0.1 nA,
which would need a transient of about 100 us.

Shaping coefficients
--------------------

``shaping_coefficients`` gives F_i, F_v and F_f of the usual form
ENC² q² = F_i τ_p S_i + F_v C_T² S_v / τ_p + F_f C_T² A_f for any transfer,
and ``crrc_coefficients`` gives their closed forms for an ideal CSA and
CR-RC^n shaper. That transfer is T = (1/C_f) x / (1 + x²)^((n+1)/2) in
magnitude, with x = ωτ. Its charge response peaks at t = nτ = τ_p with
G_n = n^n e^-n / n! of 1/C_f. The Wallis integral
∫ dx / (1 + x²)^m = (π/2) B_(m-1) over x from 0 to infinity, with
B_m = (2m - 1)!! / (2m)!!, gives:

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Closed form, CR-RC^n
     - n = 1
     - n = 2
   * - F_i
     - B_n / (4 n G_n²)
     - e² / 8 = 0.924
     - 3 e⁴ / 256 = 0.640
   * - F_v
     - B_(n-1) / (8 G_n²)
     - e² / 8 = 0.924
     - e⁴ / 64 = 0.853
   * - F_f
     - 1 / (2 n G_n²)
     - e² / 2 = 3.69
     - e⁴ / 16 = 3.41

The n = 1 column repeats the CR-RC values of the standard ENC formulation
(H. Spieler, Semiconductor Detector Systems, Oxford University Press, 2005,
chapter on signal processing), which use the same one-sided densities. The
n = 2 column agrees with the F_i = 0.64, F_v = 0.85 and F_f = 3.4 of the
architecture's budget section, so the budget and the model use the same
convention. A two-sided density (qI for shot noise) with these coefficients
would halve every ENC² term. The unit tests compare the numerical
coefficients of the ideal CR-RC^n transfer, for n = 1, 2 and 3, with the
closed forms.

Threshold scans and spectra
---------------------------

Thresholds and pulse heights are depths below the baseline in volts, so that
pulses, which leave the 1.0 V baseline downward, have positive amplitudes. A
pulse of amplitude A with Gaussian noise σ trips a threshold V_th with the
probability ½ erfc((V_th - A) / (√2 σ)), so a scan falls with threshold.

``fit_scan`` fits that S-curve by its binomial likelihood (probit regression
by Fisher scoring), so that points at 0 and 100 % count with their true
weight, and it reports the errors from the Fisher information. It raises
``ValueError`` on missing, empty, non-numeric, non-finite, non-monotonic or
negative input, on hits above trials, on a scan that never crosses 50 %, on
a scan with no point between 0 and 100 % (whose width is not resolved) and on
a scan that rises with threshold. The 50 % point of a scan without charge is
the offset. ``gain_and_offset`` fits V_50 = V_0 + g E / w through the 50 %
points at several energies, and the intercept V_0 is the offset at zero
charge.

A line of energy E has σ² = g² (ENC² + F E / w), with w = 3.6 eV and
F = 0.115 in silicon. ``enc_from_sigma`` removes the Fano term in quadrature,
and a scan without charge has none. ``simulate_spectrum`` draws the pulse
heights of a set of lines through a gain and an ENC with the Fano noise, from
a fixed seed, and ``fit_line`` fits one line by the Poisson likelihood of a
Gaussian integrated over each bin of a window. The area is that of the whole
line, and the bin width adds nothing to σ. A neighbouring line biases the
width where its tail reaches into the window. At 134 e ENC the 8 and 10 keV
lines lie 4.1 σ apart, and windows of ±2 σ read both about 5 e too wide,
while windows cut at 1 σ on the neighbour's side read them within 0.2 e.

Closer lines and a background need more than a narrow window. With
``background`` the fit adds a flat background in counts per volt of pulse
height. A ``Companion`` adds a second line of known energy E_2 and intensity
ratio r to the fitted line of energy E, with nothing more to fit: pulse
heights are proportional to the charge, so it sits at E_2 / E times the
fitted centroid, and with the same ENC its width is
σ_2² = σ² + (w F (E_2 - E) / E²) c². Mn K-alpha (5899 eV) and K-beta
(6490 eV) of an Fe-55 source lie 1.36 σ apart at 120 e. Fitted alone, the
K-alpha line of the Fe-55 case reads 1.0 % high and 129.2 e wide. With its
K-beta at 10:1 as the companion it reads 120.2 ± 0.7 e, its centroid within
1.7 standard errors. On the background case a single Gaussian reads the
95 e line as 236 e, and the fit with the background 94.7 ± 1.0 e with the
background within 0.2 standard errors. The fit raises ``ValueError`` where
the line's area does not stand five standard errors clear of zero, so a
window of background alone finds no line.

Case files
----------

The synthetic cases in ``tests/cases/model/`` are written by
``tools/model_cases.py``, and each file's first line names that script and
its seed. A case file is CSV with ``#`` comment lines, a header line of
column names and one number per column in every row. The comments hold the
parameters that the case was drawn with as ``name = value``. ``read_case``
raises ``ValueError`` on a missing file, a wrong header, a non-numeric or
non-finite field, a wrong column count or a file without rows, and
``case_parameters`` on a parameter that is not a finite number.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Recovered by the tests
   * - ``scan_0kev.csv``
     - scan without charge, 41 points 5 mV apart, 1000 trials each, ENC
       134 e, gain 0.15 mV/e, offset 12.5 mV
     - offset, ENC
   * - ``scan_8kev.csv``
     - the same scan across the 8 keV line
     - gain (with the scan without charge), ENC with the Fano term removed
   * - ``spectrum.csv``
     - 20000 counts each at 4, 8 and 10 keV, 1 mV bins, ENC 134 e
     - ENC from each line, gain from the centroids
   * - ``spectrum_fe55.csv``
     - 20000 counts of Mn K-alpha and 2000 of K-beta, 1 mV bins, ENC 120 e
     - ENC and centroid of K-alpha with its companion, and the shift
       without it
   * - ``spectrum_background.csv``
     - 10000 counts at 8 keV on 20 counts a 1 mV bin, ENC 95 e
     - ENC, centroid and background, and the widening without the background
   * - ``spectrum_garbled.csv``
     - the Fe-55 case with ``enc_electrons = nan`` and one count ``inf``
     - refused by ``read_case`` and by ``case_parameters``, each on its own

Every recovered figure must lie within four standard errors of its true
value. The fit computes the error from the counts, and the tests bound the
error itself near its expected size (0.25 mV on a scan's σ of 20 mV, 1.5 %
on a line's σ, 0.7 % on the Fe-55 K-alpha σ and 3 % on the background), so a
loose fit cannot pass on a wide error.

Trimmed offset in silicon
-------------------------

The search raises ``half``, then for every bit from the MSB sets it, waits
``settle`` clocks, takes ``samples`` samples of the discriminator one every
``interval`` clocks (2 MHz clock, defaults 151, 8 and 4) and keeps the bit
while the majority is low. After six bits it drops ``half``. In units of
a = 0.975 mV, half the DAC step, the differential input is
``inp - inn = offset - (2 code - 63) a ± a/2``, with +a/2 while ``half`` is
high. The discriminator trips while this plus the noise is below zero. With a
hysteresis h it trips below -h/2 and releases above +h/2, evaluated once a
clock. The trimmed offset is the difference at the found code with ``half``
low. Without noise it lies in [-a, a) and is centred on zero.

The noise at the discriminator input has the autocorrelation
R(τ) = ∫ S(f) cos(2πfτ) df of the one-sided PSD S from ``.noise`` at the
shaper output. ``autocorrelation`` integrates it exactly for S linear in f
between the grid points, so that the oscillating cosine needs no finer grid.
At 50 points a decade R(0) is within 4e-4 of its closed form.
``ClockNoise`` draws the noise of a whole search at every clock, with that
covariance, by circulant embedding and one FFT. Where the embedding has
eigenvalues below zero by more than 1e-6 of the largest, it doubles up to four
times and then raises ``ValueError``, which happens where the noise stays
correlated for longer than the search.

The table gives the residual of 4000 channels with untrimmed offsets of
7.3 mV rms (offset seed 1, noise seed 2) in 21 mV rms of shaper noise. The
noise is white parallel and series noise through the ideal CR-RC² transfer
at 1 us and a 500 us baseline holder, as ``shaper_noise`` in the search's
unit tests builds it. These are model figures, not transistor figures.

.. list-table::
   :header-rows: 1

   * - Noise
     - Interval (clocks)
     - Residual rms (mV)
     - Beyond 6 mV
     - Beyond 6 mV, 95 % upper limit
   * - 90 % parallel, as at 1 nA
     - 8
     - 1.77
     - 8 of 4000
     - 0.36 %
   * - 90 % parallel, as at 1 nA
     - 1
     - 3.01
     - 193 of 4000
     - 5.4 %
   * - series only
     - 8
     - 1.92
     - 7 of 4000
     - 0.33 %
   * - series only
     - 1
     - 1.37
     - 0 of 4000
     - 0.07 %

Consecutive clocks widen the residual only where the noise is mostly
parallel. Parallel noise reaches the output through a low-pass (the CSA's
integration and three poles), so its autocorrelation stays positive up to
4.7 us, and 151 samples 0.5 us apart hold few independent ones. White series
noise alone reaches it through the band-pass CR-RC², whose autocorrelation
turns negative at 0.8 us and stays so, most of the negative area lying within
4 us. Samples 0.5 us apart
then partly cancel, and the vote on them is steadier than on independent
samples. The channel's noise at 1 nA is mostly parallel, so the default
interval of 8 clocks stays. A hysteresis of 1 mV leaves the residual at the
defaults unchanged (1.82 against 1.84 mV rms on 1000 channels).

Interface
---------

.. list-table::
   :header-rows: 1

   * - Function
     - Returns
   * - ``enc.enc_terms(frequency, transfer, peak_gain, capacitance, current_noise=None, voltage_noise=None, flicker=None, measured=())``
     - ``EncTerms(parallel, series, flicker, total)``, ENC in e rms, the first three as dicts by source name
   * - ``enc.referred_current_noise(frequency, transfer, output_noise)``
     - an output density referred to the input as a parallel current (A²/Hz)
   * - ``enc.shaping_coefficients(frequency, transfer, peak_gain, peaking_time)``
     - ``ShapingCoefficients(current, voltage, flicker)``
   * - ``enc.crrc_transfer(frequency, time_constant, order=2, charge_gain=1.0)``, ``enc.crrc_peak_gain(order=2, charge_gain=1.0)``, ``enc.crrc_coefficients(order=2)``
     - the ideal CR-RC^n transfer (V/C), its peak (V/C) and its closed-form coefficients
   * - ``enc.conventional_enc(peaking_time, capacitance, current_noise, voltage_noise, flicker, coefficients)``
     - ENC (e rms) from the usual form
   * - ``enc.shot_noise(current)``, ``enc.resistor_current_noise(resistance, temperature)``, ``enc.channel_thermal_noise(transconductance, temperature, gamma)``, ``enc.gate_thermal_noise(transconductance, temperature, gamma)``, ``enc.gate_referred_noise(drain_noise, transconductance)``, ``enc.flicker_coefficient(drain_noise, frequency, transconductance)``
     - densities (A²/Hz, V²/Hz) and A_f (V²)
   * - ``scurve.hit_probability(threshold, amplitude, sigma)``
     - hit probability
   * - ``scurve.fit_scan(thresholds, hits, trials)``
     - ``ScanFit(midpoint, sigma, midpoint_error, sigma_error)`` in V
   * - ``scurve.enc_from_sigma(sigma, gain, energy=0.0)``
     - ENC (e rms)
   * - ``scurve.gain_and_offset(energies, midpoints, errors=None)``
     - ``Line(gain, offset)``, V per electron and V
   * - ``spectrum.simulate_spectrum(lines, gain, enc, bin_edges, seed, background=0.0)``
     - counts per bin, the background in counts per volt
   * - ``spectrum.fit_line(bin_edges, counts, window, background=False, companion=None)``, ``spectrum.enc_from_line(fit, gain, energy)``
     - ``LineFit(centroid, sigma, area, centroid_error, sigma_error, background, background_error)``, ENC (e rms)
   * - ``spectrum.Companion(energy, companion_energy, ratio)``, ``spectrum.MN_K_ALPHA``, ``spectrum.MN_K_BETA``
     - a known second line beside the fitted line of energy ``energy`` (eV), and the Mn K energies (eV)
   * - ``decay.fit_decay(time, voltage, arrival, span=(0.8, 0.2))``
     - ``Decay(time_constant, amplitude, baseline, misfit, start, end)``, the exponential return of a step
   * - ``cases.read_case(path, columns)``, ``cases.case_parameters(path)``, ``spectrum.bin_edges(low, high)``
     - columns as arrays, parameters as floats, bin edges
   * - ``search.residuals(offsets, frequency, psd, seed=0, settings=SearchSettings())``, ``search.residual(offset, frequency, psd, seed=0, settings=SearchSettings())``
     - trimmed offsets (V), noiseless with ``frequency`` and ``psd`` both None
   * - ``search.draw_offsets(sigma, channels, seed)``
     - untrimmed offsets (V)
   * - ``search.share_beyond(residual_values, limit=6e-3, confidence=0.95)``
     - ``Share(share, standard_error, upper_limit, beyond, channels)``
   * - ``search.autocorrelation(frequency, psd, lags)``
     - R (V²) at the lags (s)

``SearchSettings`` holds ``samples`` (151), ``interval`` (8 clocks),
``settle`` (4 clocks), ``hysteresis`` (0 V), ``half_step`` (0.975 mV) and
``clock_frequency`` (2 MHz). Energies are in eV with Fano factor and pair
energy as keywords where they enter.
