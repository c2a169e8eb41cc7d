import math
from typing import NamedTuple

import numpy as np

from model.physics import BOLTZMANN, ELEMENTARY_CHARGE

# share of the peak of f S(f) that an end of the grid may still carry
TAIL_LIMIT = 1e-3


class EncTerms(NamedTuple):
    parallel: dict
    series: dict
    flicker: dict
    total: float


class ShapingCoefficients(NamedTuple):
    current: float
    voltage: float
    flicker: float


# noise densities of devices

def shot_noise(current):
    """Shot noise, S_i = 2 q I (A^2/Hz)."""
    return 2.0 * ELEMENTARY_CHARGE * np.asarray(current, dtype=float)


def resistor_current_noise(resistance, temperature):
    """Thermal noise of a resistor as a current, S_i = 4 k T / R (A^2/Hz)."""
    return 4.0 * BOLTZMANN * temperature / np.asarray(resistance, dtype=float)


def channel_thermal_noise(transconductance, temperature, gamma):
    """Channel thermal noise of a MOS at its drain, S_id = 4 k T gamma g_m (A^2/Hz)."""
    return 4.0 * BOLTZMANN * temperature * gamma * np.asarray(transconductance, dtype=float)


def gate_thermal_noise(transconductance, temperature, gamma):
    """Channel thermal noise referred to the gate, S_v = 4 k T gamma / g_m (V^2/Hz)."""
    return 4.0 * BOLTZMANN * temperature * gamma / np.asarray(transconductance, dtype=float)


def gate_referred_noise(drain_noise, transconductance):
    """A drain current-noise density referred to the gate, S_v = S_id / g_m^2 (V^2/Hz)."""
    return np.asarray(drain_noise, dtype=float) / np.asarray(transconductance, dtype=float) ** 2


def flicker_coefficient(drain_noise, frequency, transconductance):
    """A_f of S_v = A_f / f from the drain noise at one frequency, A_f = S_id f / g_m^2 (V^2)."""
    return np.asarray(drain_noise, dtype=float) * frequency / np.asarray(transconductance, dtype=float) ** 2


# output noise of one input term

def parallel_output_noise(frequency, transfer, current_noise):
    """S_out = S_i |T|^2 / (2 pi f)^2 for a current noise S_i at the input (V^2/Hz)."""
    return current_noise * (transfer / (2.0 * math.pi * frequency)) ** 2


def series_output_noise(transfer, capacitance, voltage_noise):
    """S_out = C_T^2 S_v |T|^2 for a series voltage noise S_v at the input (V^2/Hz)."""
    return capacitance ** 2 * voltage_noise * transfer ** 2


def flicker_output_noise(frequency, transfer, capacitance, coefficient):
    """S_out = C_T^2 (A_f / f) |T|^2 for a series flicker noise S_v = A_f / f (V^2/Hz)."""
    return capacitance ** 2 * coefficient / frequency * transfer ** 2


def integrate(frequency, density):
    """Integral of a density over a log-spaced grid, the trapezoid rule on f S(f) in ln f."""
    weighted = frequency * density
    steps = np.diff(np.log(frequency))
    return float(np.sum(0.5 * (weighted[1:] + weighted[:-1]) * steps))


def referred_current_noise(frequency, transfer, output_noise):
    """An output density referred to the input as a parallel current, S_i = S_out (2 pi f)^2 / |T|^2 (A^2/Hz)."""
    frequency, transfer = check_grid(frequency, transfer)
    if np.any(transfer <= 0.0):
        raise ValueError("transfer must not vanish where an output density is referred to the input")
    density = density_on_grid(output_noise, frequency, "output noise")
    return density * (2.0 * math.pi * frequency / transfer) ** 2


def electrons_rms(noise_power, peak_gain):
    """ENC = sqrt(v^2) / (q G) in electrons, for an output noise power v^2 (V^2) and G in V/C."""
    return math.sqrt(noise_power) / (ELEMENTARY_CHARGE * peak_gain)


