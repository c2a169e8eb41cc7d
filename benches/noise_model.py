#!/usr/bin/env python3
"""Noise and offset model of the channel, with its parameters from block simulations at the bench's corner."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benchlib import (MeasurementError, check_levels, command_main, copies, join_continuations,  # noqa: E402
                      kit_model, level_prints, printed_values, run_ngspice, schematic_device, schematic_netlist,
                      signoff_paths, subcircuit)
from model import decay, enc, physics, scurve, search  # noqa: E402

STRIP_CAPACITANCE = 1.5e-12
LEAKAGE = 1e-9
LOW_LEAKAGE = 1e-10
SWEEP = "dec 20 10 100meg"

# gate-referred noise of the input device is fitted as e_w^2 + A_f / f over this band
FIT_BAND = (1e3, 10e6)

# The feedback stack's noise enters the model as its whole spectrum, because it rises at low
# frequencies and, where its inner nodes are shorted by their capacitance, above 100 kHz. Its
# ratio to 2qI is printed from the band where it is white.
FEEDBACK_BAND = (300.0, 30e3)

# Terms measured at the shaper output share the grid's upper end with the transistors' .noise.
# The output has a floor of about 35 nV/sqrt(Hz) there, so their tails are judged at the low end only.
MEASURED_AT_OUTPUT = ("shaper", "replica")

# the stack's resistance seen from out, read well below the CSA's return
RESISTANCE_FREQUENCY = 100.0

# one hit on the channel; the CSA output's return is fitted from 80 % to 20 % of its peak
HIT_ARRIVAL = 1e-6
RETURN_STOP = 10e-6
RETURN_SPAN = (0.8, 0.2)

# a block held at the channel's levels must reproduce them this closely
LEVEL_TOLERANCE = 5e-3
CURRENT_TOLERANCE = 0.02

OFFSET_SAMPLES = 16
SILICON_CHANNELS = 2000
SEED = 1
LINES_KEV = (4.0, 8.0, 10.0)
PEAKING_CODES = (0, 1, 2, 3)
TRIMMED_LIMIT = 6e-3

# the devices whose operating points the model reads, by schematic name
INPUT_DEVICE = ("csa", "XM1")
FEEDBACK_STACK = [("csa", "XMfa"), ("csa", "XMfb"), ("csa", "XMfc")]
CLAMPS = [("input_pad", "XM1"), ("input_pad", "XM2")]
INPUT_CAPACITORS = [("csa", "XC1"), ("csa", "XC2")]
FEEDBACK_CAPACITOR = "XC1"
SINK = ("csa", "XM4")
SINK_RESISTOR = ("csa", "XR2")
SIGNAL_PATH = [("csa", "XM1"), ("csa", "XM2"), ("csa", "XM3"), ("csa", "XM4")]
COPY_STACK = [("shaper", "XMpa[0]"), ("shaper", "XMpb[0]"), ("shaper", "XMpc[0]")]

# the CSA's bias nodes on the gates of the sink and the two cascodes, and the signal path's
# copies that excite the input and each of those gates
BIAS_NODES = ("vbnf", "vcpf", "vcnf")
SIGNAL_PATH_GATES = {"in": "sp_in_", "vbnf": "sp_bn_", "vcpf": "sp_cp_", "vcnf": "sp_cn_"}
CSA_LEVELS = [f"v(xchannel.xcsa.{node})" for node in ("vbnf", "vcpf", "vcnf", "x2")] + ["v(xchannel.xshaper.sum)"]
CHANNEL_LEVELS = ["v(xchannel.vgf)", "v(xchannel.inp)", "v(xchannel.inn)", "v(vdd)"] + CSA_LEVELS


def probe(cell, name, fields):
    instance = {"input_pad": "xpad", "csa": "xcsa"}[cell]
    return f"@m.xchannel.{instance}.{name.lower()}.m{fields[5].lower()}"


def device_line(fields, name, nodes):
    """A schematic device line renamed and reconnected for a block of its own."""
    return " ".join([name] + nodes + fields[1 + len(nodes):]) + "\n"


def schematic_line(root, cell, name):
    for fields in subcircuit(schematic_netlist(root, cell), cell):
        if fields[0].lower() == name.lower():
            return fields
    raise MeasurementError(f"no instance {name} in {cell}")


def read_columns(path, columns):
    """wrdata output: frequency and value pairs, one pair for each vector."""
    if not os.path.exists(path):
        raise MeasurementError(f"{os.path.basename(path)} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 100:
        raise MeasurementError(f"{os.path.basename(path)} has {data.shape} values")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_spectrum(work, name, frequency):
    """One wrdata spectrum on the channel's frequency grid."""
    check, (values,) = read_columns(os.path.join(work, name), 1)
    if len(check) != len(frequency) or not np.allclose(check, frequency):
        raise MeasurementError(f"{name} is not on the channel's frequency grid")
    return values


def level_of(levels, name):
    return levels[f"v({name})"]


# channel: operating point, charge transfer, output noise

def channel_deck(root, header, netlist, probes, leakage, suffix, sweep):
    with open(os.path.join(root, "benches", "idle.spice")) as handle:
        idle = handle.read()
    with open(os.path.join(root, "benches", "peaking_code.spice")) as handle:
        peaking = handle.read()
    prints = "".join(f"print {name}\n" for name in probes + CHANNEL_LEVELS)
    deck = (f"* model, channel at its corner\n.include {header}\n.param ileak={leakage}\n" + netlist + idle +
            "ihit 0 pad 0 ac 1\n" + peaking +
            ".control\nset num_threads=1\nset sqrnoise\nop\n" + level_prints() + prints +
            f"ac {SWEEP}\nlet transimpedance = mag(v(xchannel.sh))\nwrdata transfer{suffix}.txt transimpedance\n"
            f"noise v(xchannel.sh) ihit {SWEEP}\nlet noise_total = onoise_total\nprint noise_total\n"
            f"setplot previous\nwrdata output_noise{suffix}.txt onoise_spectrum\n"
            "print peaking_code_gain\nprint peaking_code\n")
    if sweep:
        deck += code_sweep() + return_run()
    return deck + ".endc\n.end\n"


