import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "benches"))
import noise_model  # noqa: E402

from model import enc  # noqa: E402

STACK = "sky130_fd_pr__nfet_01v8_lvt L=8 W=0.42 nf=1"
NETLIST = f""".subckt csa in out cal vgf vinr rst ib vdd vss
XM1 x1 in vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=480 nf=48
Cw1 in out 2.5e-15
Cw2 in vss 40e-15
Cw3 out vss 10e-15
.ends
.subckt shaper in vgf vinr vbl tp0 tp1 rst out ib vdd vss
XCp[1] in sum sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCp[0] sum in sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCs[0] out1 sum sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XMpa[1] sum vgf pm vss {STACK}
XMpb[1] pm vgf pn vss {STACK}
XMpc[1] pn vgf in vss {STACK}
XMpa[0] sum vgf qm vss {STACK}
XMpb[0] qm vgf qn vss {STACK}
XMpc[0] qn vgf in vss
+ {STACK}
XM11 f1b vinr t1 t1 sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4
XRH sum vc vss sky130_fd_pr__res_high_po_0p35 L=1002.0 mult=1 m=1
Cw1 sum vss 100f m=1
.ends
"""


COPIES = ".subckt shaper in out\n" + "".join(f"XMpc[{index}] q{index} vgf in vss {STACK}\n" for index in range(100)) + \
    ".ends\n"


class Netlist(unittest.TestCase):

    def test_copies_counted_by_their_ends_on_the_input(self):
        self.assertEqual(noise_model.copy_count(NETLIST), 2)
        without = NETLIST.replace("vgf", "vgx")
        with self.assertRaises(noise_model.MeasurementError):
            noise_model.copy_count(without)

    def test_shaper_block_replaces_the_copies_by_their_current(self):
        block = noise_model.shaper_block(NETLIST, 2e-9)
        lines = block.splitlines()
        self.assertEqual(lines[0], ".subckt shaper_block in vgf vinr vbl tp0 tp1 rst out ib vdd vss")
        self.assertFalse(any(line.lower().startswith("xmp") for line in lines))
        self.assertIn("icopies sum in dc 2e-09", lines)
        self.assertIn("XM11 f1b vinr t1 t1 sky130_fd_pr__pfet_01v8_lvt L=1 W=40 nf=4", lines)
        self.assertEqual(lines[-1], ".ends")

    def test_pole_zero_capacitors_either_way_round(self):
        found = noise_model.pole_zero_capacitors(NETLIST)
        self.assertEqual([fields[0] for fields in found], ["XCp[1]", "XCp[0]"])
        with self.assertRaises(noise_model.MeasurementError):
            noise_model.pole_zero_capacitors(NETLIST.replace(" sum ", " sux "))

    def test_input_wiring_to_every_net_or_to_the_output(self):
        self.assertAlmostEqual(noise_model.input_wiring(NETLIST), 42.5e-15, delta=1e-21)
        self.assertAlmostEqual(noise_model.input_wiring(NETLIST, "out"), 2.5e-15, delta=1e-21)

    def test_internal_nets_leave_the_ports_out(self):
        lines = noise_model.subcircuit(NETLIST, "shaper")
        ports = noise_model.subcircuit_ports(NETLIST, "shaper")
        nets = noise_model.internal_nets(lines, ports)
        self.assertEqual(nets, {"sum", "pm", "pn", "qm", "qn", "out1", "f1b", "t1", "vc"})

    def test_node_guesses_only_for_nets_inside_the_back_end(self):
        nodeset = "\n".join([
            ".param nodeset_code = 0",
            ".nodeset v(pad)=0.8",
            ".nodeset v(xchannel.out)=0.64",
            ".nodeset v(xchannel.sh)=1.0",
            ".nodeset v(xchannel.xshaper.sum)=0.81",
            ".nodeset v(xchannel.xshaper.pm)=0.7",
            ".nodeset v(xchannel.xcsa.x1)=1.5",
            ".nodeset v(xchannel.xdac.gone)=0.1",
        ]) + "\n"
        cells = NETLIST + ".subckt trim_dac sh vthr inp inn d0 d1 d2 d3 d4 d5 half vbl ib vdd vss\n.ends\n" \
                          ".subckt discriminator inp inn hit ib vdd vss\n.ends\n"
        block = noise_model.shaper_block(cells, 2e-9) + noise_model.BACK_END
        with tempfile.TemporaryDirectory() as root:
            os.makedirs(os.path.join(root, "spice"))
            with open(os.path.join(root, "spice", "channel.nodeset"), "w") as handle:
                handle.write(nodeset)
            kept = noise_model.block_nodesets(root, cells, block).splitlines()
        self.assertEqual(kept, [".param nodeset_code = 0", ".nodeset v(xchannel.sh)=1.0",
                                ".nodeset v(xchannel.xshaper.sum)=0.81", ".nodeset v(xchannel.xcsa.x1)=1.5"])


