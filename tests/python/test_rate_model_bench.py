import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import rate_model  # noqa: E402
from benchlib import MeasurementError  # noqa: E402
from tests.python.test_rate_count import channel, printed_figures  # noqa: E402

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
TRAIN = os.path.join(ROOT, "benches", "rate_train.csv")
LOG = """v(pad) = 7.000e-01
v(xchannel.vinr) = 7.000e-01
v(xchannel.out) = 5.500e-01
v(xchannel.sh) = 1.000e+00
v(vbl) = 1.000e+00
v(xchannel.gate) = 1.0e-04
v(hit) = 2.0e-04
v(vdd) = 1.8
noise_total = 4.0e-04
"""


def holder_transfer(frequency, time_constant):
    x = 2 * math.pi * frequency * time_constant
    return 1.7e9 * x / np.sqrt(1 + x ** 2) / (1 + (frequency / 300e3) ** 2) ** 1.5


class TimeConstant(unittest.TestCase):

    def test_corner_of_a_one_pole_high_pass(self):
        frequency = np.geomspace(0.01, 10e6, 181)
        for time_constant in (0.5e-3, 2e-3):
            found = rate_model.holder_time_constant(frequency, holder_transfer(frequency, time_constant))
            self.assertAlmostEqual(found / time_constant, 1.0, delta=0.02)

    def test_transfer_without_plateau_fails(self):
        frequency = np.geomspace(0.01, 10e6, 181)
        with self.assertRaises(MeasurementError):
            rate_model.holder_time_constant(frequency, holder_transfer(frequency, 20e-6))

    def test_sweep_that_stays_on_the_plateau_fails(self):
        frequency = np.geomspace(1e3, 10e6, 81)
        with self.assertRaises(MeasurementError):
            rate_model.holder_time_constant(frequency, holder_transfer(frequency, 1e-3))


class Analysis(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        frequency = np.geomspace(0.01, 10e6, 181)
        np.savetxt(os.path.join(self.folder, "holder_transfer.txt"),
                   np.column_stack([frequency, holder_transfer(frequency, 1e-3)]))
        frequency = np.geomspace(10.0, 100e6, 141)
        np.savetxt(os.path.join(self.folder, "output_noise.txt"), np.column_stack([frequency, np.full(141, 1e-18)]))
        np.savetxt(os.path.join(self.folder, "rate_gate.txt"), channel(TRAIN, False, end=50e-6))
        np.savetxt(os.path.join(self.folder, "rate_blr.txt"), channel(TRAIN, True, end=50e-6, switch=0.0))
        self.settings = {"count_rates": np.geomspace(5e3, 1e6, 9), "count_hits": 400,
                         "level_rates": (0.0, 100e3), "duration": 0.4e-3}

    def run_analysis(self, log=LOG):
        return printed_figures(rate_model.analyse, ROOT, self.folder, log, self.settings)

    def test_figures_and_curves(self):
        values = self.run_analysis()
        self.assertAlmostEqual(values["holder_tau_us"], 1000.0, delta=20.0)
        self.assertAlmostEqual(values["output_noise_mv"], 20.0, delta=0.01)
        self.assertAlmostEqual(values["restore_delay_us"], 0.72, delta=0.02)
        self.assertAlmostEqual(values["quiet_us"], 1.0, delta=0.02)
        # the gate mode sits near the paralyzable counter, the restore mode well above it
        self.assertAlmostEqual(values["rate_10pct_gate_khz"] / values["rate_10pct_paralyzable_khz"], 1.0, delta=0.3)
        self.assertGreater(values["rate_10pct_blr_khz"], 1.3 * values["rate_10pct_gate_khz"])
        # the holder sees the ramp ahead of the crossing and the tail after the gate
        self.assertGreater(values["level_gate_signed_mv"], 1.0)
        self.assertLess(values["level_gate_signed_mv"], 10.0)
        self.assertLess(values["level_blr_mv"], values["level_gate_mv"])
        with open(os.path.join(self.folder, "rate_counted.csv")) as handle:
            self.assertEqual(handle.readline().strip(), "true_rate_hz,counted_gate_hz,counted_blr_hz,paralyzable_hz")
            self.assertEqual(len(handle.readlines()), 9)
        with open(os.path.join(self.folder, "rate_level.csv")) as handle:
            self.assertEqual(len(handle.readlines()), 3)

    def test_gate_set_at_the_operating_point_fails(self):
        with self.assertRaises(MeasurementError):
            self.run_analysis(LOG.replace("v(xchannel.gate) = 1.0e-04", "v(xchannel.gate) = 1.8"))

    def test_missing_waveform_fails(self):
        os.remove(os.path.join(self.folder, "rate_blr.txt"))
        with self.assertRaises(MeasurementError):
            self.run_analysis()

    def test_garbled_spectrum_fails(self):
        with open(os.path.join(self.folder, "output_noise.txt"), "w") as handle:
            handle.write("1e3 x\n")
        with self.assertRaises(MeasurementError):
            self.run_analysis()


if __name__ == "__main__":
    unittest.main()