def code_sweep():
    """Charge gain, peaking time, transfer and output noise at every peaking code."""
    lines = []
    for code in PEAKING_CODES:
        lines += [f"let sweep_level1 = {code // 2} * supply\n", f"let sweep_level0 = {code % 2} * supply\n",
                  "alter vtp1 dc = $&sweep_level1\n", "alter vtp0 dc = $&sweep_level0\n",
                  "alter @ipick[pulse] = [ 0 35.25n 0.5u 1n 1n 9n 1 ]\n", "tran 2n 3.5u 0 10n\n",
                  "meas tran sweep_base avg v(xchannel.sh) from=0.2u to=0.5u\n",
                  "meas tran sweep_low min v(xchannel.sh) from=0.5u to=3.5u\n",
                  "meas tran sweep_tpeak min_at v(xchannel.sh) from=0.5u to=3.5u\n",
                  f"let gain_code{code} = (sweep_base - sweep_low) / 2200\n",
                  f"let peaking_code{code} = sweep_tpeak - 0.5055u\n",
                  f"print gain_code{code} peaking_code{code}\n",
                  "alter @ipick[pulse] = [ 0 0 0.5u 1n 1n 9n 1 ]\n",
                  f"ac {SWEEP}\nlet transimpedance = mag(v(xchannel.sh))\n"
                  f"wrdata transfer_code{code}.txt transimpedance\n",
                  f"noise v(xchannel.sh) ihit {SWEEP}\nlet noise_code{code} = onoise_total\n"
                  f"print noise_code{code}\n"]
    return "".join(lines)


def return_run():
    """One 2200-electron hit and the CSA output's return, for the decay fit."""
    return (f"alter @ipick[pulse] = [ 0 35.25n {HIT_ARRIVAL - 5e-9:g} 1n 1n 9n 1 ]\n"
            f"tran 5n {RETURN_STOP:g} 0 20n\nwrdata csa_return.txt v(xchannel.out) v(xchannel.vgf)\n")


def run_channel(root, header, netlist, work, leakage, suffix="", sweep=False):
    probes = {}
    for cell, name in [INPUT_DEVICE] + FEEDBACK_STACK + CLAMPS + [SINK]:
        reference = schematic_device(root, cell, name)
        found = copies(netlist, cell, reference)
        probes[(cell, name)] = [probe(cell, copy, reference) for copy in found]
    names = [f"{p}[{quantity}]" for cell, name in probes for p in probes[(cell, name)]
             for quantity in ("id", "gm", "vgs", "vds")]
    deck = channel_deck(root, header, netlist, names, leakage, suffix, sweep)
    log = run_ngspice(work, f"model_channel{suffix}", deck, root)
    levels = check_levels(log)
    codes = [f"{quantity}{code}" for code in PEAKING_CODES for quantity in ("gain_code", "peaking_code", "noise_code")]
    values = printed_values(log, names + CHANNEL_LEVELS + ["noise_total", "peaking_code_gain", "peaking_code"] +
                            (codes if sweep else []))
    values.update(levels)

    def total(key, quantity):
        return sum(values[f"{p}[{quantity}]"] for p in probes[key])

    def first(key, quantity):
        return values[f"{probes[key][0]}[{quantity}]"]

    frequency, (transimpedance,) = read_columns(os.path.join(work, f"transfer{suffix}.txt"), 1)
    channel = {
        "leakage": leakage,
        "levels": values,
        "input_current": abs(total(INPUT_DEVICE, "id")),
        "input_gm": total(INPUT_DEVICE, "gm"),
        "input_vds": first(INPUT_DEVICE, "vds"),
        "feedback_current": abs(first(FEEDBACK_STACK[0], "id")),
        "sink_current": abs(total(SINK, "id")),
        "clamp_currents": [total(key, "id") for key in CLAMPS],
        "frequency": frequency,
        "transfer": transimpedance * 2 * math.pi * frequency,
        "output_noise": read_spectrum(work, f"output_noise{suffix}.txt", frequency),
        "noise_total": values["noise_total"],
        "gain_per_electron": values["peaking_code_gain"],
        "peaking_code": int(round(values["peaking_code"])),
    }
    if sweep:
        channel["codes"] = {}
        for code in PEAKING_CODES:
            code_transimpedance = read_spectrum(work, f"transfer_code{code}.txt", frequency)
            channel["codes"][code] = {"gain_per_electron": values[f"gain_code{code}"],
                                      "peaking_time": values[f"peaking_code{code}"],
                                      "noise_total": values[f"noise_code{code}"],
                                      "transfer": code_transimpedance * 2 * math.pi * frequency}
        path = os.path.join(work, "csa_return.txt")
        if not os.path.exists(path):
            raise MeasurementError("csa_return.txt was not written")
        waveform = np.loadtxt(path, ndmin=2)
        if waveform.shape[1] != 4 or not np.allclose(waveform[:, 0], waveform[:, 2]):
            raise MeasurementError(f"csa_return.txt has {waveform.shape} values")
        time, output, gate = waveform[:, 0], waveform[:, 1], waveform[:, 3]
        try:
            fitted = decay.fit_decay(time, output, HIT_ARRIVAL, RETURN_SPAN)
        except ValueError as error:
            raise MeasurementError(f"CSA return: {error}") from None

        # the feedback gate's share of the output's excursion over the fitted span
        span = (time >= HIT_ARRIVAL + fitted.start) & (time <= HIT_ARRIVAL + fitted.end)
        gate_baseline = float(np.mean(gate[time < HIT_ARRIVAL]))
        channel["return"] = fitted
        channel["gate_follow"] = float(np.mean((gate[span] - gate_baseline) / (output[span] - fitted.baseline)))
    return channel


# blocks: input device, feedback stack, sink, signal path, pole-zero copy, pad, capacitors