# checks

def check_grid(frequency, transfer):
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.abs(np.asarray(transfer)).astype(float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError("frequency must be a 1-D grid of at least two points")
    if transfer.shape != frequency.shape:
        raise ValueError(f"transfer has {transfer.size} points, frequency {frequency.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))):
        raise ValueError("frequency or transfer is not finite")
    if frequency[0] <= 0.0 or np.any(np.diff(frequency) <= 0.0):
        raise ValueError("frequency must be positive and strictly increasing")
    return frequency, transfer


def check_tails(frequency, density, name, reference=None, upper=True):
    """Refuse a term whose f S(f) is not small at both ends of the grid, since the integral would be cut.

    The ends are judged against the peak of f S(f) of the reference density, the
    term's own unless another is given. With upper False the upper end is not judged.
    """
    weighted = frequency * density
    peak = np.max(frequency * (density if reference is None else reference))
    if not (np.isfinite(peak) and np.all(np.isfinite(weighted))):
        raise ValueError(f"{name}: output noise is not finite")
    if peak <= 0.0:
        return
    whose = "its" if reference is None else "the whole output's"
    if weighted[0] > TAIL_LIMIT * peak:
        raise ValueError(f"{name}: grid starts too high, f S(f) at {frequency[0]:g} Hz is "
                         f"{weighted[0] / peak:.2g} of {whose} peak")
    if upper and weighted[-1] > TAIL_LIMIT * peak:
        raise ValueError(f"{name}: grid ends too low, f S(f) at {frequency[-1]:g} Hz is "
                         f"{weighted[-1] / peak:.2g} of {whose} peak")


def check_positive(value, name):
    if not (np.isfinite(value) and value > 0.0):
        raise ValueError(f"{name} must be positive and finite, got {value!r}")


def density_on_grid(value, frequency, name):
    density = np.asarray(value, dtype=float)
    try:
        density = np.broadcast_to(density, frequency.shape)
    except ValueError:
        raise ValueError(f"{name}: density has shape {density.shape}, grid {frequency.shape}") from None
    if not np.all(np.isfinite(density)) or np.any(density < 0.0):
        raise ValueError(f"{name}: density must be finite and not negative")
    return density


# ENC of the channel

def enc_terms(frequency, transfer, peak_gain, capacitance,
              current_noise=None, voltage_noise=None, flicker=None, measured=()):
    """ENC of every input noise term through the measured charge transfer, and their root sum of squares.

    frequency (Hz, log-spaced) and transfer |T(f)| (V/C) come from an AC analysis,
    peak_gain G (V/C) from a transient and capacitance C_T (F). The dicts map a
    term's name to S_i (A^2/Hz), S_v (V^2/Hz) or A_f (V^2), one-sided. Each term
    gives ENC^2 = integral of S_out df / (q G)^2. The grid needs about 20 points a
    decade and must reach, at both ends, where f S_out(f) of every term has fallen
    under TAIL_LIMIT of the peak of f S_out(f) of all terms together, or
    ValueError is raised. Terms named in measured were simulated on this grid, and
    the grid's upper end bounds them exactly as it bounds the transistors' .noise
    that they are compared with, so only their lower end is judged.
    """
    frequency, transfer = check_grid(frequency, transfer)
    check_positive(peak_gain, "peak_gain")
    check_positive(capacitance, "capacitance")

    outputs = {
        "parallel": lambda density: parallel_output_noise(frequency, transfer, density),
        "series": lambda density: series_output_noise(transfer, capacitance, density),
        "flicker": lambda density: flicker_output_noise(frequency, transfer, capacitance, density),
    }
    sources = {"parallel": current_noise, "series": voltage_noise, "flicker": flicker}

    densities = {kind: {name: output(density_on_grid(value, frequency, name))
                        for name, value in (sources[kind] or {}).items()}
                 for kind, output in outputs.items()}
    whole = sum((density for kind in densities.values() for density in kind.values()), np.zeros_like(frequency))

    results = {}
    squares = 0.0
    for kind, terms in densities.items():
        results[kind] = {}
        for name, density in terms.items():
            check_tails(frequency, density, f"{kind} term {name}", whole, upper=name not in measured)
            enc = electrons_rms(integrate(frequency, density), peak_gain)
            results[kind][name] = enc
            squares += enc ** 2

    return EncTerms(results["parallel"], results["series"], results["flicker"], math.sqrt(squares))


def shaping_coefficients(frequency, transfer, peak_gain, peaking_time):
    """F_i, F_v and F_f of ENC^2 q^2 = F_i tau_p S_i + F_v C_T^2 S_v / tau_p + F_f C_T^2 A_f for a transfer.

    F_i = integral |T|^2 / (2 pi f)^2 df / (G^2 tau_p), F_v = tau_p integral |T|^2 df / G^2
    and F_f = integral |T|^2 / f df / G^2, all over one-sided densities.
    """
    frequency, transfer = check_grid(frequency, transfer)
    check_positive(peak_gain, "peak_gain")
    check_positive(peaking_time, "peaking_time")

    current = parallel_output_noise(frequency, transfer, 1.0)
    voltage = series_output_noise(transfer, 1.0, 1.0)
    flicker = flicker_output_noise(frequency, transfer, 1.0, 1.0)
    for density, name in ((current, "current"), (voltage, "voltage"), (flicker, "flicker")):
        check_tails(frequency, density, f"{name} weighting")

    gain_squared = peak_gain ** 2
    return ShapingCoefficients(
        integrate(frequency, current) / (gain_squared * peaking_time),
        integrate(frequency, voltage) * peaking_time / gain_squared,
        integrate(frequency, flicker) / gain_squared,
    )


def conventional_enc(peaking_time, capacitance, current_noise, voltage_noise, flicker, coefficients):
    """ENC (e rms) from ENC^2 q^2 = F_i tau_p S_i + F_v C_T^2 S_v / tau_p + F_f C_T^2 A_f."""
    square = (coefficients.current * peaking_time * current_noise
              + coefficients.voltage * capacitance ** 2 * voltage_noise / peaking_time
              + coefficients.flicker * capacitance ** 2 * flicker)
    return math.sqrt(square) / ELEMENTARY_CHARGE


# ideal CR-RC^n shaper

def crrc_transfer(frequency, time_constant, order=2, charge_gain=1.0):
    """|T(f)| of an ideal CSA and CR-RC^n shaper, charge_gain (w tau) / (1 + (w tau)^2)^((n + 1) / 2)."""
    x = 2.0 * math.pi * np.asarray(frequency, dtype=float) * time_constant
    return charge_gain * x / (1.0 + x ** 2) ** ((order + 1) / 2.0)


def crrc_peak_gain(order=2, charge_gain=1.0):
    """Peak of the ideal CR-RC^n response to a unit charge, charge_gain n^n e^-n / n!, at t = n tau."""
    return charge_gain * order ** order * math.exp(-order) / math.factorial(order)


def crrc_coefficients(order=2):
    """Closed forms of F_i, F_v and F_f for an ideal CR-RC^n shaper with tau_p = n tau.

    With x = w tau, G_n = n^n e^-n / n! and B_m = (2m - 1)!! / (2m)!!, the Wallis
    integrals give F_i = B_n / (4 n G_n^2), F_v = B_(n-1) / (8 G_n^2) and
    F_f = 1 / (2 n G_n^2) for one-sided densities. For n = 2 these are
    3 e^4 / 256, e^4 / 64 and e^4 / 16.
    """
    if order < 1:
        raise ValueError("order must be 1 or more")
    peak_squared = crrc_peak_gain(order) ** 2

    def wallis(m):
        return math.comb(2 * m, m) / 4.0 ** m

    return ShapingCoefficients(
        wallis(order) / (4.0 * order * peak_squared),
        wallis(order - 1) / (8.0 * peak_squared),
        1.0 / (2.0 * order * peak_squared),
    )
