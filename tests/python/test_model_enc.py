import math
import unittest

import numpy as np

from model import enc
from model.physics import BOLTZMANN, ELEMENTARY_CHARGE

FEEDBACK = 50e-15
TIME_CONSTANT = 0.5e-6
PEAKING_TIME = 2 * TIME_CONSTANT
CAPACITANCE = 1.65e-12
FREQUENCY = np.logspace(1, 8, 7 * 20 + 1)


def ideal_channel():
    transfer = enc.crrc_transfer(FREQUENCY, TIME_CONSTANT, 2, 1.0 / FEEDBACK)
    return transfer, enc.crrc_peak_gain(2, 1.0 / FEEDBACK)


class Densities(unittest.TestCase):

    def test_shot_noise(self):
        self.assertAlmostEqual(enc.shot_noise(1e-9) / 3.204353268e-28, 1.0, places=9)

    def test_resistor(self):
        self.assertAlmostEqual(enc.resistor_current_noise(1e9, 300.0) / (4 * BOLTZMANN * 300.0 / 1e9), 1.0, places=12)

    def test_channel_thermal_at_drain_and_gate(self):
        drain = enc.channel_thermal_noise(4e-3, 300.0, 2.0 / 3.0)
        gate = enc.gate_thermal_noise(4e-3, 300.0, 2.0 / 3.0)
        self.assertAlmostEqual(drain / 4.417e-23, 1.0, places=3)
        self.assertAlmostEqual(gate / (drain / 4e-3 ** 2), 1.0, places=12)

    def test_gate_referral_by_gm_squared(self):
        self.assertAlmostEqual(enc.gate_referred_noise(1e-22, 1e-2) / 1e-18, 1.0, places=12)

    def test_flicker_coefficient(self):
        self.assertAlmostEqual(enc.flicker_coefficient(1e-20, 1e3, 1e-2) / 1e-13, 1.0, places=12)


class ClosedForms(unittest.TestCase):

    def test_crrc2(self):
        coefficients = enc.crrc_coefficients(2)
        self.assertAlmostEqual(coefficients.current, 3 * math.e ** 4 / 256, places=12)
        self.assertAlmostEqual(coefficients.voltage, math.e ** 4 / 64, places=12)
        self.assertAlmostEqual(coefficients.flicker, math.e ** 4 / 16, places=12)
        self.assertEqual([round(value, 2) for value in coefficients], [0.64, 0.85, 3.41])

    def test_crrc1_is_the_textbook_case(self):
        coefficients = enc.crrc_coefficients(1)
        self.assertAlmostEqual(coefficients.current, math.e ** 2 / 8, places=12)
        self.assertAlmostEqual(coefficients.voltage, math.e ** 2 / 8, places=12)
        self.assertAlmostEqual(coefficients.flicker, math.e ** 2 / 2, places=12)

    def test_peak_of_crrc2(self):
        self.assertAlmostEqual(enc.crrc_peak_gain(2, 1.0 / FEEDBACK) * FEEDBACK, 2 * math.exp(-2), places=12)

    def test_transfer_peaks_at_one_over_sqrt2_tau(self):
        frequency = np.linspace(100e3, 400e3, 30001)
        peak = frequency[np.argmax(enc.crrc_transfer(frequency, TIME_CONSTANT))]
        self.assertAlmostEqual(peak / (1 / (2 * math.pi * math.sqrt(2) * TIME_CONSTANT)), 1.0, places=4)

    def test_numerical_coefficients_of_crrc2(self):
        # a single RC leaves the series weighting falling as 1/f, so it needs the grid to 10 GHz
        for order, frequency in ((1, np.logspace(1, 10, 181)), (2, FREQUENCY), (3, FREQUENCY)):
            time_constant = PEAKING_TIME / order
            transfer = enc.crrc_transfer(frequency, time_constant, order, 1.0 / FEEDBACK)
            peak = enc.crrc_peak_gain(order, 1.0 / FEEDBACK)
            numerical = enc.shaping_coefficients(frequency, transfer, peak, PEAKING_TIME)
            for value, exact in zip(numerical, enc.crrc_coefficients(order)):
                self.assertAlmostEqual(value / exact, 1.0, delta=2e-4, msg=f"order {order}")