def signal_path_lines(root, tag, levels, excited):
    """The CSA's input device, cascodes and sink with every gate and the output held, one gate excited."""
    vdd = levels["v(vdd)"]
    gates = {"in": level_of(levels, "pad"), "vcpf": level_of(levels, "xchannel.xcsa.vcpf"),
             "vcnf": level_of(levels, "xchannel.xcsa.vcnf"), "vbnf": level_of(levels, "xchannel.xcsa.vbnf")}
    nets = {"vdd": f"{tag}vdd", "vss": "0", "out": f"{tag}out", "x1": f"{tag}x1", "x2": f"{tag}x2",
            "xd": f"{tag}xd"}
    nets.update({gate: f"{tag}{gate}" for gate in gates})
    lines = [f"v{tag}vdd {tag}vdd 0 {vdd}\n", f"v{tag}out {tag}out 0 {level_of(levels, 'xchannel.out')}\n"]
    for gate, level in gates.items():
        lines.append(f"v{tag}{gate} {tag}{gate} 0 dc {level} ac {1 if gate == excited else 0}\n")
    for cell, name in SIGNAL_PATH:
        fields = schematic_device(root, cell, name)
        lines.append(device_line(fields, f"x{tag}{name.lower()}", [nets[net.lower()] for net in fields[1:5]]))
    fields = schematic_line(root, *SINK_RESISTOR)
    lines.append(device_line(fields, f"x{tag}r2", [nets[net.lower()] for net in fields[1:4]]))
    return lines


def blocks_deck(root, header, netlist, channel, suffix):
    levels = channel["levels"]
    vdd = levels["v(vdd)"]
    pad, out, gate = levels["v(pad)"], levels["v(xchannel.out)"], levels["v(xchannel.vgf)"]
    input_fields = schematic_device(root, *INPUT_DEVICE)
    lines = [f"* model, blocks at the channel's operating point\n.include {header}\n", netlist]

    # input device at the channel's vgs and vds; h converts its drain current to a voltage
    lines += [f"vsource_m1 s1 0 {vdd}\n",
              f"vgate_m1 g1 0 dc {pad} ac 1\n",
              f"vdrain_m1 d1x 0 {vdd - abs(channel['input_vds'])}\n",
              "vsense_m1 d1 d1x 0\n",
              device_line(input_fields, "xinput", ["d1", "g1", "s1", "s1"]),
              "hsense_m1 n1 0 vsense_m1 1\n"]

    # feedback stack between the input and output levels, excited once from the input for its
    # noise and once from the output for the resistance that the CSA's return sees
    for prefix, in_ac, out_ac in (("f", 1, 0), ("r", 0, 1)):
        nodes = {"in": f"{prefix}in", "out": f"{prefix}out", "vgf": f"{prefix}gate", "vss": "0",
                 "fm": f"{prefix}m", "fn": f"{prefix}n"}
        for cell, name in FEEDBACK_STACK:
            fields = schematic_device(root, cell, name)
            lines.append(device_line(fields, f"x{prefix}{name.lower()}", [nodes[net.lower()] for net in fields[1:5]]))
        lines += [f"vin_{prefix} {prefix}inx 0 dc {pad} ac {in_ac}\n", f"vsense_{prefix} {prefix}inx {prefix}in 0\n",
                  f"vout_{prefix} {prefix}out 0 dc {out} ac {out_ac}\n", f"vgate_{prefix} {prefix}gate 0 {gate}\n"]
    lines.append("hsense_f nf 0 vsense_f 1\n")

    # one pole-zero copy of the stack, from the stage-1 summing node to the CSA output
    nodes = {"sum": "pin", "in": "pout", "vgf": "pgate", "vss": "0", "pm": "pm", "pn": "pn"}
    for index, (cell, name) in enumerate(COPY_STACK):
        fields = schematic_device(root, cell, name)
        lines.append(device_line(fields, f"xcopy{index}", [nodes[net.lower()] for net in fields[1:5]]))
    lines += [f"vin_p pinx 0 {level_of(levels, 'xchannel.xshaper.sum')}\n", "vsense_p pinx pin 0\n",
              f"vout_p pout 0 {out}\n", f"vgate_p pgate 0 dc {gate} ac 1\n", "hsense_p np 0 vsense_p 1\n"]

    # sink and its degeneration with the drain held at the cascode's source
    fields = schematic_device(root, *SINK)
    resistor = schematic_line(root, *SINK_RESISTOR)
    sink_nets = {"x2": "kd", "vbnf": "kg", "xd": "ks", "vss": "0"}
    lines += [device_line(fields, "xsink", [sink_nets[net.lower()] for net in fields[1:5]]),
              device_line(resistor, "xsinkr", [sink_nets[net.lower()] for net in resistor[1:4]]),
              f"vgate_k kg 0 dc {level_of(levels, 'xchannel.xcsa.vbnf')} ac 1\n",
              f"vdrain_k kdx 0 {level_of(levels, 'xchannel.xcsa.x2')}\n", "vsense_k kdx kd 0\n",
              "hsense_k nk 0 vsense_k 1\n"]

    # signal path, one copy for each gate that is excited
    for excited, tag in SIGNAL_PATH_GATES.items():
        lines += signal_path_lines(root, tag, levels, excited)

    # drawn pad at the input level
    lines += [f"vsupply_pad padvdd 0 {vdd}\n", f"vpad padnode 0 dc {pad} ac 1\n",
              "xpadblock padnode padvdd 0 input_pad\n"]

    # feedback, injection and pole-zero capacitors
    for cell, name in INPUT_CAPACITORS:
        fields = schematic_line(root, cell, name)
        node = f"c{name.lower()}"
        lines += [f"v{node} {node} 0 dc 0 ac 1\n",
                  " ".join([f"x{node}", node, "0"] + fields[3:]) + "\n"]
    pole_zero = pole_zero_capacitors(netlist)
    lines.append("vcpz cpz 0 dc 0 ac 1\n")
    lines += [" ".join([f"xcpz{index}", "cpz", "0"] + fields[3:]) + "\n" for index, fields in enumerate(pole_zero)]

    capacitors = [f"cap_{name.lower()}" for _, name in INPUT_CAPACITORS] + ["cap_pole_zero"]
    control = [".control\nset num_threads=1\nset sqrnoise\nop\n",
               "print @m.xinput.m{0}[gm] @m.xinput.m{0}[cgg] @m.xinput.m{0}[id]\n".format(input_fields[5].lower()),
               "print i(vsense_f) i(vsense_p) i(vsense_k) i(vpad)\n",
               "ac dec 1 100k 100k\n",
               "let pad_capacitance = -imag(i(vpad)) / (2 * pi * 1e5)\n"]
    for _, name in INPUT_CAPACITORS:
        control.append(f"let cap_{name.lower()} = -imag(i(vc{name.lower()})) / (2 * pi * 1e5)\n")
    control += ["let cap_pole_zero = -imag(i(vcpz)) / (2 * pi * 1e5)\n",
                f"let path_capacitance = -imag(i(v{SIGNAL_PATH_GATES['in']}in)) / (2 * pi * 1e5)\n",
                "print pad_capacitance path_capacitance " + " ".join(capacitors) + "\n",
                f"ac dec 1 {RESISTANCE_FREQUENCY:g} {RESISTANCE_FREQUENCY:g}\n",
                "let feedback_out_conductance = -real(i(vsense_r))\nprint feedback_out_conductance\n",
                f"ac {SWEEP}\n"]
    for excited, tag in SIGNAL_PATH_GATES.items():
        control.append(f"let path_{excited} = mag(i(v{tag}out))\n")
    control += ["wrdata signal_path{0}.txt {1}\n".format(suffix, " ".join(f"path_{gate}" for gate in SIGNAL_PATH_GATES)),
                f"noise v(n1) vgate_m1 {SWEEP}\nsetplot previous\nwrdata input_noise{suffix}.txt inoise_spectrum\n",
                f"noise v(nf) vin_f {SWEEP}\nsetplot previous\nwrdata feedback_noise{suffix}.txt onoise_spectrum\n",
                f"noise v(np) vgate_p {SWEEP}\nsetplot previous\nwrdata copy_noise{suffix}.txt onoise_spectrum\n",
                f"noise v(nk) vgate_k {SWEEP}\nsetplot previous\nwrdata sink_noise{suffix}.txt onoise_spectrum\n",
                ".endc\n.end\n"]
    return "".join(lines + control)


