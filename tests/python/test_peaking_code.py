import math
import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CHOICE = os.path.join(ROOT, "benches", "peaking_code.spice")
SHAPER = os.path.join(ROOT, "tests", "cases", "peaking_shaper.spice")

# a CR-RC2 step response peaks at 2 tau with 2 exp(-2) of the step
STEP_V = 35.25e-9 * 10e-9 * 1e15
GAIN_UV = 1e6 * STEP_V * 2 * math.exp(-2) / 2200


def run_choice(peaking_us, gain=1000):
    """Runs the code choice on the stand-in channel; returns the exit status and the figures."""
    times = " ".join(f"peaking{code}={value}u" for code, value in enumerate(peaking_us))
    deck = f"""peaking code choice on a stand-in channel
.param vdd=1.8
.include {SHAPER}
vdd vdd 0 {{vdd}}
vtp1 tp1_source 0 {{vdd}}
rtp1 tp1_source tp1 1k
vtp0 tp0_source 0 0
rtp0 tp0_source tp0 1k
xchannel pad tp1 tp0 channel gain={gain} {times}
.include {CHOICE}
.control
let plot_code = 2 * (v(tp1)[0] gt 0.9) + (v(tp0)[0] gt 0.9)
let source_code = 2 * (@vtp1[dc] gt 0.9) + (@vtp0[dc] gt 0.9)
let gain_uv = 1e6 * peaking_code_gain
echo "plot_code = $&plot_code"
echo "source_code = $&source_code"
echo "gain_uv = $&gain_uv"
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        with open(os.path.join(work, "choice.sp"), "w") as handle:
            handle.write(deck)
        run = subprocess.run(["ngspice", "-b", "choice.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    figures = {name: float(value) for name, value in
               re.findall(r"^(\w+) = (\S+)$", log, re.MULTILINE)}
    runs = [int(code) for code in re.findall(r"^peaking code (\d) gives", log, re.MULTILINE)]
    failed = run.returncode != 0 or re.search(r"^error:", log, re.MULTILINE) is not None
    return failed, figures, runs, log


class Choice(unittest.TestCase):

    def assert_chosen(self, peaking_us, code, runs):
        failed, figures, measured, log = run_choice(peaking_us)
        self.assertFalse(failed, log)
        self.assertEqual(figures["peaking_code"], code)
        self.assertAlmostEqual(figures["peaking_code_us"], peaking_us[code], delta=0.02)
        self.assertEqual(figures["plot_code"], code)
        self.assertEqual(figures["source_code"], code)
        self.assertEqual(measured, runs)
        return figures

    def test_code_2_when_it_is_nearest(self):
        figures = self.assert_chosen([0.70, 0.85, 1.06, 1.25], 2, [2, 1])
        self.assertAlmostEqual(figures["gain_uv"], GAIN_UV, delta=0.02 * GAIN_UV)

    def test_walks_down_to_the_end_of_the_range(self):
        self.assert_chosen([0.98, 1.15, 1.33, 1.55], 0, [2, 1, 0])

    def test_walks_up_to_the_end_of_the_range(self):
        self.assert_chosen([0.55, 0.64, 0.75, 0.88], 3, [2, 3])

    def test_stops_past_the_nearest(self):
        self.assert_chosen([0.80, 0.96, 1.12, 1.30], 1, [2, 1, 0])
        self.assert_chosen([0.70, 0.82, 0.93, 1.15], 2, [2, 3])

    def test_peaking_time_falling_with_the_code_fails(self):
        failed, _, _, log = run_choice([1.30, 1.12, 0.96, 0.80])
        self.assertTrue(failed)
        self.assertIn("does not grow with the code", log)


class Failures(unittest.TestCase):

    def test_no_pulse_fails(self):
        failed, _, _, log = run_choice([0.74, 0.86, 1.0, 1.16], gain=0)
        self.assertTrue(failed)
        self.assertIn("no pulse", log)

    def test_peak_past_the_window_fails(self):
        failed, _, _, log = run_choice([2.9, 3.0, 3.1, 3.2])
        self.assertTrue(failed)
        self.assertIn("window's end", log)

    def test_every_code_far_from_1_us_fails(self):
        failed, _, _, log = run_choice([2.1, 2.2, 2.3, 2.4])
        self.assertTrue(failed)
        self.assertIn("within 1 us", log)


if __name__ == "__main__":
    unittest.main()