class Terms(unittest.TestCase):

    def setUp(self):
        self.transfer, self.peak = ideal_channel()
        self.coefficients = enc.crrc_coefficients(2)

    def test_strip_shot_noise_at_1na(self):
        result = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE,
                               current_noise={"strip": enc.shot_noise(1e-9)})
        self.assertAlmostEqual(result.parallel["strip"], 89.4, delta=0.1)
        self.assertAlmostEqual(result.total, result.parallel["strip"], places=9)

    def test_each_term_against_the_conventional_form(self):
        current, voltage, flicker = enc.shot_noise(2e-9), 1e-18, 1e-12
        result = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE,
                               current_noise={"shot": current}, voltage_noise={"M1": voltage},
                               flicker={"M1": flicker})
        expected = {
            "parallel": enc.conventional_enc(PEAKING_TIME, CAPACITANCE, current, 0.0, 0.0, self.coefficients),
            "series": enc.conventional_enc(PEAKING_TIME, CAPACITANCE, 0.0, voltage, 0.0, self.coefficients),
            "flicker": enc.conventional_enc(PEAKING_TIME, CAPACITANCE, 0.0, 0.0, flicker, self.coefficients),
        }
        self.assertAlmostEqual(result.parallel["shot"] / expected["parallel"], 1.0, delta=2e-4)
        self.assertAlmostEqual(result.series["M1"] / expected["series"], 1.0, delta=2e-4)
        self.assertAlmostEqual(result.flicker["M1"] / expected["flicker"], 1.0, delta=2e-4)
        total = enc.conventional_enc(PEAKING_TIME, CAPACITANCE, current, voltage, flicker, self.coefficients)
        self.assertAlmostEqual(result.total / total, 1.0, delta=2e-4)
        self.assertAlmostEqual(result.series["M1"], 9.51, delta=0.01)
        self.assertAlmostEqual(result.flicker["M1"], 19.02, delta=0.01)

    def test_terms_add_in_quadrature(self):
        single = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE,
                               current_noise={"strip": enc.shot_noise(1e-9)})
        double = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE,
                               current_noise={"strip": enc.shot_noise(1e-9), "feedback": enc.shot_noise(1e-9)})
        self.assertAlmostEqual(double.total / single.total, math.sqrt(2.0), places=9)

    def test_capacitance_scales_series_terms_only(self):
        arguments = dict(current_noise={"strip": 1e-28}, voltage_noise={"M1": 1e-18})
        small = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE, **arguments)
        large = enc.enc_terms(FREQUENCY, self.transfer, self.peak, 2 * CAPACITANCE, **arguments)
        self.assertAlmostEqual(large.series["M1"] / small.series["M1"], 2.0, places=9)
        self.assertAlmostEqual(large.parallel["strip"] / small.parallel["strip"], 1.0, places=9)

    def test_gain_divides(self):
        base = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE, current_noise={"strip": 1e-28})
        doubled = enc.enc_terms(FREQUENCY, 2 * self.transfer, self.peak, CAPACITANCE, current_noise={"strip": 1e-28})
        self.assertAlmostEqual(doubled.total / base.total, 2.0, places=9)

    def test_complex_transfer_taken_by_magnitude(self):
        phase = np.exp(1j * np.linspace(0.0, 3.0, FREQUENCY.size))
        real = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE, voltage_noise={"M1": 1e-18})
        complex_ = enc.enc_terms(FREQUENCY, self.transfer * phase, self.peak, CAPACITANCE, voltage_noise={"M1": 1e-18})
        self.assertAlmostEqual(real.total, complex_.total, places=9)

    def test_output_noise_referred_to_the_input(self):
        # a parallel current's output density referred back is that current
        output = enc.parallel_output_noise(FREQUENCY, self.transfer, enc.shot_noise(1e-9))
        referred = enc.referred_current_noise(FREQUENCY, self.transfer, output)
        np.testing.assert_allclose(referred, enc.shot_noise(1e-9), rtol=1e-12)

        # any output density then gives its own integral over the peak
        band = 1e-12 / (1.0 + (FREQUENCY / 3e5) ** 2) ** 2
        result = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE,
                               current_noise={"shaper": enc.referred_current_noise(FREQUENCY, self.transfer, band)})
        direct = math.sqrt(enc.integrate(FREQUENCY, band)) / (ELEMENTARY_CHARGE * self.peak)
        self.assertAlmostEqual(result.parallel["shaper"] / direct, 1.0, places=9)
        # the integral of 1 / (1 + x^2)^2 is pi / 4, so 1e-12 V^2/Hz to 300 kHz gives 0.485 mV rms
        expected = math.sqrt(1e-12 * math.pi / 4 * 3e5) / (ELEMENTARY_CHARGE * self.peak)
        self.assertAlmostEqual(direct / expected, 1.0, delta=1e-4)

    def test_tails_judged_against_the_whole_output(self):
        # a white floor at the output, a fifth of the allowed tail next to the strip's shot noise
        strip = enc.parallel_output_noise(FREQUENCY, self.transfer, enc.shot_noise(1e-9))
        floor = np.full(FREQUENCY.size, 0.2 * enc.TAIL_LIMIT * np.max(FREQUENCY * strip) / FREQUENCY[-1])
        referred = enc.referred_current_noise(FREQUENCY, self.transfer, floor)
        both = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE,
                             current_noise={"strip": enc.shot_noise(1e-9), "floor": referred})
        self.assertLess(both.parallel["floor"], 0.1 * both.parallel["strip"])
        with self.assertRaises(ValueError):
            enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE, current_noise={"floor": referred})

        # a term measured on the grid keeps the grid's upper end, but its lower end is still judged
        alone = enc.enc_terms(FREQUENCY, self.transfer, self.peak, CAPACITANCE, current_noise={"floor": referred},
                              measured=("floor",))
        self.assertAlmostEqual(alone.total, both.parallel["floor"], places=9)
        with self.assertRaises(ValueError):
            enc.enc_terms(FREQUENCY[40:], self.transfer[40:], self.peak, CAPACITANCE,
                          current_noise={"floor": enc.shot_noise(1e-9)}, measured=("floor",))

    def test_integration_matches_closed_integral(self):
        # integral of x^2 / (1 + x^2)^3 dx is pi / 16
        x = 2 * math.pi * FREQUENCY * TIME_CONSTANT
        value = enc.integrate(FREQUENCY, x ** 2 / (1 + x ** 2) ** 3) * 2 * math.pi * TIME_CONSTANT
        self.assertAlmostEqual(value / (math.pi / 16), 1.0, places=6)


