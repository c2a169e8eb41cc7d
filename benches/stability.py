#!/usr/bin/env python3
"""Loop gain and phase margin of every feedback loop in the channel.

Each loop is opened at one device terminal by a probe: a 0 V source in series
with that terminal and a 0 A source into the driving node, both with zero AC
value in normal operation. One AC run with a voltage injected by the probe and
one with a current injected at the node give Middlebrook's T_v and T_i, which
combine into the loop gain with every loading kept.
"""

import cmath
import math
import os

from benchlib import (CHANNEL_INSTANCES, MeasurementError, check_levels, command_main, copies, idle_deck,
                      join_continuations, level_prints, printed_values, run_ngspice, schematic_device,
                      signoff_paths)

# loop, cell, instance, index of the opened terminal on the instance line
LOOPS = [
    ("csa", "csa", "XM1", 2),
    ("servo", "csa", "XMS1", 2),
    ("stage1", "shaper", "XM12", 2),
    ("stage2", "shaper", "XM21", 2),
    ("holder", "shaper", "XMH2", 2),
    ("converter", "trim_dac", "XMinminus", 2),
]

# the shaper's stages again while a restore holds them at the baseline: stage 1 keeps one
# unit of Cs, stage 2 follows vbl
RESTORE_LOOPS = [
    ("stage1_restore", "shaper", "XM12", 2),
    ("stage2_restore", "shaper", "XM21", 2),
]

# loops whose gain at the shaper's 225 kHz peak is printed
STAGE_LOOPS = ("stage1", "stage2")
SWEEP = "dec 10 1 300meg"


def insert_probe(netlist, cell, reference, terminal, probe):
    """Puts one terminal net of a transistor behind a probe, in every copy of that transistor.

    reference holds the transistor's schematic fields; terminal 1 is its drain, 2 its gate,
    3 its source. In an extracted cell each finger of the transistor is a copy of its own.
    Returns the netlist and the name of the new node on the transistor's side.
    """
    if terminal not in (1, 2, 3) or terminal >= len(reference):
        raise MeasurementError(f"{reference[0]} in {cell} has no terminal {terminal}")
    node = reference[terminal].lower()
    load = f"{node}_{probe}"
    names = {name.lower() for name in copies(netlist, cell, reference)}
    lines = join_continuations(netlist)
    inside, ports, placed = False, None, False
    for index, line in enumerate(list(lines)):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = True
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            if "vss" not in ports:
                raise MeasurementError(f"{cell} has no vss port for the current probe")
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword in names:
            positions = [2] if terminal == 2 else [k for k in (1, 3) if fields[k].lower() == node]
            fields[positions[0]] = load
            lines[index] = " ".join(fields)
    text = []
    for line in lines:
        text.append(line)
        fields = line.split()
        if not placed and fields and fields[0].lower() in names and load in fields:
            text += [f"vprobe_{probe} {node} {load} dc 0 ac 0", f"iprobe_{probe} vss {node} dc 0 ac 0"]
            placed = True
    return "\n".join(text) + "\n", load


