import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import benchlib  # noqa: E402

# a schematic netlist, with a continuation line and a second subcircuit of the same device name
NETLIST = """.subckt amp in out vdd vss
XM1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=480
+ nf=48 ad=69.6
XM2 out x1 vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt other a vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""

# the same cell drawn: XM1 as two fingers, one with drain and source swapped, beside a device
# of another model on the same nets and one of the same model with another gate
EXTRACTED = """.subckt amp in out vdd vss
X0 x1 in vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10
X1 vdd in x1 vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10
X2 out x1 vss vss sky130_fd_pr__nfet_01v8 l=1 w=1
X3 x1 out vdd vdd sky130_fd_pr__pfet_01v8 l=0.3 w=10
X4 x1 in vdd vdd sky130_fd_pr__nfet_01v8 l=0.3 w=10
.ends
"""

REFERENCE = "XM1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=480".split()


class Subcircuit(unittest.TestCase):

    def test_lines_of_one_cell_joined(self):
        lines = benchlib.subcircuit(NETLIST, "amp")
        self.assertEqual([fields[0] for fields in lines], ["XM1", "XM2"])
        self.assertEqual(lines[0][-1], "ad=69.6")

    def test_unknown_cell_fails(self):
        with self.assertRaises(benchlib.MeasurementError):
            benchlib.subcircuit(NETLIST, "nokit")


class Copies(unittest.TestCase):

    def test_fingers_found_in_either_order(self):
        self.assertEqual(benchlib.copies(EXTRACTED, "amp", REFERENCE), ["X0", "X1"])
        self.assertEqual(benchlib.copies(NETLIST, "amp", REFERENCE), ["XM1"])

    def test_no_copy_fails(self):
        reference = "XM7 x7 in vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=1".split()
        with self.assertRaises(benchlib.MeasurementError):
            benchlib.copies(EXTRACTED, "amp", reference)

    def test_only_kit_transistors_have_a_signature(self):
        self.assertIsNone(benchlib.mos_signature("XR2 xd vss vss sky130_fd_pr__res_high_po_5p73 L=0.8".split()))
        self.assertEqual(benchlib.kit_model(REFERENCE), "sky130_fd_pr__pfet_01v8")


class PrintedValues(unittest.TestCase):

    LOG = "v(pad) = 7.98e-01\nnoise_total = 4.03e-04\nv(pad)-v(out) = 0.15\n"

    def test_values_read_by_name(self):
        values = benchlib.printed_values(self.LOG, ["noise_total", "v(pad)"])
        self.assertEqual(values, {"noise_total": 4.03e-4, "v(pad)": 0.798})

    def test_missing_name_fails(self):
        with self.assertRaises(benchlib.MeasurementError):
            benchlib.printed_values(self.LOG, ["v(pad)", "peaking_code"])

    def test_missing_name_allowed_when_not_required(self):
        self.assertEqual(benchlib.printed_values(self.LOG, ["peaking_code"], required=False), {})

    def test_garbled_value_fails(self):
        with self.assertRaises(benchlib.MeasurementError):
            benchlib.printed_values("noise_total = nan(x)\n", ["noise_total"])


if __name__ == "__main__":
    unittest.main()
