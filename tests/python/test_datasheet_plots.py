import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import datasheet_plots  # noqa: E402

LOG = """# parameters from block simulations at tt
enc_strip_e = 89.00
enc_model_e = 125.63
vbl_mean            =  9.997497e-01 from=  3.600000e-05 to=  6.600000e-05
Note: Simulation executed from .control section
"""

VALUES = """row,where,value,unit,netlist
enc,tt,133.9,e rms,schematic
enc,ss_cold,126.1,e rms,schematic
enc_low_leakage,tt ileak=1e-10,64.4,e rms,schematic
trimmed_offset_centred,"tt, mean of 20 samples",0.19,mV,schematic
"""


class Parsing(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def test_figures(self):
        figures = datasheet_plots.read_figures(self.write("command.log", LOG), ["enc_strip_e", "vbl_mean"])
        self.assertEqual(figures, {"enc_strip_e": 89.0, "vbl_mean": 0.9997497})

    def test_garbled_or_missing_figure_fails(self):
        path = self.write("command.log", LOG.replace("89.00", "89.0x"))
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.read_figures(path, ["enc_strip_e"])
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.read_figures(self.write("other.log", LOG), ["enc_feedback_e"])
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.read_figures(os.path.join(self.folder.name, "nokit.log"), ["enc_strip_e"])

    def test_columns(self):
        path = self.write("dac_transfer.txt", " 0.0e+00  3.1e-02 \n 1.0e+00  2.9e-02 \n 2.0e+00  2.7e-02 \n")
        code, difference = datasheet_plots.read_columns(path, 2)
        self.assertEqual(list(code), [0.0, 1.0, 2.0])
        self.assertAlmostEqual(difference[2], 0.027)

    def test_garbled_or_missing_columns_fail(self):
        for text in (" 0.0e+00  3.1e-02 \n 1.0e+00  nan \n", " 0.0e+00  3.1e-02 \n 1.0e+00 \n",
                     " 0.0e+00  3.1e-02 \n 1.0e+00  2.9e-0z \n", " 0.0e+00  3.1e-02 \n"):
            with self.assertRaises(datasheet_plots.InputError):
                datasheet_plots.read_columns(self.write("garbled.txt", text), 2)
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.read_columns(os.path.join(self.folder.name, "pulse_shape.txt"), 2)

    def test_values_and_places(self):
        values = datasheet_plots.read_values(self.write("values.csv", VALUES))
        self.assertEqual(values[3], ("trimmed_offset_centred", "tt, mean of 20 samples", 0.19, "mV"))
        self.assertEqual(datasheet_plots.find_value(values, "enc", "tt", 1e-9), 133.9)
        self.assertEqual(datasheet_plots.find_value(values, "enc_low_leakage", "tt", 1e-10), 64.4)
        self.assertEqual(datasheet_plots.parse_place("ss_cold_ileak_1e-10"), ("ss_cold", {"ileak": 1e-10}, ()))
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.find_value(values, "enc_low_leakage", "tt", 1e-9)

    def test_garbled_or_missing_values_fail(self):
        for text in (VALUES.replace("133.9", "133,9"), VALUES.replace("64.4", "-"), "row,value\nenc,1\n"):
            with self.assertRaises(datasheet_plots.InputError):
                datasheet_plots.read_values(self.write("values.csv", text))
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.read_values(os.path.join(self.folder.name, "values.csv"))

    def test_samples_in_order(self):
        for number in (10, 2, 1):
            os.makedirs(os.path.join(self.folder.name, "trim", f"tt_sample_{number}"))
        folders = datasheet_plots.sample_folders(os.path.join(self.folder.name, "trim"), "tt")
        self.assertEqual([os.path.basename(path) for path in folders], ["tt_sample_1", "tt_sample_2", "tt_sample_10"])
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.sample_folders(os.path.join(self.folder.name, "trim"), "ss_hot")


class Leakage(unittest.TestCase):

    def test_line_through_both_model_figures(self):
        figures = {"enc_model_e": 100.0, "enc_low_model_e": math.sqrt(0.1 * 9000.0 + 1000.0)}
        self.assertAlmostEqual(float(datasheet_plots.enc_against_leakage(1e-9, figures)), 100.0)
        self.assertAlmostEqual(float(datasheet_plots.enc_against_leakage(0.1e-9, figures)),
                               figures["enc_low_model_e"])
        self.assertAlmostEqual(float(datasheet_plots.enc_against_leakage(0.0, figures)), math.sqrt(1000.0))

    def test_falling_enc_fails(self):
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.enc_against_leakage(1e-9, {"enc_model_e": 60.0, "enc_low_model_e": 70.0})


class RateTable(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "rate.csv")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        with open(self.path, "w") as handle:
            handle.write(text)

    def test_columns_read(self):
        self.write("rate_hz,level_mv\n1e4,0.5\n1e5,2.5\n")
        rates, levels = datasheet_plots.read_table(self.path, ["rate_hz", "level_mv"])
        self.assertEqual(list(rates), [1e4, 1e5])
        self.assertEqual(list(levels), [0.5, 2.5])

    def test_wrong_header_fails(self):
        self.write("level_mv,rate_hz\n0.5,1e4\n2.5,1e5\n")
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.read_table(self.path, ["rate_hz", "level_mv"])

    def test_garbled_row_fails(self):
        self.write("rate_hz,level_mv\n1e4,0.5\n1e5,x\n")
        with self.assertRaises(datasheet_plots.InputError):
            datasheet_plots.read_table(self.path, ["rate_hz", "level_mv"])


if __name__ == "__main__":
    unittest.main()
