#!/usr/bin/env python3
"""Noise and offset model of the channel, with its parameters from block simulations at the bench's corner."""

import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benchlib import (MeasurementError, check_levels, command_main, copies, level_prints,  # noqa: E402
                      printed_values, run_ngspice, schematic_device, schematic_netlist, signoff_paths, subcircuit)
from model import enc, physics, scurve, search  # noqa: E402

STRIP_CAPACITANCE = 1.5e-12
LEAKAGE = 1e-9
SWEEP = "dec 20 10 100meg"

# gate-referred noise of the input device is fitted as e_w^2 + A_f / f over this band
FIT_BAND = (1e3, 10e6)

# The feedback stack's noise enters the model as its whole spectrum, because it rises at low
# frequencies and, where its inner nodes are shorted by their capacitance, above 100 kHz. Its
# ratio to 2qI is printed from the band where it is white.
FEEDBACK_BAND = (300.0, 30e3)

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


# channel: operating point, charge transfer, output noise

def channel_deck(root, header, netlist, probes):
    with open(os.path.join(root, "benches", "idle.spice")) as handle:
        idle = handle.read()
    with open(os.path.join(root, "benches", "peaking_code.spice")) as handle:
        peaking = handle.read()
    prints = "".join(f"print {name}\n" for name in probes)
    return (f"* model, channel at its corner\n.include {header}\n.param ileak={LEAKAGE}\n" + netlist + idle +
            "ihit 0 pad 0 ac 1\n" + peaking +
            ".control\nset num_threads=1\nset sqrnoise\nop\n" + level_prints() + prints +
            "print v(xchannel.vgf) v(xchannel.inp) v(xchannel.inn) v(vdd)\n"
            f"ac {SWEEP}\nlet transimpedance = mag(v(xchannel.sh))\nwrdata transfer.txt transimpedance\n"
            f"noise v(xchannel.sh) ihit {SWEEP}\nlet noise_total = onoise_total\nprint noise_total\n"
            "setplot previous\nwrdata output_noise.txt onoise_spectrum\n"
            "print peaking_code_gain\nprint peaking_code\n" + code_sweep() + ".endc\n.end\n")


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


def run_channel(root, header, netlist, work):
    probes = {}
    for cell, name in [INPUT_DEVICE] + FEEDBACK_STACK + CLAMPS:
        reference = schematic_device(root, cell, name)
        found = copies(netlist, cell, reference)
        probes[(cell, name)] = [probe(cell, copy, reference) for copy in found]
    names = [f"{p}[{quantity}]" for cell, name in probes for p in probes[(cell, name)]
             for quantity in ("id", "gm", "vgs", "vds")]
    log = run_ngspice(work, "model_channel", channel_deck(root, header, netlist, names), root)
    levels = check_levels(log)
    sweep = [f"{quantity}{code}" for code in PEAKING_CODES for quantity in ("gain_code", "peaking_code", "noise_code")]
    values = printed_values(log, names + sweep + ["v(xchannel.vgf)", "v(xchannel.inp)", "v(xchannel.inn)", "v(vdd)",
                                               "noise_total", "peaking_code_gain", "peaking_code"])
    values.update(levels)

    def total(key, quantity):
        return sum(values[f"{p}[{quantity}]"] for p in probes[key])

    def first(key, quantity):
        return values[f"{probes[key][0]}[{quantity}]"]

    frequency, (transimpedance,) = read_columns(os.path.join(work, "transfer.txt"), 1)
    check, (output_noise,) = read_columns(os.path.join(work, "output_noise.txt"), 1)
    if len(check) != len(frequency) or not np.allclose(check, frequency):
        raise MeasurementError("the AC and noise sweeps differ")
    codes = {}
    for code in PEAKING_CODES:
        check, (code_transimpedance,) = read_columns(os.path.join(work, f"transfer_code{code}.txt"), 1)
        if len(check) != len(frequency) or not np.allclose(check, frequency):
            raise MeasurementError(f"the AC sweep at peaking code {code} differs")
        codes[code] = {"gain_per_electron": values[f"gain_code{code}"], "peaking_time": values[f"peaking_code{code}"],
                       "noise_total": values[f"noise_code{code}"],
                       "transfer": code_transimpedance * 2 * math.pi * frequency}
    return {
        "codes": codes,
        "levels": values,
        "input_current": abs(total(INPUT_DEVICE, "id")),
        "input_gm": total(INPUT_DEVICE, "gm"),
        "input_vds": first(INPUT_DEVICE, "vds"),
        "feedback_current": abs(first(FEEDBACK_STACK[0], "id")),
        "clamp_currents": [total(key, "id") for key in CLAMPS],
        "frequency": frequency,
        "transfer": transimpedance * 2 * math.pi * frequency,
        "output_noise": output_noise,
        "noise_total": values["noise_total"],
        "gain_per_electron": values["peaking_code_gain"],
        "peaking_code": int(round(values["peaking_code"])),
    }


