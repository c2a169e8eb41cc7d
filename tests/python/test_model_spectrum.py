import math
import unittest

import numpy as np

from model import spectrum

GAIN = 0.15e-3
EDGES = np.arange(0.05, 0.55 + 1e-12, 1e-3)


class Simulate(unittest.TestCase):

    def test_counts_and_seed(self):
        lines = [(4000.0, 3000), (8000.0, 2000)]
        first = spectrum.simulate_spectrum(lines, GAIN, 134.0, EDGES, seed=3)
        self.assertEqual(first.sum(), 5000)
        np.testing.assert_array_equal(first, spectrum.simulate_spectrum(lines, GAIN, 134.0, EDGES, seed=3))
        self.assertFalse(np.array_equal(first, spectrum.simulate_spectrum(lines, GAIN, 134.0, EDGES, seed=4)))

    def test_fano_width_alone(self):
        # without electronic noise the 8 keV line is sqrt(0.115 * 2222.2) = 15.99 e wide
        edges = np.arange(0.30, 0.37, 0.05e-3)
        counts = spectrum.simulate_spectrum([(8000.0, 200000)], GAIN, 0.0, edges, seed=1)
        centres = 0.5 * (edges[1:] + edges[:-1])
        mean = np.sum(counts * centres) / counts.sum()
        width = math.sqrt(np.sum(counts * (centres - mean) ** 2) / counts.sum() - 0.05e-3 ** 2 / 12)
        self.assertAlmostEqual(mean / (GAIN * 8000.0 / 3.6), 1.0, delta=2e-4)
        self.assertAlmostEqual(width / GAIN, 15.99, delta=0.1)

    def test_refused(self):
        with self.assertRaises(ValueError):
            spectrum.simulate_spectrum([(8000.0, 10.5)], GAIN, 134.0, EDGES, seed=1)
        with self.assertRaises(ValueError):
            spectrum.simulate_spectrum([(-8000.0, 10)], GAIN, 134.0, EDGES, seed=1)
        with self.assertRaises(ValueError):
            spectrum.simulate_spectrum([(8000.0, 10)], 0.0, 134.0, EDGES, seed=1)
        with self.assertRaises(ValueError):
            spectrum.simulate_spectrum([(8000.0, 10)], GAIN, 134.0, EDGES[::-1], seed=1)


class FitLine(unittest.TestCase):

    def exact(self, centroid, sigma, area=1e8):
        return np.round(spectrum.binned_gaussian(EDGES, area, centroid, sigma))

    def test_exact_line(self):
        for centroid in (0.1669, 0.3331):
            counts = self.exact(centroid, 0.0203)
            fit = spectrum.fit_line(EDGES, counts, (centroid - 0.05, centroid + 0.04))
            self.assertAlmostEqual(fit.centroid, centroid, delta=1e-7)
            self.assertAlmostEqual(fit.sigma / 0.0203, 1.0, delta=1e-5)
            self.assertAlmostEqual(fit.area / 1e8, 1.0, delta=1e-5)

    def test_wide_bins_add_nothing(self):
        edges = np.arange(0.2, 0.46, 0.01)
        counts = np.round(spectrum.binned_gaussian(edges, 1e8, 0.3333, 0.0203))
        fit = spectrum.fit_line(edges, counts, (0.25, 0.42))
        self.assertAlmostEqual(fit.sigma / 0.0203, 1.0, delta=1e-4)

    def test_error_of_sigma_from_counts(self):
        # a whole Gaussian of N counts gives sigma / sqrt(2 N)
        counts = self.exact(0.3, 0.02, area=20000.0)
        fit = spectrum.fit_line(EDGES, counts, (0.3 - 0.12, 0.3 + 0.12))
        self.assertAlmostEqual(fit.sigma_error / (0.02 / math.sqrt(2 * 20000.0)), 1.0, delta=0.02)
        self.assertAlmostEqual(fit.centroid_error / (0.02 / math.sqrt(20000.0)), 1.0, delta=0.02)

    def test_enc_from_line(self):
        width = math.sqrt(134.0 ** 2 + 0.115 * 10000.0 / 3.6) * GAIN
        fit = spectrum.LineFit(0.4167, width, 1.0, 0.0, 0.0)
        self.assertAlmostEqual(spectrum.enc_from_line(fit, GAIN, 10000.0), 134.0, places=9)

    def test_refused(self):
        counts = self.exact(0.3, 0.02)
        for window in (None, (0.3,), (0.3, 0.3015), (0.6, 0.7)):
            with self.assertRaises(ValueError):
                spectrum.fit_line(EDGES, counts, window)
        with self.assertRaises(ValueError):
            spectrum.fit_line(EDGES, counts[:-1], (0.25, 0.35))
        negative = counts.copy()
        negative[250] = -1
        with self.assertRaises(ValueError):
            spectrum.fit_line(EDGES, negative, (0.25, 0.35))
        with self.assertRaises(ValueError):
            spectrum.fit_line(EDGES, np.zeros_like(counts), (0.25, 0.35))


def line_width(energy, enc):
    return GAIN * math.sqrt(enc ** 2 + 0.115 * energy / 3.6)


def line_centre(energy):
    return GAIN * energy / 3.6