def loop_gain(v_load, i_load):
    """Middlebrook's loop gain from the two injection runs.

    v_load: voltage on the loaded side of the probe while the probe injects 1 V,
    so the driving side sits at v_load + 1.
    i_load: current through the probe into the loaded side while 1 A is injected
    at the driving node, the rest flowing into the driving side.
    """
    t_voltage = -(v_load + 1) / v_load
    t_current = (1 - i_load) / i_load
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def unwrapped_phases(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def unity_crossing(frequencies, gains):
    """Unity-gain frequency, unwrapped phase there, and the index of the sample above it.

    The crossing is the last fall through unity, so a stage loop that also
    carries a slow outer loop is judged where it hands over to the open stage.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasurementError("loop gain data is missing or uneven")
    if abs(gains[0]) <= 1:
        raise MeasurementError("loop gain is below unity at the lowest frequency")
    phases = unwrapped_phases(gains)
    for k in range(len(gains) - 1, 0, -1):
        if abs(gains[k]) <= 1 < abs(gains[k - 1]):
            above, below = math.log(abs(gains[k - 1])), math.log(abs(gains[k]))
            share = above / (above - below)
            log_f = math.log(frequencies[k - 1]) + share * math.log(frequencies[k] / frequencies[k - 1])
            return math.exp(log_f), phases[k - 1] + share * (phases[k] - phases[k - 1]), k - 1
    raise MeasurementError("loop gain never falls to unity in the sweep")


def crossover(frequencies, gains):
    """Unity-gain frequency and phase margin of a loop gain sampled over frequency."""
    unity, phase, _ = unity_crossing(frequencies, gains)
    margin = 180 + phase
    # a phase lead at the crossover means the probe sits in a positive loop
    if margin > 180:
        raise MeasurementError(f"phase at the crossover is {phase:.0f} deg, positive feedback")
    return unity, margin


def gain_at(frequencies, gains, frequency):
    for k in range(1, len(frequencies)):
        if frequencies[k - 1] <= frequency <= frequencies[k]:
            share = math.log(frequency / frequencies[k - 1]) / math.log(frequencies[k] / frequencies[k - 1])
            return abs(gains[k - 1]) ** (1 - share) * abs(gains[k]) ** share
    raise MeasurementError(f"{frequency} Hz lies outside the sweep")


def read_sweep(path):
    """One complex vector from an ngspice wrdata file: frequency, real part, imaginary part."""
    if not os.path.exists(path):
        raise MeasurementError(f"{path} was not written")
    frequencies, values = [], []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasurementError(f"{path}: {len(fields)} columns, expected 3")
            try:
                frequency, real, imaginary = (float(field) for field in fields)
            except ValueError:
                raise MeasurementError(f"{path}: unreadable line: {line.strip()}")
            frequencies.append(frequency)
            values.append(complex(real, imaginary))
    if len(frequencies) < 2:
        raise MeasurementError(f"{path} holds no sweep")
    return frequencies, values


def worst(margins):
    """The loop with the smallest phase margin."""
    if not margins:
        raise MeasurementError("no loop was measured")
    return min(margins.items(), key=lambda item: item[1])


def control_block(loads, loops, checks=True):
    lines = ["set wr_singlescale", "op"] + ([level_prints(), f"print v(xchannel.{CHANNEL_INSTANCES['shaper']}.vc)"]
                                           if checks else [])
    for name, cell, _, _ in loops:
        path = f"xchannel.{CHANNEL_INSTANCES[cell]}"
        source = f"v.{path}.vprobe_{name}"
        current = f"i.{path}.iprobe_{name}"
        lines += [
            f"alter @{source}[acmag] = 1",
            f"ac {SWEEP}",
            f"wrdata {name}_voltage.txt v({path}.{loads[name]})",
            f"alter @{source}[acmag] = 0",
            f"alter @{current}[acmag] = 1",
            f"ac {SWEEP}",
            f"wrdata {name}_current.txt i({source})",
            f"alter @{current}[acmag] = 0",
        ]
    return "\n".join(lines) + "\n"


def build_deck(root, header, netlist, loops=LOOPS, checks=True):
    loads = {}
    for name, cell, instance, terminal in loops:
        reference = schematic_device(root, cell, instance)
        netlist, loads[name] = insert_probe(netlist, cell, reference, terminal, name)
    return idle_deck("stability, every loop opened by a probe", header, netlist,
                     control_block(loads, loops, checks), root)


def restore_state(netlist, holder_level):
    """The cell netlist with the stretcher's restore and gate held high and the holder's
    integrator output held at its idle level, as it holds it through a gate."""
    lines = join_continuations(netlist)
    out, inside, found = [], None, set()
    for line in lines:
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1:
            inside = fields[1].lower()
            out.append(line)
            if inside == "pulse_stretcher":
                ports = [field.lower() for field in fields[2:]]
                if not {"gate", "blr", "ib", "vdd"} <= set(ports):
                    raise MeasurementError("pulse_stretcher lacks a port of the restore state")
                out += ["rstate_gate gate vdd 1k", "rstate_blr blr vdd 1k", "rstate_ib ib vdd 100k"]
                found.add(inside)
            elif inside == "shaper":
                out.append(f"vstate_hold vc vss dc {holder_level}")
                found.add(inside)
            continue
        if keyword == ".ends":
            inside = None
        if inside == "pulse_stretcher":
            continue
        out.append(line)
    if found != {"pulse_stretcher", "shaper"}:
        raise MeasurementError("the netlist lacks the stretcher or the shaper")
    return "\n".join(out) + "\n"


def margins_of(work, loops):
    margins = {}
    for name, _, _, _ in loops:
        frequencies, v_load = read_sweep(os.path.join(work, f"{name}_voltage.txt"))
        check, i_load = read_sweep(os.path.join(work, f"{name}_current.txt"))
        if check != frequencies:
            raise MeasurementError(f"{name}: the two runs have different sweeps")
        gains = [loop_gain(v, i) for v, i in zip(v_load, i_load)]
        unity, margin = crossover(frequencies, gains)
        margins[name] = margin
        print(f"pm_{name}_deg = {margin:.2f}")
        print(f"unity_{name}_mhz = {unity / 1e6:.4f}")
        print(f"gain_1hz_{name}_db = {20 * math.log10(abs(gains[0])):.1f}")
        if name in STAGE_LOOPS:
            print(f"loop_gain_{name}_225khz = {gain_at(frequencies, gains, 225e3):.1f}")
    return margins


def main():
    root = os.getcwd()
    header, cells, work = signoff_paths()
    with open(cells) as handle:
        netlist = handle.read()
    log = run_ngspice(work, "stability", build_deck(root, header, netlist), root)
    check_levels(log)
    holder = f"v(xchannel.{CHANNEL_INSTANCES['shaper']}.vc)"
    holder_level = printed_values(log, [holder])[holder]
    margins = margins_of(work, LOOPS)

    deck = build_deck(root, header, restore_state(netlist, holder_level), RESTORE_LOOPS, checks=False)
    run_ngspice(work, "stability_restore", deck, root)
    margins.update(margins_of(work, RESTORE_LOOPS))
    name, margin = worst(margins)
    print(f"# smallest margin: {name}")
    print(f"phase_margin_deg = {margin:.2f}")


if __name__ == "__main__":
    command_main(main, "stability")
