import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import opcheck  # noqa: E402

NETLIST = """.subckt csa in out vdd vss
XM1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=480
+ nf=48
XM4 x2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=3 W=300 nf=30
XR2 xd vss vss sky130_fd_pr__res_high_po_5p73 L=0.8 mult=1
XC1 in out sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends
.subckt other a vss
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
"""


class Transistors(unittest.TestCase):

    def test_only_the_cell_s_transistors(self):
        self.assertEqual(opcheck.transistors(NETLIST, "csa"),
                         [("XM1", "sky130_fd_pr__pfet_01v8"), ("XM4", "sky130_fd_pr__nfet_01v8_lvt")])

    def test_unknown_cell_fails(self):
        with self.assertRaises(opcheck.MeasurementError):
            opcheck.transistors(NETLIST, "nokit")

    def test_every_pattern_must_match(self):
        devices = opcheck.transistors(NETLIST, "csa")
        self.assertEqual(opcheck.selected(devices, ["XM4"]), [("XM4", "sky130_fd_pr__nfet_01v8_lvt")])
        with self.assertRaises(opcheck.MeasurementError):
            opcheck.selected(devices, ["XM4", "XM9*"])


class Margins(unittest.TestCase):

    probes = {("csa", "XM1"): "@m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8",
              ("csa", "XM4"): "@m.xchannel.xcsa.xm4.msky130_fd_pr__nfet_01v8_lvt"}

    def test_pmos_and_nmos_margins(self):
        log = ("@m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] = -4.6e-01\n"
               "@m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vdsat] = -1.1e-01\n"
               "@m.xchannel.xcsa.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] = 2.0e-01\n"
               "@m.xchannel.xcsa.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat] = 1.7e-01\n")
        margins = opcheck.margins_from_log(log, self.probes)
        self.assertAlmostEqual(margins[("csa", "XM1")], 0.35)
        self.assertAlmostEqual(margins[("csa", "XM4")], 0.03)

    def test_missing_or_garbled_values_fail(self):
        partial = "@m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] = -4.6e-01\n"
        with self.assertRaises(opcheck.MeasurementError):
            opcheck.margins_from_log(partial, self.probes)
        garbled = "@m.xchannel.xcsa.xm1.msky130_fd_pr__pfet_01v8[vds] = nope\n"
        with self.assertRaises(opcheck.MeasurementError):
            opcheck.margins_from_log(garbled, self.probes)

    def test_smallest_in_either_order(self):
        self.assertEqual(opcheck.smallest({("csa", "XM1"): 0.35, ("csa", "XM4"): 0.03}), (("csa", "XM4"), 0.03))
        self.assertEqual(opcheck.smallest({("csa", "XM4"): 0.03, ("csa", "XM1"): 0.35}), (("csa", "XM4"), 0.03))
        with self.assertRaises(opcheck.MeasurementError):
            opcheck.smallest({})




class Levels(unittest.TestCase):

    good = ("v(pad) = 7.97e-01\nv(xchannel.vinr) = 8.05e-01\nv(xchannel.out) = 6.42e-01\n"
            "v(xchannel.sh) = 9.99e-01\nv(vbl) = 9.9975e-01\n")

    def test_working_point_passes(self):
        self.assertAlmostEqual(opcheck.check_levels(self.good)["v(xchannel.out)"], 0.642)

    def test_stuck_points_fail(self):
        stuck_input = self.good.replace("v(pad) = 7.97e-01", "v(pad) = 1.468e+00")
        stuck_output = self.good.replace("v(xchannel.out) = 6.42e-01", "v(xchannel.out) = 1.85e+00")
        stuck_shaper = self.good.replace("v(xchannel.sh) = 9.99e-01", "v(xchannel.sh) = 5.8e-03")
        for log in (stuck_input, stuck_output, stuck_shaper):
            with self.assertRaises(opcheck.MeasurementError):
                opcheck.check_levels(log)

    def test_missing_level_fails(self):
        with self.assertRaises(opcheck.MeasurementError):
            opcheck.check_levels(self.good.replace("v(vbl) = 9.9975e-01\n", ""))


if __name__ == "__main__":
    unittest.main()
