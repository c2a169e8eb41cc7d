import cmath
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import stability  # noqa: E402
from tests.python.test_benchlib import EXTRACTED, NETLIST, REFERENCE  # noqa: E402


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def injection_runs(gain, z_driver, z_load):
    """Probe readings of a loop made of a Thevenin driver (-gain times the load voltage,
    behind z_driver) closed through the load impedance z_load."""
    v_load = -1 / (1 + gain + z_driver / z_load)
    common = 1 / (1 / z_load + (1 + gain) / z_driver)
    return v_load, common / z_load


def analytic_margin(dc_gain, pole1, pole2):
    lo, hi = 1.0, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(two_pole(mid, dc_gain, pole1, pole2)) > 1:
            lo = mid
        else:
            hi = mid
    return lo, 180 - math.degrees(math.atan(lo / pole1) + math.atan(lo / pole2))


class LoopGain(unittest.TestCase):

    def test_middlebrook_recovers_the_loaded_loop_gain(self):
        for gain, z_driver, z_load in [(10, 1, 1), (1000, 50e3, 2e3), (3 - 2j, 1e3 + 5e2j, 1e4)]:
            v_load, i_load = injection_runs(gain, z_driver, z_load)
            expected = gain * z_load / (z_driver + z_load)
            self.assertAlmostEqual(abs(stability.loop_gain(v_load, i_load) - expected), 0, delta=1e-9 * abs(expected))

    def test_ideal_driver_gives_the_voltage_loop_gain(self):
        v_load, i_load = injection_runs(250, 1e-6, 1e5)
        self.assertAlmostEqual(abs(stability.loop_gain(v_load, i_load)), 250, delta=0.01)


class Crossover(unittest.TestCase):

    def sweep(self, dc_gain, pole1, pole2, z_driver=2e3, z_load=8e3):
        frequencies = [10 * 10 ** (k / 20) for k in range(161)]
        scale = (z_driver + z_load) / z_load
        gains = []
        for frequency in frequencies:
            v_load, i_load = injection_runs(two_pole(frequency, dc_gain * scale, pole1, pole2), z_driver, z_load)
            gains.append(stability.loop_gain(v_load, i_load))
        return frequencies, gains

    def test_two_pole_loop(self):
        for dc_gain, pole1, pole2 in [(1000, 1e3, 2e6), (200, 1e4, 1e6), (5000, 100, 3e5)]:
            unity, margin = stability.crossover(*self.sweep(dc_gain, pole1, pole2))
            expected_unity, expected_margin = analytic_margin(dc_gain, pole1, pole2)
            self.assertAlmostEqual(margin, expected_margin, delta=0.5)
            self.assertAlmostEqual(unity / expected_unity, 1, delta=0.02)

    def test_twice_the_gain_moves_the_crossover(self):
        _, margin = stability.crossover(*self.sweep(1000, 1e3, 2e6))
        _, doubled = stability.crossover(*self.sweep(2000, 1e3, 2e6))
        self.assertGreater(margin - doubled, 5)

    def test_positive_feedback_is_refused(self):
        frequencies, gains = self.sweep(1000, 1e3, 2e6)
        with self.assertRaises(stability.MeasurementError):
            stability.crossover(frequencies, [-gain for gain in gains])

    def test_loop_without_gain_or_crossover_is_refused(self):
        frequencies = [10, 100, 1000]
        with self.assertRaises(stability.MeasurementError):
            stability.crossover(frequencies, [0.5, 0.2, 0.1])
        with self.assertRaises(stability.MeasurementError):
            stability.crossover(frequencies, [50, 20, 10])
        with self.assertRaises(stability.MeasurementError):
            stability.crossover(frequencies, [50, 20])

    def test_gain_at_a_frequency(self):
        frequencies, gains = self.sweep(1000, 1e3, 2e6, z_driver=1e-9)
        expected = abs(two_pole(225e3, 1000, 1e3, 2e6))
        self.assertAlmostEqual(stability.gain_at(frequencies, gains, 225e3) / expected, 1, delta=0.01)
        with self.assertRaises(stability.MeasurementError):
            stability.gain_at(frequencies, gains, 5e9)


class Worst(unittest.TestCase):

    def test_smallest_margin_in_either_order(self):
        self.assertEqual(stability.worst({"csa": 80.0, "stage1": 61.5}), ("stage1", 61.5))
        self.assertEqual(stability.worst({"stage1": 61.5, "csa": 80.0}), ("stage1", 61.5))

    def test_no_loop_is_an_error(self):
        with self.assertRaises(stability.MeasurementError):
            stability.worst({})


class Sweep(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_complex_columns(self):
        path = self.write(" 1.0e1 2.0 -1.0\n 1.0e2 0.5 0.25\n")
        frequencies, values = stability.read_sweep(path)
        self.assertEqual(frequencies, [10.0, 100.0])
        self.assertEqual(values, [2 - 1j, 0.5 + 0.25j])

    def test_missing_or_garbled_files_fail(self):
        with self.assertRaises(stability.MeasurementError):
            stability.read_sweep("/nonexistent/csa_voltage.txt")
        with self.assertRaises(stability.MeasurementError):
            stability.read_sweep(self.write("1.0 2.0 nan?\n2.0 1.0 0.0\n"))
        with self.assertRaises(stability.MeasurementError):
            stability.read_sweep(self.write("1.0 2.0\n2.0 1.0\n"))
        with self.assertRaises(stability.MeasurementError):
            stability.read_sweep(self.write("1.0 2.0 0.0\n"))


class Probe(unittest.TestCase):

    def test_terminal_moves_behind_the_probe(self):
        text, load = stability.insert_probe(NETLIST, "amp", REFERENCE, 2, "csa")
        self.assertEqual(load, "in_csa")
        lines = text.splitlines()
        self.assertIn("XM1 x1 in_csa vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=480 nf=48 ad=69.6", lines)
        self.assertIn("vprobe_csa in in_csa dc 0 ac 0", lines)
        self.assertIn("iprobe_csa vss in dc 0 ac 0", lines)
        self.assertIn("XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1", lines)

    def test_every_finger_of_a_drawn_device_moves(self):
        text, load = stability.insert_probe(EXTRACTED, "amp", REFERENCE, 2, "csa")
        lines = text.splitlines()
        self.assertIn("X0 x1 in_csa vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10", lines)
        self.assertIn("X1 vdd in_csa x1 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10", lines)
        self.assertIn("X3 x1 out vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10", lines)
        self.assertEqual(sum(line.startswith("vprobe_csa ") for line in lines), 1)

    def test_drain_follows_the_net_in_either_order(self):
        text, load = stability.insert_probe(EXTRACTED, "amp", REFERENCE, 1, "drain")
        lines = text.splitlines()
        self.assertEqual(load, "x1_drain")
        self.assertIn("X0 x1_drain in vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10", lines)
        self.assertIn("X1 vdd in x1_drain vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10", lines)

    def test_unknown_cell_device_or_terminal_fails(self):
        missing = "XM9 x1 nowhere vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1".split()
        for cell, reference, terminal in [("nokit", REFERENCE, 2), ("amp", missing, 2), ("amp", REFERENCE, 6),
                                          ("amp", REFERENCE, 0), ("amp", REFERENCE, 4)]:
            with self.assertRaises(stability.MeasurementError):
                stability.insert_probe(NETLIST, cell, reference, terminal, "loop")


if __name__ == "__main__":
    unittest.main()