class FitCompanion(unittest.TestCase):
    """Mn K-alpha with its K-beta at 10:1 and 120 e, as exact expected counts."""

    FE55 = spectrum.Companion(spectrum.MN_K_ALPHA, spectrum.MN_K_BETA, 0.1)

    def pair(self, first, second, ratio, area=1e8, edges=EDGES):
        return np.round(spectrum.binned_gaussian(edges, area, line_centre(first), line_width(first, 120.0)) +
                        ratio * spectrum.binned_gaussian(edges, area, line_centre(second), line_width(second, 120.0)))

    def test_exact_pair(self):
        counts = self.pair(spectrum.MN_K_ALPHA, spectrum.MN_K_BETA, 0.1)
        fit = spectrum.fit_line(EDGES, counts, (0.16, 0.34), companion=self.FE55)
        self.assertAlmostEqual(fit.centroid / line_centre(5899.0), 1.0, delta=1e-6)
        self.assertAlmostEqual(fit.sigma / line_width(5899.0, 120.0), 1.0, delta=1e-5)
        self.assertAlmostEqual(fit.area / 1e8, 1.0, delta=1e-5)

    def test_without_the_companion_the_line_reads_high_and_wide(self):
        counts = self.pair(spectrum.MN_K_ALPHA, spectrum.MN_K_BETA, 0.1)
        fit = spectrum.fit_line(EDGES, counts, (0.16, 0.34))
        self.assertGreater(fit.centroid / line_centre(5899.0), 1.008)
        self.assertGreater(fit.sigma / line_width(5899.0, 120.0), 1.05)

    def test_companion_below_the_line(self):
        # K-beta fitted with K-alpha, ten times stronger, as its companion
        counts = self.pair(spectrum.MN_K_BETA, spectrum.MN_K_ALPHA, 10.0, area=1e7)
        companion = spectrum.Companion(spectrum.MN_K_BETA, spectrum.MN_K_ALPHA, 10.0)
        fit = spectrum.fit_line(EDGES, counts, (0.16, 0.34), companion=companion)
        self.assertAlmostEqual(fit.centroid / line_centre(6490.0), 1.0, delta=1e-5)
        self.assertAlmostEqual(fit.sigma / line_width(6490.0, 120.0), 1.0, delta=1e-4)
        self.assertAlmostEqual(fit.area / 1e7, 1.0, delta=1e-4)

    def test_refused(self):
        counts = self.pair(spectrum.MN_K_ALPHA, spectrum.MN_K_BETA, 0.1)
        for companion in ((5899.0, 6490.0, math.nan), (5899.0, 0.0, 0.1), (5899.0, 5899.0, 0.1),
                          (5899.0, 6490.0, -0.1), (5899.0, 6490.0), "K-beta"):
            with self.subTest(companion=companion), self.assertRaises(ValueError):
                spectrum.fit_line(EDGES, counts, (0.16, 0.34), companion=companion)


class FitBackground(unittest.TestCase):
    """One line at 8 keV and 95 e on a flat background, as exact expected counts."""

    CENTRE = line_centre(8000.0)
    WIDTH = line_width(8000.0, 95.0)

    def counts(self, background):
        return np.round(spectrum.binned_gaussian(EDGES, 1e8, self.CENTRE, self.WIDTH) + background * np.diff(EDGES))

    def test_exact_line_on_background(self):
        fit = spectrum.fit_line(EDGES, self.counts(2e7), (self.CENTRE - 0.08, self.CENTRE + 0.08), background=True)
        self.assertAlmostEqual(fit.centroid / self.CENTRE, 1.0, delta=1e-6)
        self.assertAlmostEqual(fit.sigma / self.WIDTH, 1.0, delta=1e-5)
        self.assertAlmostEqual(fit.area / 1e8, 1.0, delta=1e-5)
        self.assertAlmostEqual(fit.background / 2e7, 1.0, delta=1e-4)
        self.assertGreater(fit.background_error, 0.0)

    def test_without_background_the_line_reads_wide(self):
        fit = spectrum.fit_line(EDGES, self.counts(2e7), (self.CENTRE - 0.08, self.CENTRE + 0.08))
        self.assertGreater(fit.sigma / self.WIDTH, 1.1)

    def test_background_with_companion(self):
        counts = (np.round(spectrum.binned_gaussian(EDGES, 1e8, line_centre(5899.0), line_width(5899.0, 120.0)) +
                           1e7 * spectrum.binned_gaussian(EDGES, 1.0, line_centre(6490.0), line_width(6490.0, 120.0)) +
                           2e7 * np.diff(EDGES)))
        fit = spectrum.fit_line(EDGES, counts, (0.13, 0.39), background=True, companion=FitCompanion.FE55)
        self.assertAlmostEqual(fit.centroid / line_centre(5899.0), 1.0, delta=1e-6)
        self.assertAlmostEqual(fit.sigma / line_width(5899.0, 120.0), 1.0, delta=1e-5)
        self.assertAlmostEqual(fit.background / 2e7, 1.0, delta=1e-4)

    def test_background_alone_has_no_line(self):
        flat = np.random.default_rng(1).poisson(20.0, EDGES.size - 1)
        with self.assertRaises(ValueError):
            spectrum.fit_line(EDGES, flat, (0.2, 0.4), background=True)

    def test_simulated_background(self):
        counts = spectrum.simulate_spectrum([], GAIN, 120.0, EDGES, seed=5, background=2e4)
        self.assertAlmostEqual(counts.sum() / (2e4 * (EDGES[-1] - EDGES[0])), 1.0, delta=0.02)
        with self.assertRaises(ValueError):
            spectrum.simulate_spectrum([], GAIN, 120.0, EDGES, seed=5, background=-1.0)


class Bins(unittest.TestCase):

    def test_contiguous(self):
        np.testing.assert_allclose(spectrum.bin_edges([0.0, 1.0, 2.0], [1.0, 2.0, 3.0]), [0.0, 1.0, 2.0, 3.0])

    def test_gap_refused(self):
        with self.assertRaises(ValueError):
            spectrum.bin_edges([0.0, 1.5, 2.0], [1.0, 2.0, 3.0])


if __name__ == "__main__":
    unittest.main()