def input_wiring(netlist, other=None):
    """Extracted wiring capacitance of the CSA's input net, to every net or to one other."""
    total = 0.0
    for fields in subcircuit(netlist, "csa"):
        nets = (fields[1].lower(), fields[2].lower())
        if fields[0].lower().startswith("c") and "in" in nets and (other is None or other in nets):
            total += float(fields[3])
    return total


def pole_zero_capacitors(netlist):
    """The shaper's capacitors from its input to the stage-1 summing node."""
    found = [fields for fields in subcircuit(netlist, "shaper")
             if fields[0].lower().startswith("x") and "cap" in fields[3].lower()
             and {fields[1].lower(), fields[2].lower()} == {"in", "sum"}]
    if not found:
        raise MeasurementError("the shaper has no capacitor from in to sum")
    return found


def run_blocks(root, header, netlist, work, channel, suffix=""):
    log = run_ngspice(work, f"model_blocks{suffix}", blocks_deck(root, header, netlist, channel, suffix), root)
    input_model = schematic_device(root, *INPUT_DEVICE)[5].lower()
    capacitors = [f"cap_{name.lower()}" for _, name in INPUT_CAPACITORS]
    names = [f"@m.xinput.m{input_model}[{quantity}]" for quantity in ("gm", "cgg", "id")]
    values = printed_values(log, names + ["i(vsense_f)", "i(vsense_p)", "i(vsense_k)", "feedback_out_conductance",
                                          "pad_capacitance", "path_capacitance", "cap_pole_zero"] + capacitors)

    frequency = channel["frequency"]
    gate_noise = read_spectrum(work, f"input_noise{suffix}.txt", frequency)
    feedback_noise = read_spectrum(work, f"feedback_noise{suffix}.txt", frequency)
    check, paths = read_columns(os.path.join(work, f"signal_path{suffix}.txt"), len(SIGNAL_PATH_GATES))
    if len(check) != len(frequency) or not np.allclose(check, frequency):
        raise MeasurementError("the signal path's sweep is not on the channel's frequency grid")

    # S_v = e_w^2 + A_f / f, least squares on f S_v over the fit band
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    weights = 1.0 / (frequency[band] * gate_noise[band])
    design = np.column_stack([frequency[band], np.ones(band.sum())]) * weights[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, frequency[band] * gate_noise[band] * weights, rcond=None)
    if white <= 0 or flicker <= 0:
        raise MeasurementError("the input device's noise does not fit white plus flicker")

    flat = (frequency >= FEEDBACK_BAND[0]) & (frequency <= FEEDBACK_BAND[1])
    if not values["feedback_out_conductance"] > 0.0:
        raise MeasurementError("the feedback stack conducts nothing from the output")
    if not values["path_capacitance"] >= values[names[1]] > 0.0:
        raise MeasurementError("the input device's capacitance on its cascode is below its own cgg")
    return {
        "gm": values[names[0]],
        "gate_capacitance": values[names[1]],
        "miller_capacitance": values["path_capacitance"] - values[names[1]],
        "current": abs(values[names[2]]),
        "white": white,
        "flicker": flicker,
        "feedback_current": abs(values["i(vsense_f)"]),
        "feedback_resistance": 1.0 / values["feedback_out_conductance"],
        "feedback_noise": feedback_noise,
        "feedback_white": float(np.median(feedback_noise[flat])),
        "copy_current": abs(values["i(vsense_p)"]),
        "copy_noise": read_spectrum(work, f"copy_noise{suffix}.txt", frequency),
        "sink_current": abs(values["i(vsense_k)"]),
        "sink_noise": read_spectrum(work, f"sink_noise{suffix}.txt", frequency),
        "path": dict(zip(SIGNAL_PATH_GATES, paths)),
        "pad_capacitance": values["pad_capacitance"],
        "input_capacitors": sum(values[name] for name in capacitors),
        "feedback_capacitance": values[f"cap_{FEEDBACK_CAPACITOR.lower()}"] + input_wiring(netlist, "out"),
        "pole_zero_capacitance": values["cap_pole_zero"],
        "wiring": input_wiring(netlist),
    }


