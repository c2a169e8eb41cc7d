import io
import os
import sys
import unittest
from contextlib import redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "runs"))
import summary  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "..", "cases", "runs")


class Figures(unittest.TestCase):

    def test_echo_and_meas_lines(self):
        text = ("tdone               =  2.630000e-05 targ=  2.630000e-05 trig=  0.000000e+00\n"
                "offset_trimmed_mv = 1.25\n"
                "Doing analysis at TEMP = 27.000000\n"
                "@ileak[dc] = 1.000000e-09\n")
        figures = summary.read_figures(text)
        self.assertAlmostEqual(figures["tdone"], 2.63e-5)
        self.assertAlmostEqual(figures["offset_trimmed_mv"], 1.25)
        self.assertNotIn("@ileak", "".join(figures))

    def test_last_value_wins_and_garbled_is_dropped(self):
        figures = summary.read_figures("a = 1\na = -2e-3\nb = 4\nb = nan-ish\n")
        self.assertAlmostEqual(figures["a"], -0.002)
        self.assertNotIn("b", figures)

    def test_error_lines(self):
        self.assertIsNone(summary.first_error("a = 1\nNo. of Data Rows : 10\n"))
        self.assertEqual(summary.first_error("a = 1\nerror: no trip point inside the ramp\n"),
                         "error: no trip point inside the ramp")
        self.assertIsNotNone(summary.first_error(" meas tran t4 when v(a)=0.5 rise=4 failed!\n"))
        self.assertIsNotNone(summary.first_error("stability_leakage: the feedback device has no drop of 50 to 300 mV\n"))


class Points(unittest.TestCase):

    def test_corner_parameters_and_sample(self):
        self.assertEqual(summary.decode_point("ss_cold_ileak_1e-10_sample_3"), ("ss_cold", {"ileak": 1e-10}, 3))
        self.assertEqual(summary.decode_point("tt_ileak_0.0"), ("tt", {"ileak": 0.0}, None))
        self.assertEqual(summary.decode_point("ff_hot_high_rc"), ("ff_hot_high_rc", {}, None))
        self.assertEqual(summary.decode_point("tt_sample_12"), ("tt", {}, 12))

    def test_no_corner_fails(self):
        with self.assertRaises(summary.SummaryError):
            summary.decode_point("_sample_3")


class Statistics(unittest.TestCase):

    def test_percentiles_in_any_order(self):
        for values in ([1.0, 2.0, 3.0, 4.0], [4.0, 1.0, 3.0, 2.0]):
            self.assertAlmostEqual(summary.percentile(values, 50), 2.5)
            self.assertAlmostEqual(summary.percentile(values, 25), 1.75)
            self.assertAlmostEqual(summary.percentile(values, 0), 1.0)
            self.assertAlmostEqual(summary.percentile(values, 100), 4.0)

    def test_no_values_fails(self):
        with self.assertRaises(summary.SummaryError):
            summary.percentile([], 50)

    def test_lowest_holding_leakage_in_either_order(self):
        points = [(1e-9, 70.0), (1e-10, 65.0), (1e-11, 55.0), (1e-12, 30.0)]
        self.assertEqual(summary.lowest_holding(points), 1e-10)
        self.assertEqual(summary.lowest_holding(list(reversed(points))), 1e-10)

    def test_a_dip_ends_the_range(self):
        self.assertEqual(summary.lowest_holding([(1e-9, 70.0), (1e-10, 50.0), (1e-11, 65.0)]), 1e-9)
        self.assertEqual(summary.lowest_holding([(1e-9, 70.0), (1e-10, None), (1e-11, 65.0)]), 1e-9)

    def test_highest_missing_gives_none(self):
        self.assertIsNone(summary.lowest_holding([(1e-9, 59.9), (1e-10, 75.0)]))


class Folders(unittest.TestCase):

    def test_cpu_time_after_an_exit_status_line(self):
        self.assertAlmostEqual(summary.cpu_seconds(os.path.join(CASES, "trim100", "tt")), 100.0)

    def test_missing_or_garbled_cpu_time_fails(self):
        with self.assertRaises(summary.SummaryError):
            summary.cpu_seconds(os.path.join(CASES, "trim100", "ss_hot"))
        with self.assertRaises(summary.SummaryError):
            summary.cpu_seconds(os.path.join(CASES, "garbled_cpu", "tt"))

    def test_tree(self):
        self.assertEqual(summary.read_tree(os.path.join(CASES, "trim100")), "6175964 2026-12-21")
        self.assertEqual(summary.read_tree(os.path.join(CASES, "trim_broken")), "6175964 2026-12-21 with uncommitted changes")
        with self.assertRaises(summary.SummaryError):
            summary.read_tree(os.path.join(CASES, "garbled_cpu"))

    def test_missing_bench_fails(self):
        with self.assertRaises(summary.SummaryError):
            summary.read_runs(os.path.join(CASES, "trim100", "tt"), "pulse")

    def test_trim_percentiles(self):
        parts, broken, cpu = summary.summarise_trim(os.path.join(CASES, "trim100"))
        text = "\n".join(parts)
        self.assertEqual(broken, [])
        self.assertAlmostEqual(cpu, 100.0)
        self.assertIn("4 samples", text)
        lines = {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.endswith("_mv") or "_mv " in line}
        # min, p5, p25, p50, p75, p95, max of 20, 30, 40, 50 and of 0.5, 1, 2, 4
        self.assertEqual(lines["range_margin_mv"], ["20.00", "21.50", "27.50", "35.00", "42.50", "48.50", "50.00"])
        self.assertEqual(lines["offset_trimmed_mv"], ["0.50", "0.57", "0.88", "1.50", "2.50", "3.70", "4.00"])
        self.assertIn("largest trimmed offset at sample 4, smallest range margin at sample 4", text)

    def test_a_run_without_figures_fails_the_summary(self):
        parts, broken, _ = summary.summarise_trim(os.path.join(CASES, "trim_broken"))
        self.assertEqual([run.sample for run in broken], [2])
        self.assertIn("error: the search had not finished", broken[0].error)
        with redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(summary.main(["trim100", os.path.join(CASES, "trim_broken")]), 1)
        self.assertIn("1 runs gave no figures", printed.getvalue())
        with redirect_stdout(io.StringIO()):
            self.assertEqual(summary.main(["trim100", os.path.join(CASES, "trim100")]), 0)


if __name__ == "__main__":
    unittest.main()