class Garbled(unittest.TestCase):

    def setUp(self):
        self.transfer, self.peak = ideal_channel()

    def call(self, frequency=None, transfer=None, peak=None, capacitance=CAPACITANCE, **terms):
        terms = terms or {"current_noise": {"strip": 1e-28}}
        return enc.enc_terms(FREQUENCY if frequency is None else frequency,
                             self.transfer if transfer is None else transfer,
                             self.peak if peak is None else peak, capacitance, **terms)

    def test_unsorted_grid(self):
        with self.assertRaises(ValueError):
            self.call(frequency=FREQUENCY[::-1])

    def test_length_mismatch(self):
        with self.assertRaises(ValueError):
            self.call(transfer=self.transfer[:-1])

    def test_not_finite(self):
        transfer = self.transfer.copy()
        transfer[10] = np.nan
        with self.assertRaises(ValueError):
            self.call(transfer=transfer)

    def test_grid_cut_at_either_end(self):
        with self.assertRaises(ValueError):
            self.call(frequency=np.logspace(4, 8, 81), transfer=self.transfer[-81:])
        with self.assertRaises(ValueError):
            self.call(frequency=np.logspace(1, 6, 101), transfer=self.transfer[:101],
                      voltage_noise={"M1": 1e-18})

    def test_bad_gain_capacitance_or_density(self):
        with self.assertRaises(ValueError):
            self.call(peak=0.0)
        with self.assertRaises(ValueError):
            self.call(capacitance=-1e-12)
        with self.assertRaises(ValueError):
            self.call(current_noise={"strip": -1e-28})
        with self.assertRaises(ValueError):
            self.call(current_noise={"strip": np.ones(3)})

    def test_referral_refuses_a_vanishing_or_short_transfer(self):
        transfer = self.transfer.copy()
        transfer[5] = 0.0
        with self.assertRaises(ValueError):
            enc.referred_current_noise(FREQUENCY, transfer, 1e-12)
        with self.assertRaises(ValueError):
            enc.referred_current_noise(FREQUENCY, self.transfer, np.ones(3))
        with self.assertRaises(ValueError):
            enc.referred_current_noise(FREQUENCY, self.transfer, -1e-12)

    def test_coefficients_refuse_a_bad_peaking_time(self):
        with self.assertRaises(ValueError):
            enc.shaping_coefficients(FREQUENCY, self.transfer, self.peak, 0.0)


if __name__ == "__main__":
    unittest.main()