# back end: the shaper, DAC and discriminator behind a held CSA output, and the CSA's bias chain

def subcircuit_ports(netlist, cell):
    for line in join_continuations(netlist):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == cell:
            return [field for field in fields[2:] if "=" not in field]
    raise MeasurementError(f"no subcircuit {cell} in the netlist")


def is_copy(fields):
    """A pole-zero copy of the feedback stack: a kit transistor of the shaper driven from vgf."""
    return kit_model(fields) is not None and len(fields) > 5 and fields[2].lower() == "vgf"


def copy_count(netlist):
    """Number of pole-zero copies, the copy devices that end on the shaper's input."""
    count = sum(1 for fields in subcircuit(netlist, "shaper")
                if is_copy(fields) and "in" in (fields[1].lower(), fields[3].lower()))
    if count == 0:
        raise MeasurementError("the shaper has no pole-zero copy on its input")
    return count


def shaper_block(netlist, copies_current):
    """The shaper with its pole-zero copies replaced by their noiseless DC current.

    The copies' noise is a term of its own. Their small-signal conductance only loads
    the held input here, so the shaper's own noise at its output does not change.
    """
    lines = [".subckt shaper_block " + " ".join(subcircuit_ports(netlist, "shaper")) + "\n"]
    lines += [" ".join(fields) + "\n" for fields in subcircuit(netlist, "shaper") if not is_copy(fields)]
    lines += [f"icopies sum in dc {copies_current}\n", ".ends\n"]
    return "".join(lines)


BACK_END = """.subckt model_back_end out in vgf vinr tp0 tp1 rst cal ib_csa ib_shaper ib_disc ib_dac vbl vthr
+ d0 d1 d2 d3 d4 d5 half vdd vss
xcsa in out cal vgf replica rst ib_csa vdd vss csa
xshaper out vgf vinr vbl tp0 tp1 rst vss vss sh ib_shaper vdd vss shaper_block
xdac sh vthr inp inn d0 d1 d2 d3 d4 d5 half vbl ib_dac vdd vss trim_dac
xdisc inp inn hit ib_disc vdd vss discriminator
cw_sh sh vss 30f
cw_inp inp vss 10f
cw_inn inn vss 10f
cw_hit hit vss 10f
.ends
"""


def internal_nets(lines, ports):
    nets = set()
    for fields in lines:
        name = fields[0].lower()
        if name.startswith(("x", "m")):
            terminals = [field for field in fields[1:] if "=" not in field][:-1]
        elif name[0] in "rcvil":
            terminals = fields[1:3]
        else:
            continue
        nets.update(net.lower() for net in terminals)
    return nets - {port.lower() for port in ports} - {"0"}


def block_nodesets(root, netlist, block_text):
    """The channel's node guesses for the nets that the back end keeps inside it."""
    text = netlist + block_text
    wrapper = subcircuit(text, "model_back_end")
    allowed = {f"xchannel.{net}" for net in internal_nets(wrapper, subcircuit_ports(text, "model_back_end"))}
    for instance, cell in (("xcsa", "csa"), ("xshaper", "shaper_block"), ("xdac", "trim_dac"),
                           ("xdisc", "discriminator")):
        allowed |= {f"xchannel.{instance}.{net}"
                    for net in internal_nets(subcircuit(text, cell), subcircuit_ports(text, cell))}
    kept = []
    with open(os.path.join(root, "spice", "channel.nodeset")) as handle:
        for line in handle:
            match = re.match(r"\s*\.nodeset\s+v\(([^)]+)\)", line, re.IGNORECASE)
            if line.lstrip().lower().startswith(".param") or (match and match.group(1).lower() in allowed):
                kept.append(line)
    return "".join(kept)


BIAS_PROBES = [f"v(xchannel.xcsa.{node})" for node in BIAS_NODES] + ["v(xchannel.replica)"]


