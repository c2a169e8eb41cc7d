from typing import NamedTuple

import numpy as np

LEAST_POINTS = 10


class Decay(NamedTuple):
    time_constant: float
    amplitude: float
    baseline: float
    misfit: float
    start: float
    end: float


def check_waveform(time, voltage):
    try:
        time = np.asarray(time, dtype=float)
        voltage = np.asarray(voltage, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("time and voltage must be numeric") from None
    if time.ndim != 1 or time.shape != voltage.shape:
        raise ValueError("time and voltage must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("time or voltage is not finite")
    if np.any(np.diff(time) <= 0.0):
        raise ValueError("time must be strictly increasing")
    return time, voltage


def fit_decay(time, voltage, arrival, span=(0.8, 0.2)):
    """Time constant of a step's exponential return, v = v_0 + A exp(-(t - arrival) / tau).

    The baseline v_0 is the time average of the waveform before the arrival. The
    return is fitted where the excursion |v - v_0| has fallen from span[0] to
    span[1] of its peak, after the peak: earlier the step is still forming, and
    later a slow loop that follows the output can pull it past its baseline.
    The fit is a straight line through ln |v - v_0|, weighted by (v - v_0)^2. A is
    the return extrapolated to the arrival, and misfit is the rms of the relative
    difference between the waveform and the fitted return inside the span, and
    start and end bound the span in seconds after the arrival.
    """
    time, voltage = check_waveform(time, voltage)
    try:
        upper, lower = (float(value) for value in span)
    except (TypeError, ValueError):
        raise ValueError("span must be an (upper, lower) pair of fractions") from None
    if not 0.0 < lower < upper < 1.0:
        raise ValueError("span must hold two fractions of the peak, the upper first")

    before = time < arrival
    if np.count_nonzero(before) < 2:
        raise ValueError("fewer than two points before the arrival for the baseline")
    baseline = float(np.trapezoid(voltage[before], time[before]) / np.ptp(time[before]))

    after = ~before
    excursion = voltage[after] - baseline
    elapsed = time[after] - arrival
    if excursion.size == 0 or not np.any(excursion != 0.0):
        raise ValueError("the waveform never leaves its baseline after the arrival")
    peak = int(np.argmax(np.abs(excursion)))
    sign = np.sign(excursion[peak])
    size = np.abs(excursion[peak])
    falling = sign * excursion[peak:]
    below_upper = np.flatnonzero(falling <= upper * size)
    below_lower = np.flatnonzero(falling <= lower * size)
    if below_lower.size == 0:
        raise ValueError(f"the waveform does not fall to {lower:g} of its peak before it ends")
    first, last = peak + below_upper[0], peak + below_lower[0]
    elapsed, excursion = elapsed[first:last + 1], excursion[first:last + 1]
    if elapsed.size < LEAST_POINTS:
        raise ValueError(f"fewer than {LEAST_POINTS} points between {upper:g} and {lower:g} of the peak")
    if np.any(np.sign(excursion) != sign):
        raise ValueError("the waveform crosses its baseline inside the span")

    # weighted straight line through ln |v - v_0|
    weights = np.sqrt(excursion ** 2)
    design = np.column_stack([np.ones(elapsed.size), elapsed]) * weights[:, None]
    (intercept, slope), *_ = np.linalg.lstsq(design, np.log(np.abs(excursion)) * weights, rcond=None)
    if not slope < 0.0:
        raise ValueError("the waveform does not return toward its baseline")

    time_constant = -1.0 / slope
    amplitude = sign * np.exp(intercept)
    fitted = amplitude * np.exp(-elapsed / time_constant)
    misfit = float(np.sqrt(np.mean((excursion / fitted - 1.0) ** 2)))
    return Decay(float(time_constant), float(amplitude), baseline, misfit, float(elapsed[0]), float(elapsed[-1]))
