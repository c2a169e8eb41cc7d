import math
import unittest

import numpy as np

from model import rate

STEP = 10e-9
TAU = 0.5e-6
GRID = np.arange(0.0, 14e-6, STEP)


def crrc2(peak):
    """CR-RC2 pulse of the given peak depth (V), 0.5 us constants."""
    x = GRID / TAU
    return peak * x ** 2 * np.exp(-x) / (4.0 * math.exp(-2.0))


SHAPES = [crrc2(0.165), crrc2(0.330), crrc2(0.415)]
TRIP = RELEASE = 0.09
STRETCHER = rate.Stretcher(quiet=1.0e-6, delay=0.72e-6, width=0.41e-6, longest=8.0e-6)


def over(shape, level=TRIP):
    above = np.flatnonzero(shape > level)
    return above[0] * STEP, above[-1] * STEP


class Paralyzable(unittest.TestCase):

    def test_counted_rate(self):
        self.assertAlmostEqual(rate.paralyzable_counted(1e5, 2e-6), 1e5 * math.exp(-0.2), delta=0.01)

    def test_counted_rate_peaks_at_one_over_tau(self):
        rates = np.linspace(1e5, 8e5, 701)
        counted = rate.paralyzable_counted(rates, 2.37e-6)
        self.assertAlmostEqual(rates[np.argmax(counted)], 1 / 2.37e-6, delta=1e3)

    def test_rate_at_ten_percent(self):
        self.assertAlmostEqual(rate.paralyzable_rate(0.1, 2.37e-6), 44456.0, delta=1.0)

    def test_bad_loss_fails(self):
        for loss in (0.0, 1.0, -0.1):
            with self.assertRaises(ValueError):
                rate.paralyzable_rate(loss, 2e-6)

    def test_rate_at_loss_reads_the_paralyzable_curve(self):
        rates = np.geomspace(1e3, 1e6, 61)
        counted = rate.paralyzable_counted(rates, 2.37e-6)
        self.assertAlmostEqual(rate.rate_at_loss(rates, counted), 44456.0, delta=300.0)

    def test_rate_at_loss_needs_a_crossing(self):
        rates = np.geomspace(1e2, 1e3, 5)
        with self.assertRaises(ValueError):
            rate.rate_at_loss(rates, rate.paralyzable_counted(rates, 2.37e-6))


class Comparator(unittest.TestCase):

    def test_hysteresis(self):
        depth = np.array([0.0, 0.1, 0.08, 0.095, 0.07, 0.085, 0.1])
        hit = rate.comparator(depth, 0.09, 0.08)
        self.assertEqual(hit.tolist(), [False, True, True, True, False, False, True])

    def test_initial_state_holds_until_decided(self):
        self.assertEqual(rate.comparator([0.085, 0.085, 0.05], 0.09, 0.08, high=True).tolist(), [True, True, False])

    def test_trip_under_release_fails(self):
        with self.assertRaises(ValueError):
            rate.comparator([0.0, 0.1], 0.08, 0.09)

    def test_runs(self):
        flags = np.array([1, 1, 0, 1, 1, 1, 0, 1], dtype=bool)
        self.assertEqual(rate.longest_run(flags), 3)
        self.assertEqual(rate.run_end(flags, 3), 5)
        self.assertIsNone(rate.run_end(flags, 4))


