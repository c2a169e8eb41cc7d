#!/usr/bin/env python3
"""Phase margin of every loop of the channel, as in the stability bench, at the strip leakage of the run."""

import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import stability  # noqa: E402
from benchlib import (LEVELS, MeasurementError, check_levels, command_main, printed_values, run_ngspice,  # noqa: E402
                      schematic_device, signoff_paths)

# below this the strip leakage counts as zero when the printed source is compared with the request
LEAKAGE_FLOOR = 1e-15


def build_deck(root, header, netlist):
    loads = {}
    for name, cell, instance, terminal in stability.LOOPS:
        reference = schematic_device(root, cell, instance)
        netlist, loads[name] = stability.insert_probe(netlist, cell, reference, terminal, name)
    with open(os.path.join(root, "runs", "idle_leakage.spice")) as handle:
        stimuli = handle.read()
    control = stability.control_block(loads) + "print @ileak[dc]\n"
    # the default comes before the header so that a leakage set by the run overrides it
    return ("* stability at a set strip leakage\n.param ileak=1n\n" + f".include {header}\n" + netlist + stimuli
            + ".control\nset num_threads=1\n" + control + ".endc\n.end\n")


def simulated_leakage(log):
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == "@ileak[dc]":
            try:
                return float(fields[1])
            except ValueError:
                raise MeasurementError(f"unreadable leakage: {line.strip()}")
    raise MeasurementError("the strip leakage was not printed")


def printed_levels(log):
    return printed_values(log, LEVELS, required=False)


def check_leakage(log, requested):
    simulated = simulated_leakage(log)
    if requested is None:
        return simulated
    if abs(simulated - requested) > max(LEAKAGE_FLOOR, 1e-3 * abs(requested)):
        raise MeasurementError(f"the deck ran at {simulated:g} A of leakage, not {requested:g} A")
    return simulated


def turned_crossover(frequencies, gains):
    """Unity-gain frequency and phase margin of a negative loop, read modulo 360.

    With the CSA loop opened at the feedback device, the gate servo alone (it
    then sees the open CSA) has a pair of poles in the right half plane at low
    leakage: the loop gain peaks near 100 Hz and its phase rises by 360 degrees
    before the crossover.  The Bode margin is then read modulo 360; it says
    nothing of the servo, whose own loop is measured apart.  A loop whose phase
    at low frequency is not that of negative feedback, or does not climb more
    than half a turn above it below the crossover, is judged as the stability
    bench judges it.
    Returns the unity-gain frequency, the margin and whether it was turned.
    """
    unity, phase, above = stability.unity_crossing(frequencies, gains)
    phases = stability.unwrapped_phases(gains)
    turned = phase > 0 and abs(phases[0]) <= 90 and max(phases[:above + 1]) - phases[0] > 180
    if not turned:
        return (*stability.crossover(frequencies, gains), False)
    margin = 180 + phase - 360
    if not 0 < margin <= 180:
        raise MeasurementError(f"phase at the crossover is {phase:.0f} deg after a full turn")
    return unity, margin, True


def loop_margin(work, name):
    frequencies, v_load = stability.read_sweep(os.path.join(work, f"{name}_voltage.txt"))
    check, i_load = stability.read_sweep(os.path.join(work, f"{name}_current.txt"))
    if check != frequencies:
        raise MeasurementError("the two runs have different sweeps")
    gains = [stability.loop_gain(v, i) for v, i in zip(v_load, i_load)]
    unity, margin, turned = turned_crossover(frequencies, gains)
    if turned:
        print(f"# {name}: the phase climbs by a full turn below the crossover; margin read modulo 360")
    print(f"pm_{name}_deg = {margin:.2f}")
    print(f"unity_{name}_mhz = {unity / 1e6:.6f}")
    print(f"gain_1hz_{name}_db = {20 * math.log10(abs(gains[0])):.1f}")
    return margin


def main():
    root = os.getcwd()
    header, cells, work = signoff_paths()
    with open(cells) as handle:
        deck = build_deck(root, header, handle.read())
    log = run_ngspice(work, "stability_leakage", deck, root)
    requested = os.environ.get("SIGNOFF_ILEAK")
    leakage = check_leakage(log, float(requested) if requested else None)
    # the margins are printed even where the operating point is off, so that the log keeps
    # them for the record, but such a run still fails
    try:
        check_levels(log)
        level_error = None
    except MeasurementError as error:
        level_error = error
    levels = printed_levels(log)
    if "v(pad)" in levels and "v(xchannel.out)" in levels:
        print(f"feedback_drop_mv = {1e3 * (levels['v(pad)'] - levels['v(xchannel.out)']):.2f}")
    margins, errors = {}, []
    for name, _, _, _ in stability.LOOPS:
        try:
            margins[name] = loop_margin(work, name)
        except MeasurementError as error:
            errors.append(f"{name}: {error}")
    print(f"strip_leakage_na = {1e9 * leakage:.6g}")
    if margins and not errors:
        name, margin = stability.worst(margins)
        print(f"# smallest margin: {name}")
        print(f"phase_margin_deg = {margin:.2f}")
    if level_error:
        errors.insert(0, f"{level_error}; the margins above belong to that operating point")
    if errors:
        raise MeasurementError("; ".join(errors))


if __name__ == "__main__":
    command_main(main, "stability_leakage")