def back_end_deck(root, header, netlist, channel, blocks, suffix):
    levels = channel["levels"]
    supply = levels["v(vdd)"]
    code = channel["peaking_code"]
    block_text = shaper_block(netlist, copy_count(netlist) * blocks["copy_current"]) + BACK_END
    sources = [
        "vdd vdd 0 {vdd}\n",
        "* bias references, 10 uA each, and the references behind their source resistance\n",
        *[f"iib_{name} ib_{name} 0 10u\nrib_{name} ib_{name} 0 100meg\ncib_{name} ib_{name} 0 1p\n"
          for name in ("shaper", "disc", "dac")],
        "* the noise analyses of the CSA's bias nodes name this reference as their input\n",
        "iib_csa ib_csa 0 dc 10u ac 1\nrib_csa ib_csa 0 100meg\ncib_csa ib_csa 0 1p\n",
        "vvbl vbl_source 0 1.0\nrvbl vbl_source vbl 100\n",
        "vvthr vthr_source 0 1.0\nrvthr vthr_source vthr 100\n",
        f"vtp1 tp1_source 0 {supply * (code // 2)}\nrtp1 tp1_source tp1 1k\n",
        f"vtp0 tp0_source 0 {supply * (code % 2)}\nrtp0 tp0_source tp0 1k\n",
        "vrst rst_source 0 0\nrrst rst_source rst 1k\n",
        "vcal cal_source 0 0\nrcal cal_source cal 1k\n",
        ".param nodeset_code = 32\n",
        "vd5 d5_source 0 {vdd}\nrd5 d5_source d5 1k\n",
        *[f"vd{bit} d{bit} 0 0\n" for bit in range(5)],
        "vhalf half 0 0\n",
        "* the CSA's input, output and feedback gate, and the shaper's reference, held at the channel's levels\n",
        f"vin_held in_held 0 {level_of(levels, 'pad')}\n",
        f"vout_held out_held 0 {level_of(levels, 'xchannel.out')}\n",
        f"vvgf_held vgf_held 0 {level_of(levels, 'xchannel.vgf')}\n",
        f"vvinr_held vinr_held 0 dc {level_of(levels, 'xchannel.vinr')} ac 1\n",
        "xchannel out_held in_held vgf_held vinr_held tp0 tp1 rst cal ib_csa ib_shaper ib_disc ib_dac vbl vthr\n"
        "+ d0 d1 d2 d3 d4 d5 half vdd 0 model_back_end\n",
    ]
    control = [".control\nset num_threads=1\nset sqrnoise\nop\n",
               "print v(xchannel.sh) v(vbl) " + " ".join(BIAS_PROBES) + "\n",
               f"ac {SWEEP}\nlet replica_transfer = mag(v(xchannel.sh))\n",
               f"wrdata replica_transfer{suffix}.txt replica_transfer\n",
               f"noise v(xchannel.sh) vvinr_held {SWEEP}\nsetplot previous\n",
               f"wrdata shaper_noise{suffix}.txt onoise_spectrum\n"]
    for node in BIAS_NODES:
        control.append(f"noise v(xchannel.xcsa.{node}) iib_csa {SWEEP}\nsetplot previous\n"
                       f"wrdata bias_{node}{suffix}.txt onoise_spectrum\n")
    control += [f"noise v(xchannel.replica) iib_csa {SWEEP}\nsetplot previous\n",
                f"wrdata replica_noise{suffix}.txt onoise_spectrum\n", ".endc\n.end\n"]
    return "".join([f"* model, shaper and CSA bias chain at the channel's levels\n.include {header}\n", netlist,
                    block_text, block_nodesets(root, netlist, block_text)] + sources + control)


def run_back_end(root, header, netlist, work, channel, blocks, suffix=""):
    deck = back_end_deck(root, header, netlist, channel, blocks, suffix)
    log = run_ngspice(work, f"model_back_end{suffix}", deck, root)
    values = printed_values(log, ["v(xchannel.sh)", "v(vbl)"] + BIAS_PROBES)
    levels = channel["levels"]
    if abs(values["v(xchannel.sh)"] - values["v(vbl)"]) > 0.05:
        raise MeasurementError("the shaper block's output is off its baseline")
    for node, level in [(f"v(xchannel.xcsa.{node})", f"v(xchannel.xcsa.{node})") for node in BIAS_NODES] + \
            [("v(xchannel.replica)", "v(xchannel.vinr)")]:
        if abs(values[node] - levels[level]) > LEVEL_TOLERANCE:
            raise MeasurementError(f"the CSA bias block gives {node} = {values[node]:.4f} V, "
                                   f"the channel {levels[level]:.4f} V")

    frequency = channel["frequency"]
    return {
        "shaper_noise": read_spectrum(work, f"shaper_noise{suffix}.txt", frequency),
        "replica_transfer": read_spectrum(work, f"replica_transfer{suffix}.txt", frequency),
        "replica_noise": read_spectrum(work, f"replica_noise{suffix}.txt", frequency),
        "bias_noise": {node: read_spectrum(work, f"bias_{node}{suffix}.txt", frequency) for node in BIAS_NODES},
    }


# the model at one leakage

def check_blocks(channel, blocks):
    pairs = (("input device", blocks["current"], channel["input_current"], CURRENT_TOLERANCE),
             ("feedback stack", blocks["feedback_current"], channel["feedback_current"], 0.1),
             ("sink", blocks["sink_current"], channel["sink_current"], CURRENT_TOLERANCE))
    for name, alone, inside, tolerance in pairs:
        if abs(alone / inside - 1) > tolerance:
            raise MeasurementError(f"the {name} alone carries {alone:.4g} A, in the channel {inside:.4g} A")


def channel_model(channel, blocks, back_end, netlist, transfer=None, gain=None):
    """ENC terms of the channel from the block parameters, through a charge transfer and gain."""
    frequency = channel["frequency"]
    measured = channel["transfer"]
    transfer = measured if transfer is None else transfer
    gain = channel["gain_per_electron"] / physics.ELEMENTARY_CHARGE if gain is None else gain
    capacitance = (STRIP_CAPACITANCE + blocks["pad_capacitance"] + blocks["gate_capacitance"] +
                   blocks["miller_capacitance"] + blocks["input_capacitors"] + blocks["wiring"])
    clamp_leakage = sum(abs(current) for current in channel["clamp_currents"])
    path = blocks["path"]

    # a current at the summing node counts at the input divided by Cp / Cf
    copies = (copy_count(netlist) * blocks["copy_noise"] *
              (blocks["feedback_capacitance"] / blocks["pole_zero_capacitance"]) ** 2)

    # the shaper's noise and the replica level's, referred to the input through the measured transfer
    shaper = enc.referred_current_noise(frequency, measured, back_end["shaper_noise"])
    replica = enc.referred_current_noise(frequency, measured,
                                         back_end["replica_noise"] * back_end["replica_transfer"] ** 2)

    # currents at the CSA output refer to the input through the input device's transconductance
    bias_current = sum(back_end["bias_noise"][node] * path[node] ** 2 for node in BIAS_NODES)
    terms = enc.enc_terms(
        frequency, transfer, gain, capacitance,
        current_noise={"strip": enc.shot_noise(channel["leakage"]), "feedback": blocks["feedback_noise"],
                       "clamps": enc.shot_noise(clamp_leakage), "copies": copies, "shaper": shaper,
                       "replica": replica},
        voltage_noise={"input_white": blocks["white"], "sink": blocks["sink_noise"] / path["in"] ** 2,
                       "bias": bias_current / path["in"] ** 2},
        flicker={"input_flicker": blocks["flicker"]}, measured=MEASURED_AT_OUTPUT)
    return terms, capacitance, clamp_leakage


