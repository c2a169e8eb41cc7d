import math
import unittest

import numpy as np

from model import decay

ARRIVAL = 1e-6
BASELINE = 0.6418
TIME = np.concatenate([np.linspace(0.0, 0.99e-6, 100), np.linspace(1e-6, 10e-6, 901)])


def step(amplitude, time_constant, rise=50e-9):
    """A step at the arrival that forms with `rise` and returns to the baseline with `time_constant`."""
    elapsed = np.clip(TIME - ARRIVAL, 0.0, None)
    return BASELINE + amplitude * (np.exp(-elapsed / time_constant) - np.exp(-elapsed / rise))


class KnownReturn(unittest.TestCase):

    def test_time_constant_and_step(self):
        fit = decay.fit_decay(TIME, step(-6.6e-3, 1.9e-6), ARRIVAL)
        self.assertAlmostEqual(fit.time_constant / 1.9e-6, 1.0, delta=1e-4)
        self.assertAlmostEqual(fit.amplitude / -6.6e-3, 1.0, delta=1e-3)
        self.assertAlmostEqual(fit.baseline, BASELINE, places=12)
        self.assertLess(fit.misfit, 1e-3)

    def test_either_sign_and_a_longer_return(self):
        for amplitude, time_constant in ((6.6e-3, 1.9e-6), (-6.6e-3, 3.8e-6), (2e-3, 0.95e-6)):
            with self.subTest(amplitude=amplitude, time_constant=time_constant):
                fit = decay.fit_decay(TIME, step(amplitude, time_constant), ARRIVAL)
                self.assertAlmostEqual(fit.time_constant / time_constant, 1.0, delta=1e-3)
                self.assertEqual(math.copysign(1.0, fit.amplitude), math.copysign(1.0, amplitude))

    def test_slow_loop_past_the_baseline_stays_outside_the_span(self):
        # a slow component of the opposite sign pulls the tail past the baseline
        elapsed = np.clip(TIME - ARRIVAL, 0.0, None)
        waveform = step(-6.6e-3, 1.9e-6) + 0.3e-3 * (1.0 - np.exp(-elapsed / 20e-6))
        fit = decay.fit_decay(TIME, waveform, ARRIVAL)
        self.assertAlmostEqual(fit.time_constant / 1.9e-6, 1.0, delta=0.05)


class Refused(unittest.TestCase):

    def test_garbled_waveform(self):
        waveform = step(-6.6e-3, 1.9e-6)
        with self.assertRaises(ValueError):
            decay.fit_decay(TIME[:-1], waveform, ARRIVAL)
        with self.assertRaises(ValueError):
            decay.fit_decay(TIME[::-1], waveform, ARRIVAL)
        broken = waveform.copy()
        broken[300] = np.nan
        with self.assertRaises(ValueError):
            decay.fit_decay(TIME, broken, ARRIVAL)
        with self.assertRaises(ValueError):
            decay.fit_decay(["a"] * TIME.size, waveform, ARRIVAL)

    def test_no_baseline_or_no_return(self):
        waveform = step(-6.6e-3, 1.9e-6)
        with self.assertRaises(ValueError):
            decay.fit_decay(TIME, waveform, 0.0)
        with self.assertRaises(ValueError):
            decay.fit_decay(TIME, np.full(TIME.size, BASELINE), ARRIVAL)
        with self.assertRaises(ValueError):
            decay.fit_decay(TIME, step(-6.6e-3, 100e-6), ARRIVAL)

    def test_bad_span(self):
        waveform = step(-6.6e-3, 1.9e-6)
        for span in ((0.2, 0.8), (1.2, 0.2), (0.8, 0.0), None):
            with self.subTest(span=span), self.assertRaises(ValueError):
                decay.fit_decay(TIME, waveform, ARRIVAL, span)


if __name__ == "__main__":
    unittest.main()