# blocks: input device, feedback stack, pad, input capacitors

def blocks_deck(root, header, netlist, channel):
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

    # feedback stack between the input and output levels
    nodes = {"in": "fin", "out": "fout", "vgf": "fgate", "vss": "0", "fm": "fm", "fn": "fn"}
    for cell, name in FEEDBACK_STACK:
        fields = schematic_device(root, cell, name)
        lines.append(device_line(fields, f"x{name.lower()}", [nodes[net.lower()] for net in fields[1:5]]))
    lines += [f"vin_f finx 0 dc {pad} ac 1\n", "vsense_f finx fin 0\n", f"vout_f fout 0 {out}\n",
              f"vgate_f fgate 0 {gate}\n", "hsense_f nf 0 vsense_f 1\n"]

    # drawn pad at the input level
    lines += [f"vsupply_pad padvdd 0 {vdd}\n", f"vpad padnode 0 dc {pad} ac 1\n",
              "xpadblock padnode padvdd 0 input_pad\n"]

    # feedback and injection capacitors
    for cell, name in INPUT_CAPACITORS:
        fields = schematic_line(root, cell, name)
        node = f"c{name.lower()}"
        lines += [f"v{node} {node} 0 dc 0 ac 1\n",
                  " ".join([f"x{node}", node, "0"] + fields[3:]) + "\n"]

    control = [".control\nset num_threads=1\nset sqrnoise\nop\n",
               "print @m.xinput.m{0}[gm] @m.xinput.m{0}[cgg] @m.xinput.m{0}[id]\n".format(input_fields[5].lower()),
               "print i(vsense_f) i(vpad)\n",
               "ac dec 1 100k 100k\n",
               "let feedback_conductance = real(i(vsense_f))\n",
               "let pad_capacitance = -imag(i(vpad)) / (2 * pi * 1e5)\n"]
    for _, name in INPUT_CAPACITORS:
        control.append(f"let cap_{name.lower()} = -imag(i(vc{name.lower()})) / (2 * pi * 1e5)\n")
    control.append("print feedback_conductance pad_capacitance " +
                   " ".join(f"cap_{name.lower()}" for _, name in INPUT_CAPACITORS) + "\n")
    control += [f"noise v(n1) vgate_m1 {SWEEP}\nsetplot previous\nwrdata input_noise.txt inoise_spectrum\n",
                f"noise v(nf) vin_f {SWEEP}\nsetplot previous\nwrdata feedback_noise.txt onoise_spectrum\n",
                ".endc\n.end\n"]
    return "".join(lines + control)


def input_wiring(netlist):
    """Extracted wiring capacitance of the CSA's input net."""
    total = 0.0
    for fields in subcircuit(netlist, "csa"):
        if fields[0].lower().startswith("c") and "in" in (fields[1].lower(), fields[2].lower()):
            total += float(fields[3])
    return total


def run_blocks(root, header, netlist, work, channel):
    log = run_ngspice(work, "model_blocks", blocks_deck(root, header, netlist, channel), root)
    input_model = schematic_device(root, *INPUT_DEVICE)[5].lower()
    capacitors = [f"cap_{name.lower()}" for _, name in INPUT_CAPACITORS]
    names = [f"@m.xinput.m{input_model}[{quantity}]" for quantity in ("gm", "cgg", "id")]
    values = printed_values(log, names + ["i(vsense_f)", "feedback_conductance", "pad_capacitance"] + capacitors)

    frequency, (gate_noise,) = read_columns(os.path.join(work, "input_noise.txt"), 1)
    check, (feedback_noise,) = read_columns(os.path.join(work, "feedback_noise.txt"), 1)
    if len(frequency) != len(channel["frequency"]) or len(check) != len(frequency):
        raise MeasurementError("the block noise sweeps differ from the channel's")

    # S_v = e_w^2 + A_f / f, least squares on f S_v over the fit band
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    weights = 1.0 / (frequency[band] * gate_noise[band])
    design = np.column_stack([frequency[band], np.ones(band.sum())]) * weights[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, frequency[band] * gate_noise[band] * weights, rcond=None)
    if white <= 0 or flicker <= 0:
        raise MeasurementError("the input device's noise does not fit white plus flicker")

    flat = (check >= FEEDBACK_BAND[0]) & (check <= FEEDBACK_BAND[1])
    return {
        "gm": values[names[0]],
        "gate_capacitance": values[names[1]],
        "current": abs(values[names[2]]),
        "white": white,
        "flicker": flicker,
        "feedback_current": abs(values["i(vsense_f)"]),
        "feedback_resistance": 1.0 / values["feedback_conductance"],
        "feedback_noise": feedback_noise,
        "feedback_white": float(np.median(feedback_noise[flat])),
        "pad_capacitance": values["pad_capacitance"],
        "input_capacitors": sum(values[name] for name in capacitors),
        "wiring": input_wiring(netlist),
    }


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