class Events(unittest.TestCase):

    def test_isolated_hits_give_one_edge_each(self):
        times = [2e-6, 20e-6, 40e-6]
        found = rate.events(times, [0, 1, 2], SHAPES, STEP, TRIP, RELEASE, STRETCHER)
        self.assertEqual(found.edges.size, 3)
        for time, kind, edge in zip(times, [0, 1, 2], found.edges):
            self.assertAlmostEqual(edge, time + over(SHAPES[kind])[0], delta=2 * STEP)

    def test_gate_lasts_the_quiet_time_after_hit_falls(self):
        found = rate.events([2e-6], [1], SHAPES, STEP, TRIP, RELEASE, STRETCHER)
        start, end = over(SHAPES[1])
        self.assertAlmostEqual(found.gates[0, 0], 2e-6 + start, delta=2 * STEP)
        self.assertAlmostEqual(found.gates[0, 1], 2e-6 + end + STRETCHER.quiet, delta=3 * STEP)

    def test_two_hits_inside_the_time_over_threshold_give_one_edge(self):
        start, end = over(SHAPES[1])
        found = rate.events([2e-6, 2e-6 + 0.5 * (end - start)], [1, 1], SHAPES, STEP, TRIP, RELEASE, STRETCHER)
        self.assertEqual(found.edges.size, 1)

    def test_order_of_arrivals_does_not_matter(self):
        times, kinds = [30e-6, 2e-6, 3.5e-6, 12e-6], [2, 1, 0, 1]
        forward = rate.events(times, kinds, SHAPES, STEP, TRIP, RELEASE, STRETCHER, restore=True)
        backward = rate.events(times[::-1], kinds[::-1], SHAPES, STEP, TRIP, RELEASE, STRETCHER, restore=True)
        np.testing.assert_allclose(forward.edges, backward.edges)
        np.testing.assert_allclose(forward.gates, backward.gates)

    def test_restore_cuts_the_pulse(self):
        found = rate.events([2e-6], [2], SHAPES, STEP, TRIP, RELEASE, STRETCHER, restore=True)
        edge = found.edges[0]
        self.assertEqual(found.restores.shape, (1, 2))
        self.assertAlmostEqual(found.restores[0, 0] - edge, STRETCHER.delay, delta=2 * STEP)
        self.assertAlmostEqual(found.restores[0, 1] - found.restores[0, 0], STRETCHER.width, delta=2 * STEP)
        # hit fell at the restore's start, so G ends the quiet time after the restore
        self.assertAlmostEqual(found.gates[0, 1], found.restores[0, 1] + STRETCHER.quiet, delta=3 * STEP)

    def test_hit_during_a_restore_is_lost(self):
        first = 2e-6
        edge = first + over(SHAPES[2])[0]
        during = edge + STRETCHER.delay + 0.1e-6
        lost = rate.events([first, during], [2, 2], SHAPES, STEP, TRIP, RELEASE, STRETCHER, restore=True)
        self.assertEqual(lost.edges.size, 1)
        after = edge + STRETCHER.delay + STRETCHER.width + 0.1e-6
        kept = rate.events([first, after], [2, 2], SHAPES, STEP, TRIP, RELEASE, STRETCHER, restore=True)
        self.assertEqual(kept.edges.size, 2)
        self.assertEqual(kept.restores.shape[0], 1)
        # without the restore the same second hit falls inside the first's time over threshold
        self.assertEqual(rate.events([first, after], [2, 2], SHAPES, STEP, TRIP, RELEASE, STRETCHER).edges.size, 1)

    def test_gate_rearms_only_after_the_quiet_time(self):
        start, end = over(SHAPES[1])
        for wait, gates in ((0.5, 1), (1.5, 2)):
            found = rate.events([2e-6, 2e-6 + end + wait * STRETCHER.quiet], [1, 1], SHAPES, STEP, TRIP, RELEASE,
                                STRETCHER)
            self.assertEqual(found.edges.size, 2)
            self.assertEqual(found.gates.shape[0], gates)

    def test_restore_rearms_only_after_the_quiet_time(self):
        first = rate.events([2e-6], [1], SHAPES, STEP, TRIP, RELEASE, STRETCHER, restore=True)
        released = first.restores[0, 1]
        for wait, restores in ((0.3, 1), (1.5, 2)):
            found = rate.events([2e-6, released + wait * STRETCHER.quiet], [1, 1], SHAPES, STEP, TRIP, RELEASE,
                                STRETCHER, restore=True)
            self.assertEqual(found.edges.size, 2)
            self.assertEqual(found.restores.shape[0], restores)
            self.assertEqual(found.gates.shape[0], restores)

    def test_longest_gate_ends_a_stuck_hit(self):
        stuck = np.full(int(20e-6 / STEP), 0.2)
        found = rate.events([1e-6], [0], [stuck], STEP, TRIP, RELEASE, STRETCHER)
        self.assertEqual(found.edges.size, 1)
        self.assertAlmostEqual(found.gates[0, 1] - found.gates[0, 0], STRETCHER.longest, delta=2 * STEP)

    def test_longest_gate_follows_the_quiet_time(self):
        stretcher = rate.with_quiet(1.2e-6)
        self.assertAlmostEqual(stretcher.longest, 9.6e-6, delta=1e-12)
        self.assertAlmostEqual(stretcher.quiet, 1.2e-6, delta=1e-15)
        self.assertEqual(stretcher.delay, rate.Stretcher().delay)

    def test_kind_without_shape_fails(self):
        with self.assertRaises(ValueError):
            rate.events([1e-6], [3], SHAPES, STEP, TRIP, RELEASE)


class CountedRate(unittest.TestCase):

    def test_low_rate_counts_nearly_every_hit(self):
        counted = rate.counted_rates([1e3], SHAPES, [1, 1, 1], STEP, TRIP, RELEASE, STRETCHER, hits=500)
        self.assertGreater(counted[0], 0.99e3)
        self.assertLessEqual(counted[0], 1e3)

    def test_gate_mode_is_close_to_paralyzable(self):
        start, end = over(SHAPES[1])
        rates = np.array([20e3, 50e3])
        counted = rate.counted_rates(rates, [SHAPES[1]], [1], STEP, TRIP, RELEASE, STRETCHER, hits=3000)
        np.testing.assert_allclose(counted, rate.paralyzable_counted(rates, end - start), rtol=0.03)

    def test_restore_counts_more_at_high_rate(self):
        rates = [200e3]
        gate = rate.counted_rates(rates, SHAPES, [1, 1, 1], STEP, TRIP, RELEASE, STRETCHER, hits=1000)
        restore = rate.counted_rates(rates, SHAPES, [1, 1, 1], STEP, TRIP, RELEASE, STRETCHER, restore=True, hits=1000)
        self.assertGreater(restore[0], 1.2 * gate[0])


