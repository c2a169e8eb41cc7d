import contextlib
import io
import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import rate_count  # noqa: E402
from benchlib import MeasurementError  # noqa: E402
from model import rate  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "rate")
TRAIN = os.path.join(CASES, "train_short.csv")
SUPPLY = 1.8
STEP = 5e-9
TAU = 0.5e-6
PEAKS = {4000.0: 0.165, 8000.0: 0.330, 10000.0: 0.415}
THRESHOLD = 0.09
STRETCHER = rate.Stretcher(quiet=1.0e-6, delay=0.72e-6, width=0.41e-6)


def crrc2(peak, samples):
    x = np.arange(samples) * STEP / TAU
    return peak * x ** 2 * np.exp(-x) / (4.0 * math.exp(-2.0))


def mask(intervals, time):
    flags = np.zeros(time.size, dtype=bool)
    for start, end in np.asarray(intervals).reshape(-1, 2):
        flags |= (time >= start) & (time < end)
    return flags


def channel(train, restore, end=115e-6, drop=None, switch=50e-6):
    """wrdata columns of an ideal channel: CR-RC2 pulses, a comparator at 90 mV and the stretcher's rules.

    In the restore mode the restore is on from switch, as the deck switches it after the isolated hits.
    """
    table = rate_count.read_train(train)
    lines = sorted(PEAKS)
    shapes = [crrc2(PEAKS[line], int(14e-6 / STEP)) for line in lines]
    kinds = np.array([lines.index(energy) for energy in table["energy_ev"]])
    time = np.arange(0.0, end, STEP)
    columns = []
    for on in (False, restore):
        found = rate.events(table["time_s"], kinds, shapes, STEP, THRESHOLD, THRESHOLD, STRETCHER, on)
        if on:
            depth = rate.restored_depth(table["time_s"], kinds, shapes, STEP, found.restores, time.size)
        else:
            depth = rate.superpose(table["time_s"], kinds, shapes, STEP, 0.0, time.size)
        hit = rate.comparator(depth, THRESHOLD, THRESHOLD)
        if drop is not None:
            index = int(np.searchsorted(time, found.edges[drop]))
            hit[index:index + int(np.argmin(hit[index:]))] = False
        columns.append([1.0 - depth, SUPPLY * hit, SUPPLY * mask(found.gates, time), SUPPLY * mask(found.restores, time)])
    later = time >= switch
    merged = [np.where(later, after, before) for before, after in zip(*columns)]
    return np.column_stack([value for column in merged for value in (time, column)])


def printed_figures(function, *arguments):
    """The figures that a bench function prints as name = value."""
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        function(*arguments)
    values = {}
    for line in output.getvalue().splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            values[name.strip()] = float(value)
    return values


def run_count(folder, restore, train=TRAIN):
    return printed_figures(rate_count.count, folder, train, restore, SUPPLY)