def run_model(root, header, netlist, work, leakage, suffix="", sweep=False):
    channel = run_channel(root, header, netlist, work, leakage, suffix, sweep)
    blocks = run_blocks(root, header, netlist, work, channel, suffix)
    check_blocks(channel, blocks)
    back_end = run_back_end(root, header, netlist, work, channel, blocks, suffix)
    try:
        terms, capacitance, clamp_leakage = channel_model(channel, blocks, back_end, netlist)
    except ValueError as error:
        raise MeasurementError(f"model at {leakage:g} A: {error}") from None
    return {"channel": channel, "blocks": blocks, "back_end": back_end, "terms": terms,
            "capacitance": capacitance, "clamp_leakage": clamp_leakage,
            "transistors": math.sqrt(channel["noise_total"]) / channel["gain_per_electron"]}


# offsets with mismatch: shaper baseline from the channel, discriminator alone

def sample_header(header, work, seed):
    with open(header) as handle:
        text = handle.read()
    if "MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=", text, re.MULTILINE):
        raise MeasurementError("the corner header has no mismatch switch or seed")
    text = text.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=.*$", f".option seed={seed}", text, flags=re.MULTILINE)
    path = os.path.join(work, f"header_sample_{seed}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def baseline_deck(root, header, netlist):
    with open(os.path.join(root, "benches", "idle.spice")) as handle:
        idle = handle.read()
    return (f"* model, shaper baseline of one mismatch sample\n.include {header}\n.param ileak={LEAKAGE}\n" +
            netlist + idle + ".control\nset num_threads=1\nop\n" + level_prints() +
            "let baseline = v(xchannel.sh) - v(vbl)\nprint baseline\n.endc\n.end\n")


def discriminator_deck(header, netlist, common_mode, supply):
    low, high = common_mode - 0.04, common_mode + 0.04
    return (f"* model, discriminator offset of one mismatch sample\n.include {header}\n" + netlist +
            f"vdd vdd 0 {supply}\niib ib 0 10u\nrib ib 0 100meg\n"
            f"vinn inn 0 {common_mode}\nvinp inp 0 {common_mode}\n"
            "xdisc inp inn hit ib vdd 0 discriminator\nchit hit 0 5f\n"
            f".control\nset num_threads=1\ndc vinp {low} {high} 0.0002\n"
            f"meas dc trip when v(hit)={supply / 2}\n"
            f"let discriminator = trip - {common_mode}\nprint discriminator\n.endc\n.end\n")


def run_offsets(root, header, netlist, work, common_mode, supply):
    baselines, discriminators = [], []
    for seed in range(1, OFFSET_SAMPLES + 1):
        sample = sample_header(header, work, seed)
        log = run_ngspice(work, f"model_baseline_{seed}", baseline_deck(root, sample, netlist), root)
        check_levels(log)
        baselines.append(printed_values(log, ["baseline"])["baseline"])
        log = run_ngspice(work, f"model_discriminator_{seed}",
                          discriminator_deck(sample, netlist, common_mode, supply), root)
        discriminators.append(printed_values(log, ["discriminator"])["discriminator"])
    return np.array(baselines), np.array(discriminators)


# the model

def print_terms(terms, prefix):
    for kind in (terms.parallel, terms.series, terms.flicker):
        for name, value in kind.items():
            print(f"enc_{prefix}{name}_e = {value:.2f}")


def main():
    root = os.getcwd()
    header, cells, work = signoff_paths()
    with open(cells) as handle:
        netlist = handle.read()

    nominal = run_model(root, header, netlist, work, LEAKAGE, sweep=True)
    low = run_model(root, header, netlist, work, LOW_LEAKAGE, suffix="_low")
    channel, blocks, terms = nominal["channel"], nominal["blocks"], nominal["terms"]
    transistors = nominal["transistors"]
    error = 100 * (terms.total - transistors) / transistors
    low_error = 100 * (low["terms"].total - low["transistors"]) / low["transistors"]

    frequency, transfer = channel["frequency"], channel["transfer"]
    gain = channel["gain_per_electron"] / physics.ELEMENTARY_CHARGE
    peaking_time = 1e-6
    coefficients = enc.shaping_coefficients(frequency, transfer, gain, peaking_time)
    print(f"# parameters from block simulations at {os.environ.get('SIGNOFF_CORNER', '?')}")
    print(f"input_gm_ms = {1e3 * blocks['gm']:.3f}")
    print(f"input_white_nv = {1e9 * math.sqrt(blocks['white']):.3f}")
    print(f"input_flicker_v2 = {blocks['flicker']:.4e}")
    print(f"feedback_resistance_gohm = {1e-9 * blocks['feedback_resistance']:.4f}")
    print(f"feedback_current_na = {1e9 * blocks['feedback_current']:.4f}")
    print(f"feedback_noise_2qi = {blocks['feedback_white'] / enc.shot_noise(abs(blocks['feedback_current'])):.3f}")
    print(f"sink_current_ua = {1e6 * blocks['sink_current']:.2f}")
    print(f"pole_zero_copies = {copy_count(netlist)}")
    print(f"copy_current_na = {1e9 * blocks['copy_current']:.4f}")
    print(f"clamp_leakage_pa = {1e12 * nominal['clamp_leakage']:.3f}")
    print(f"c_total_pf = {1e12 * nominal['capacitance']:.4f}")
    print(f"c_pad_ff = {1e15 * blocks['pad_capacitance']:.2f}")
    print(f"c_gate_ff = {1e15 * blocks['gate_capacitance']:.2f}")
    print(f"c_gate_miller_ff = {1e15 * blocks['miller_capacitance']:.2f}")
    print(f"c_feedback_injection_ff = {1e15 * blocks['input_capacitors']:.2f}")
    print(f"c_feedback_ff = {1e15 * blocks['feedback_capacitance']:.2f}")
    print(f"c_pole_zero_pf = {1e12 * blocks['pole_zero_capacitance']:.4f}")
    print(f"c_wiring_ff = {1e15 * blocks['wiring']:.2f}")
    print(f"peaking_code = {channel['peaking_code']}")
    print(f"gain_uv_per_e = {1e6 * channel['gain_per_electron']:.3f}")
    print(f"f_current = {coefficients.current:.4f}")
    print(f"f_voltage = {coefficients.voltage:.4f}")
    print(f"f_flicker = {coefficients.flicker:.4f}")
    print_terms(terms, "")
    print(f"enc_model_e = {terms.total:.2f}")
    print(f"enc_transistors_e = {transistors:.2f}")
    print(f"enc_error_signed_pct = {error:.2f}")
    print(f"enc_error_pct = {abs(error):.2f}")

    # the same model at 0.1 nA, every block held at the channel's levels there
    print(f"feedback_resistance_low_gohm = {1e-9 * low['blocks']['feedback_resistance']:.4f}")
    print(f"feedback_current_low_na = {1e9 * low['blocks']['feedback_current']:.4f}")
    print(f"peaking_code_low = {low['channel']['peaking_code']}")
    print_terms(low["terms"], "low_")
    print(f"enc_low_model_e = {low['terms'].total:.2f}")
    print(f"enc_low_transistors_e = {low['transistors']:.2f}")
    print(f"enc_error_low_signed_pct = {low_error:.2f}")
    print(f"enc_error_low_pct = {abs(low_error):.2f}")

    # the CSA's return: Cf times the stack's resistance seen from out, against the transistors
    predicted = blocks["feedback_capacitance"] * blocks["feedback_resistance"]
    low_predicted = low["blocks"]["feedback_capacitance"] * low["blocks"]["feedback_resistance"]
    fitted = channel["return"]
    print(f"csa_decay_model_us = {1e6 * predicted:.3f}")
    print(f"csa_decay_transistors_us = {1e6 * fitted.time_constant:.3f}")
    print(f"csa_decay_error_pct = {100 * (predicted - fitted.time_constant) / fitted.time_constant:.2f}")
    print(f"csa_return_step_mv = {1e3 * abs(fitted.amplitude):.3f}")
    print(f"csa_return_misfit_pct = {100 * fitted.misfit:.3f}")
    print(f"csa_return_gate_follow_pct = {100 * channel['gate_follow']:.1f}")
    print(f"csa_decay_low_model_us = {1e6 * low_predicted:.2f}")

    # every peaking code with the same parameters
    for code, sweep in channel["codes"].items():
        code_gain = sweep["gain_per_electron"] / physics.ELEMENTARY_CHARGE
        try:
            code_terms, _, _ = channel_model(channel, blocks, nominal["back_end"], netlist,
                                             sweep["transfer"], code_gain)
        except ValueError as error:
            raise MeasurementError(f"model at peaking code {code}: {error}") from None
        print(f"peaking_code{code}_us = {1e6 * sweep['peaking_time']:.4f}")
        print(f"enc_code{code}_model_e = {code_terms.total:.2f}")
        print(f"enc_code{code}_transistors_e = {math.sqrt(sweep['noise_total']) / sweep['gain_per_electron']:.2f}")

    # S-curves and lines of the model's channel
    gain_volts = channel["gain_per_electron"]
    for energy_kev in LINES_KEV:
        energy = 1e3 * energy_kev
        amplitude = gain_volts * physics.electrons(energy)
        sigma = gain_volts * math.sqrt(terms.total ** 2 + physics.fano_variance(energy))
        thresholds = amplitude + sigma * np.array([-2.0, -1.0, 0.0, 1.0, 2.0])
        probabilities = scurve.hit_probability(thresholds, amplitude, sigma)
        label = f"{energy_kev:g}kev"
        print(f"# S-curve {label}: " + ", ".join(f"{1e3 * t:.1f} mV {p:.3f}" for t, p in zip(thresholds, probabilities)))
        print(f"scurve_{label}_mid_mv = {1e3 * amplitude:.2f}")
        print(f"scurve_{label}_sigma_mv = {1e3 * sigma:.3f}")
        print(f"line_{label}_fwhm_ev = {2.3548 * physics.PAIR_ENERGY * sigma / gain_volts:.1f}")

    # untrimmed offset and the search in silicon
    common_mode = 0.5 * (channel["levels"]["v(xchannel.inp)"] + channel["levels"]["v(xchannel.inn)"])
    baselines, discriminators = run_offsets(root, header, netlist, work, common_mode,
                                            channel["levels"]["v(vdd)"])
    baseline_sigma, discriminator_sigma = np.std(baselines, ddof=1), np.std(discriminators, ddof=1)
    untrimmed_sigma = math.hypot(baseline_sigma, discriminator_sigma)
    print(f"baseline_sigma_mv = {1e3 * baseline_sigma:.3f}")
    print(f"discriminator_sigma_mv = {1e3 * discriminator_sigma:.3f}")
    print(f"untrimmed_sigma_mv = {1e3 * untrimmed_sigma:.3f}")

    offsets = search.draw_offsets(untrimmed_sigma, SILICON_CHANNELS, SEED)
    for label, settings in (("", search.SearchSettings()),
                            ("_consecutive", search.SearchSettings(interval=1))):
        residual = search.residuals(offsets, frequency, channel["output_noise"], SEED, settings)
        share = search.share_beyond(residual, TRIMMED_LIMIT)
        print(f"silicon_trimmed_rms{label}_mv = {1e3 * float(np.sqrt(np.mean(residual ** 2))):.3f}")
        print(f"silicon_beyond_6mv{label}_pct = {100 * share.share:.3f}")
        print(f"silicon_beyond_6mv{label}_upper_pct = {100 * share.upper_limit:.3f}")
    print(f"output_noise_mv = {1e3 * math.sqrt(channel['noise_total']):.3f}")


if __name__ == "__main__":
    command_main(main, "model")
