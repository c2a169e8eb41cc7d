import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "runs"))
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


if __name__ == "__main__":
    unittest.main()