class Count(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def write(self, name, data):
        np.savetxt(os.path.join(self.folder, name), data)

    def test_ideal_channel_counts_every_edge(self):
        self.write("rate_wave.txt", channel(TRAIN, False))
        values = run_count(self.folder, False)
        self.assertEqual(values["count_error"], 0)
        self.assertEqual(values["gates_off"], 0)
        self.assertEqual(values["restores_measured"], 0)
        # the two pile-ups give one edge each: 3 isolated and 5 in the train
        self.assertEqual(values["edges_measured"], 8)
        self.assertAlmostEqual(values["quiet_us"], 1.0, delta=0.02)
        self.assertAlmostEqual(values["trip_mv"], 90.0, delta=1.0)

    def test_restore_mode_counts_every_edge(self):
        self.write("rate_wave.txt", channel(TRAIN, True))
        values = run_count(self.folder, True)
        self.assertEqual(values["count_error"], 0)
        self.assertEqual(values["gates_off"], 0)
        self.assertEqual(values["restores_off"], 0)
        self.assertEqual(values["restores_measured"], values["restores_predicted"])
        # each second hit of a pile-up now arrives after the restore and has an edge of its own
        self.assertEqual(values["edges_measured"], 10)
        self.assertAlmostEqual(values["restore_delay_us"], 0.72, delta=0.02)
        self.assertAlmostEqual(values["restore_width_us"], 0.41, delta=0.02)
        self.assertLess(values["tot_10kev_us"], 1.0)
        self.assertGreater(values["tot_10kev_us"], 0.7)

    def test_missed_edge_counts(self):
        self.write("rate_wave.txt", channel(TRAIN, False, drop=4))
        values = run_count(self.folder, False)
        self.assertEqual(values["edges_missed"], 1)
        self.assertEqual(values["count_error"], 1)

    def test_restore_mode_needs_the_whole_pulses(self):
        self.write("rate_wave.txt", channel(TRAIN, True, switch=0.0))
        with self.assertRaises(MeasurementError):
            run_count(self.folder, True)

    def test_restore_mode_needs_restores(self):
        self.write("rate_wave.txt", channel(TRAIN, False))
        with self.assertRaises(MeasurementError):
            run_count(self.folder, True)

    def test_missing_waveform_fails(self):
        with self.assertRaises(MeasurementError):
            run_count(self.folder, False)

    def test_garbled_waveform_fails(self):
        for name in ("wave_garbled.txt", "wave_columns.txt"):
            with self.assertRaises(MeasurementError):
                rate_count.read_waves(os.path.join(CASES, name))

    def test_missing_or_garbled_train_fails(self):
        self.write("rate_wave.txt", channel(TRAIN, False))
        for name in ("train_garbled.csv", "train_header.csv", "nothing.csv"):
            with self.assertRaises(MeasurementError):
                run_count(self.folder, False, os.path.join(CASES, name))

    def test_isolated_hit_without_edge_fails(self):
        data = channel(TRAIN, False)
        data[(data[:, 0] > 19e-6) & (data[:, 0] < 30e-6), 3] = 0.0
        self.write("rate_wave.txt", data)
        with self.assertRaises(MeasurementError):
            run_count(self.folder, False)


class Restores(unittest.TestCase):

    def test_isolated_values_must_agree(self):
        self.assertAlmostEqual(rate_count.agreeing([0.72e-6, 0.73e-6, 0.725e-6], "delays"), 0.725e-6, delta=1e-12)
        for values in ([0.011e-6, 0.44e-6, 0.43e-6], [0.44e-6, 0.43e-6, 0.011e-6]):
            with self.assertRaises(MeasurementError):
                rate_count.agreeing(values, "widths")

    def test_restore_off_the_median_is_listed(self):
        time = np.arange(0.0, 50e-6, STEP)
        gates = [(1e-6, 4e-6), (11e-6, 14e-6), (21e-6, 24e-6), (31e-6, 34e-6), (41e-6, 44e-6)]
        restores = [(1.72e-6, 2.13e-6), (12.5e-6, 12.91e-6), (21.72e-6, 21.73e-6), (31.72e-6, 32.13e-6),
                    (41.72e-6, 42.13e-6)]
        waves = {"time": time, "gate": SUPPLY * mask(gates, time), "blr": SUPPLY * mask(restores, time)}
        rows = rate_count.train_restores(waves, SUPPLY)
        self.assertEqual(len(rows), 5)
        delay, width, off = rate_count.restore_timing(rows)
        self.assertAlmostEqual(delay, 0.72e-6, delta=2 * STEP)
        self.assertAlmostEqual(width, 0.41e-6, delta=2 * STEP)
        np.testing.assert_allclose(off, [12.5e-6, 21.72e-6], atol=2 * STEP)
        # the median holds whichever restores come first
        delay, width, off = rate_count.restore_timing(rows[::-1])
        self.assertAlmostEqual(delay, 0.72e-6, delta=2 * STEP)
        self.assertEqual(len(off), 2)

    def test_too_few_restores_fail(self):
        with self.assertRaises(MeasurementError):
            rate_count.restore_timing(np.array([[1e-6, 0.72e-6, 0.41e-6]]))


class Gates(unittest.TestCase):

    def test_gate_ending_early_is_listed(self):
        rises, falls = np.array([1e-6, 11e-6]), np.array([4e-6, 11.7e-6])
        self.assertEqual(rate_count.gates_off([(1.05e-6, 4.1e-6), (11e-6, 14e-6)], rises, falls), [11e-6])
        self.assertEqual(rate_count.gates_off([(11e-6, 14e-6), (1.05e-6, 4.1e-6)], rises, falls), [11e-6])

    def test_gate_never_set_is_listed(self):
        self.assertEqual(rate_count.gates_off([(5e-6, 8e-6)], np.array([1e-6]), np.array([4e-6])), [5e-6])


class Match(unittest.TestCase):

    def test_missed_and_extra(self):
        missed, extra = rate_count.match([1e-6, 5e-6, 9e-6], [1.05e-6, 7e-6, 9.1e-6])
        self.assertEqual(missed, [5e-6])
        self.assertEqual(extra, [7e-6])

    def test_order_of_either_list_does_not_matter(self):
        self.assertEqual(rate_count.match([9e-6, 1e-6], [1e-6, 9e-6, 4e-6]), ([], [4e-6]))
        self.assertEqual(rate_count.match([1e-6, 9e-6], [4e-6, 9e-6, 1e-6]), ([], [4e-6]))

    def test_far_edge_is_both_missed_and_extra(self):
        self.assertEqual(rate_count.match([1e-6], [1.5e-6]), ([1e-6], [1.5e-6]))


class Timers(unittest.TestCase):

    def isolated(self, hit_fall, restore_end):
        time = np.arange(0.0, 20e-6, STEP)
        arrival = 5e-6
        sh = 1.0 - np.concatenate([np.zeros(1000), crrc2(0.33, time.size - 1000)])
        hit = (time > arrival + 0.3e-6) & (time < arrival + hit_fall)
        blr = (time > arrival + 1.0e-6) & (time < arrival + restore_end)
        gate = (time > arrival + 0.3e-6) & (time < arrival + max(hit_fall, restore_end) + 1e-6)
        columns = [sh, SUPPLY * hit, SUPPLY * gate, SUPPLY * blr]
        waves = {"time": time, **{name: column for name, column in zip(rate_count.SIGNALS, columns)}}
        return rate_count.Isolated(waves, [arrival], SUPPLY)

    def test_quiet_runs_from_the_later_of_hit_and_restore(self):
        self.assertAlmostEqual(self.isolated(2.0e-6, 3.0e-6).quiet()[0], 1e-6, delta=2 * STEP)
        self.assertAlmostEqual(self.isolated(3.0e-6, 2.0e-6).quiet()[0], 1e-6, delta=2 * STEP)


class Unjudged(unittest.TestCase):

    RESTORES = [(10e-6, 10.4e-6), (30e-6, 30.4e-6)]

    def test_edge_after_a_restore_with_a_hit_is_not_judged(self):
        kept, hits = rate_count.unjudged([11e-6], [9.2e-6, 10.2e-6], self.RESTORES, 2.6e-6)
        self.assertEqual((kept, hits), ([], 1))

    def test_edge_after_a_restore_without_a_hit_is_judged(self):
        kept, hits = rate_count.unjudged([31e-6], [9.2e-6, 10.2e-6], self.RESTORES, 2.6e-6)
        self.assertEqual((kept, hits), ([31e-6], 1))

    def test_edge_beyond_the_window_is_judged(self):
        kept, _ = rate_count.unjudged([14e-6], [10.2e-6], self.RESTORES, 2.6e-6)
        self.assertEqual(kept, [14e-6])


if __name__ == "__main__":
    unittest.main()