class Referral(unittest.TestCase):
    """The model's terms against closed forms on an ideal CR-RC2 channel."""

    FREQUENCY = np.logspace(1, 8, 141)
    FEEDBACK = 50e-15
    CAPACITANCE = 2.4e-12

    def setUp(self):
        transfer = enc.crrc_transfer(self.FREQUENCY, 0.5e-6, 2, 1.0 / self.FEEDBACK)
        self.gain = enc.crrc_peak_gain(2, 1.0 / self.FEEDBACK)
        quiet = np.zeros(self.FREQUENCY.size)
        shot = np.full(self.FREQUENCY.size, float(enc.shot_noise(1e-9)))
        self.channel = {"frequency": self.FREQUENCY, "transfer": transfer, "leakage": 1e-9, "clamp_currents": [0.0],
                        "gain_per_electron": self.gain * 1.602176634e-19}
        self.blocks = {"pad_capacitance": 0.0, "gate_capacitance": self.CAPACITANCE - 1.5e-12, "miller_capacitance": 0.0,
                       "input_capacitors": 0.0, "wiring": 0.0, "white": 1e-30, "flicker": 1e-30,
                       "feedback_noise": shot, "copy_noise": shot, "sink_noise": np.full(self.FREQUENCY.size, 4e-22),
                       "feedback_capacitance": self.FEEDBACK, "pole_zero_capacitance": 100 * self.FEEDBACK,
                       "path": {"in": np.full(self.FREQUENCY.size, 7e-3), "vbnf": np.full(self.FREQUENCY.size, 3e-3),
                                "vcpf": np.zeros(self.FREQUENCY.size), "vcnf": np.zeros(self.FREQUENCY.size)}}
        self.back_end = {"shaper_noise": quiet, "replica_noise": quiet, "replica_transfer": quiet,
                         "bias_noise": {"vbnf": np.full(self.FREQUENCY.size, 1e-16), "vcpf": quiet, "vcnf": quiet}}

    def test_copies_count_at_one_over_n(self):
        # 100 copies with Cp = 100 Cf: their noise power is that of one stack over 100
        terms, _, _ = noise_model.channel_model(self.channel, self.blocks, self.back_end, COPIES)
        self.assertAlmostEqual(terms.parallel["copies"] / terms.parallel["feedback"], 0.1, places=9)
        self.assertAlmostEqual(terms.parallel["strip"] / terms.parallel["feedback"], 1.0, places=9)

    def test_output_currents_referred_through_the_input_device(self):
        terms, capacitance, _ = noise_model.channel_model(self.channel, self.blocks, self.back_end, COPIES)
        alone = enc.enc_terms(self.FREQUENCY, self.channel["transfer"], self.gain, capacitance,
                              voltage_noise={"sink": 4e-22 / 7e-3 ** 2, "bias": 1e-16 * (3e-3 / 7e-3) ** 2})
        self.assertAlmostEqual(capacitance, self.CAPACITANCE, delta=1e-24)
        self.assertAlmostEqual(terms.series["sink"] / alone.series["sink"], 1.0, places=9)
        self.assertAlmostEqual(terms.series["bias"] / alone.series["bias"], 1.0, places=9)
        # 4e-22 A^2/Hz over 7 mS is 2.86 nV/sqrt(Hz) at 2.4 pF and 1 us
        self.assertAlmostEqual(terms.series["sink"], 40.0, delta=1.0)

    def test_shaper_noise_counts_as_measured(self):
        # a flat floor at the output rises in f S(f) to the grid's top, as the channel's does
        floor = np.full(self.FREQUENCY.size, 1e-15)
        self.back_end["shaper_noise"] = floor
        terms, _, _ = noise_model.channel_model(self.channel, self.blocks, self.back_end, COPIES)
        direct = math.sqrt(enc.integrate(self.FREQUENCY, floor)) / (1.602176634e-19 * self.gain)
        self.assertAlmostEqual(terms.parallel["shaper"] / direct, 1.0, places=9)


if __name__ == "__main__":
    unittest.main()