def main():
    root = os.getcwd()
    header, cells, work = signoff_paths()
    with open(cells) as handle:
        netlist = handle.read()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27")) + 273.15

    channel = run_channel(root, header, netlist, work)
    blocks = run_blocks(root, header, netlist, work, channel)
    if abs(blocks["current"] / channel["input_current"] - 1) > 0.02:
        raise MeasurementError("the input device alone does not carry the channel's current")
    if abs(blocks["feedback_current"] / channel["feedback_current"] - 1) > 0.1:
        raise MeasurementError("the feedback stack alone does not carry the channel's current")

    frequency, transfer = channel["frequency"], channel["transfer"]
    gain = channel["gain_per_electron"] / physics.ELEMENTARY_CHARGE
    capacitance = (STRIP_CAPACITANCE + blocks["pad_capacitance"] + blocks["gate_capacitance"] +
                   blocks["input_capacitors"] + blocks["wiring"])
    clamp_leakage = sum(abs(current) for current in channel["clamp_currents"])
    current_noise = {"strip": enc.shot_noise(LEAKAGE), "feedback": blocks["feedback_noise"],
                     "clamps": enc.shot_noise(clamp_leakage)}
    terms = enc.enc_terms(frequency, transfer, gain, capacitance, current_noise=current_noise,
                          voltage_noise={"input_white": blocks["white"]},
                          flicker={"input_flicker": blocks["flicker"]})
    transistors = math.sqrt(channel["noise_total"]) / channel["gain_per_electron"]
    error = 100 * (terms.total - transistors) / transistors

    peaking_time = 1e-6
    coefficients = enc.shaping_coefficients(frequency, transfer, gain, peaking_time)
    print(f"# parameters from block simulations at {os.environ.get('SIGNOFF_CORNER', '?')}")
    print(f"input_gm_ms = {1e3 * blocks['gm']:.3f}")
    print(f"input_white_nv = {1e9 * math.sqrt(blocks['white']):.3f}")
    print(f"input_flicker_v2 = {blocks['flicker']:.4e}")
    print(f"feedback_resistance_gohm = {1e-9 * blocks['feedback_resistance']:.3f}")
    print(f"feedback_current_na = {1e9 * blocks['feedback_current']:.4f}")
    print(f"feedback_noise_2qi = {blocks['feedback_white'] / enc.shot_noise(abs(blocks['feedback_current'])):.3f}")
    print(f"clamp_leakage_pa = {1e12 * clamp_leakage:.3f}")
    print(f"c_total_pf = {1e12 * capacitance:.4f}")
    print(f"c_pad_ff = {1e15 * blocks['pad_capacitance']:.2f}")
    print(f"c_gate_ff = {1e15 * blocks['gate_capacitance']:.2f}")
    print(f"c_feedback_injection_ff = {1e15 * blocks['input_capacitors']:.2f}")
    print(f"c_wiring_ff = {1e15 * blocks['wiring']:.2f}")
    print(f"peaking_code = {channel['peaking_code']}")
    print(f"gain_uv_per_e = {1e6 * channel['gain_per_electron']:.3f}")
    print(f"f_current = {coefficients.current:.4f}")
    print(f"f_voltage = {coefficients.voltage:.4f}")
    print(f"f_flicker = {coefficients.flicker:.4f}")
    for kind in (terms.parallel, terms.series, terms.flicker):
        for name, value in kind.items():
            print(f"enc_{name}_e = {value:.2f}")
    print(f"enc_model_e = {terms.total:.2f}")
    print(f"enc_transistors_e = {transistors:.2f}")
    print(f"enc_error_signed_pct = {error:.2f}")
    print(f"enc_error_pct = {abs(error):.2f}")

    # every peaking code with the same parameters
    for code, sweep in channel["codes"].items():
        code_gain = sweep["gain_per_electron"] / physics.ELEMENTARY_CHARGE
        code_terms = enc.enc_terms(frequency, sweep["transfer"], code_gain, capacitance, current_noise=current_noise,
                                   voltage_noise={"input_white": blocks["white"]},
                                   flicker={"input_flicker": blocks["flicker"]})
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