class Noise(unittest.TestCase):

    def test_variance_is_the_integral_of_the_spectrum(self):
        frequency = np.geomspace(10.0, 100e6, 161)
        x = 2 * math.pi * frequency * TAU
        psd = 1e-9 * x ** 2 / (1 + x ** 2) ** 3
        expected = float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(frequency)))
        noise = rate.gaussian_noise(frequency, psd, STEP, 2 ** 20, 5)
        self.assertAlmostEqual(float(np.var(noise)) / expected, 1.0, delta=0.05)

    def test_seeded(self):
        frequency = np.array([1e3, 1e6])
        psd = np.array([1e-12, 1e-12])
        np.testing.assert_array_equal(rate.gaussian_noise(frequency, psd, STEP, 4096, 3),
                                      rate.gaussian_noise(frequency, psd, STEP, 4096, 3))

    def test_bad_spectrum_fails(self):
        with self.assertRaises(ValueError):
            rate.gaussian_noise([1e3, 1e2], [1e-12, 1e-12], STEP, 4096, 3)
        with self.assertRaises(ValueError):
            rate.gaussian_noise([1e3, 1e4], [1e-12, np.nan], STEP, 4096, 3)


class Holder(unittest.TestCase):

    def test_integrator_settles_with_its_time_constant(self):
        samples = 20000
        level = rate.gated_integrator(np.full(samples, 0.01), np.zeros(samples, dtype=bool), STEP, 50e-6)
        self.assertAlmostEqual(level[5000], 0.01 * (1 - math.exp(-5000 * STEP / 50e-6)), delta=1e-5)

    def test_integrator_holds_in_the_gate(self):
        gate = np.zeros(2000, dtype=bool)
        gate[1000:] = True
        level = rate.gated_integrator(np.full(2000, 0.01), gate, STEP, 10e-6, level=0.002)
        self.assertAlmostEqual(level[-1], level[999] + (0.01 - level[999]) * STEP / 10e-6, delta=1e-9)
        self.assertLess(level[999], 0.01)

    def test_level_under_the_threshold_is_rate_times_area(self):
        # pulses under the threshold are never gated, so the level is r times their area
        shape = np.full(100, 0.02)
        result = rate.holder_level(200e3, shape, STEP, TRIP, RELEASE, 20e-6, STRETCHER, duration=4e-3)
        self.assertAlmostEqual(result.rate / 200e3, 1.0, delta=0.15)
        self.assertAlmostEqual(result.mean / (result.rate * 0.02 * 1e-6), 1.0, delta=0.04)
        self.assertEqual(result.gated_share, 0.0)

    def test_gate_leaves_the_area_ahead_of_the_crossing(self):
        # 0.2 V in 1 us, 1 us flat, back in 1 us: only the ramp up to 90 mV reaches the holder
        ramp = np.linspace(0.0, 0.2, 100, endpoint=False)
        shape = np.concatenate([ramp, np.full(100, 0.2), ramp[::-1]])
        open_area = float(np.sum(ramp[ramp <= TRIP])) * STEP
        for restore in (False, True):
            result = rate.holder_level(50e3, shape, STEP, TRIP, RELEASE, 20e-6, STRETCHER, restore, duration=4e-3)
            expected = result.rate * open_area / (1 - result.gated_share)
            self.assertAlmostEqual(result.mean / expected, 1.0, delta=0.1)
            self.assertGreater(result.mean, 0.0)

    def test_residue_after_the_gate_reaches_the_holder(self):
        # sh 10 mV above the baseline for 1 us, starting 0.2 us after the gate has closed
        ramp = np.linspace(0.0, 0.2, 100, endpoint=False)
        shape = np.concatenate([ramp, np.full(100, 0.2), ramp[::-1]])
        residue = np.concatenate([np.zeros(120), np.full(100, -0.01)])
        plain = rate.holder_level(50e3, shape, STEP, TRIP, RELEASE, 20e-6, STRETCHER, True, duration=4e-3)
        with_residue = rate.holder_level(50e3, shape, STEP, TRIP, RELEASE, 20e-6, STRETCHER, True, residue=residue,
                                         duration=4e-3)
        expected = -with_residue.rate * 0.01 * 1e-6 / (1 - with_residue.gated_share)
        self.assertAlmostEqual((with_residue.mean - plain.mean) / expected, 1.0, delta=0.15)

    def test_noise_alone_leaves_the_level(self):
        frequency = np.geomspace(10.0, 100e6, 161)
        x = 2 * math.pi * frequency * TAU
        psd = x ** 2 / (1 + x ** 2) ** 3
        psd *= 0.021 ** 2 / float(np.sum(0.5 * (psd[1:] + psd[:-1]) * np.diff(frequency)))
        result = rate.holder_level(0.0, SHAPES[1], STEP, TRIP, RELEASE, 100e-6, STRETCHER, noise=(frequency, psd),
                                   duration=1e-3)
        self.assertLess(abs(result.mean), 0.5e-3)


if __name__ == "__main__":
    unittest.main()
