import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "runs"))
import stability  # noqa: E402
import stability_leakage  # noqa: E402
from benchlib import MeasurementError  # noqa: E402

LOG = ("v(pad) = 7.975082e-01\n"
       "v(xchannel.out) = 6.419977e-01\n"
       "@ileak[dc] = 1.000000e-10\n")


class Leakage(unittest.TestCase):

    def test_the_requested_leakage_passes(self):
        self.assertAlmostEqual(stability_leakage.check_leakage(LOG, 1e-10), 1e-10)
        self.assertAlmostEqual(stability_leakage.check_leakage(LOG, None), 1e-10)
        self.assertEqual(stability_leakage.check_leakage("@ileak[dc] = 0.000000e+00\n", 0.0), 0.0)

    def test_another_leakage_fails(self):
        for requested in (2e-10, 5e-11, 0.0, -1e-10):
            with self.assertRaises(MeasurementError):
                stability_leakage.check_leakage(LOG, requested)

    def test_missing_or_garbled_leakage_fails(self):
        with self.assertRaises(MeasurementError):
            stability_leakage.check_leakage("v(pad) = 0.8\n", 1e-10)
        with self.assertRaises(MeasurementError):
            stability_leakage.check_leakage("@ileak[dc] = none\n", 1e-10)


class Levels(unittest.TestCase):

    def test_levels_are_read(self):
        levels = stability_leakage.printed_levels(LOG)
        self.assertAlmostEqual(levels["v(pad)"] - levels["v(xchannel.out)"], 0.1555105)

    def test_garbled_level_fails(self):
        with self.assertRaises(MeasurementError):
            stability_leakage.printed_levels("v(pad) = abc\n")


def turned_sweep(turn):
    """A two-pole loop, times an all-pass whose poles sit in the right half plane at 100 Hz
    (its phase climbs by a full turn) where turn is set."""
    frequencies = [10 ** (k / 20) for k in range(0, 181)]
    gains = []
    for frequency in frequencies:
        s = 1j * frequency
        loop = 1e4 / ((1 + s / 1e2) * (1 + s / 1e7))
        if turn:
            ratio, damping = s / 1e2, 0.5
            loop *= (1 + damping * ratio + ratio ** 2) / (1 - damping * ratio + ratio ** 2)
        gains.append(loop)
    return frequencies, gains


class Turned(unittest.TestCase):

    def test_full_turn_is_read_modulo_360(self):
        unity, margin, turned = stability_leakage.turned_crossover(*turned_sweep(True))
        plain_unity, plain_margin = stability.crossover(*turned_sweep(False))
        self.assertTrue(turned)
        self.assertAlmostEqual(unity / plain_unity, 1, places=3)
        self.assertAlmostEqual(margin, plain_margin, delta=1)

    def test_plain_loop_is_judged_as_the_bench_judges_it(self):
        unity, margin, turned = stability_leakage.turned_crossover(*turned_sweep(False))
        self.assertFalse(turned)
        self.assertEqual((unity, margin), stability.crossover(*turned_sweep(False)))

    def test_positive_loop_is_still_refused(self):
        frequencies, gains = turned_sweep(True)
        with self.assertRaises(MeasurementError):
            stability_leakage.turned_crossover(frequencies, [-gain for gain in gains])


if __name__ == "__main__":
    unittest.main()
