#!/usr/bin/env python3
"""Saturation margin, vds less vdsat, of every tail, mirror, load and input device at the idle operating point."""

import fnmatch
import os
import re

from benchlib import (CHANNEL_INSTANCES, MeasurementError, check_levels, command_main, copies, idle_deck,
                      kit_model, level_prints, run_ngspice, schematic_device, schematic_netlist,
                      signoff_paths, subcircuit)

# instances that must be saturated; diodes, switches, logic and the MOS resistors are left out
SATURATED = {
    "csa": ["XM1", "XM2", "XM3", "XM4", "XMfa", "XMR1", "XMR3", "XMN2", "XMN3", "XMB1", "XMB2",
            "XMB3", "XMS1", "XMS2", "XMS3", "XMS6", "XMS7", "XMS9", "XMC1"],
    "shaper": ["XM11", "XM12", "XM13", "XM14", "XM13c", "XM14c", "XM18a", "XM18b", "XM18ac", "XM18bc",
               "XM15", "XM16", "XM17", "XM21", "XM22", "XM23", "XM24", "XM23c", "XM24c", "XM28a", "XM28b",
               "XM28ac", "XM28bc", "XM25", "XM26", "XM27", "XMB[1-9]", "XMB1[0-2]", "XMH[0-9]", "XMH10",
               "XMI0", "XMI9"],
    "trim_dac": ["XMunit*", "XMref[0-9]*", "XMcasp*", "XMcasn*", "XMcasfix*", "XMrefcas",
                 "XMpout", "XMtail", "XMinplus", "XMinminus", "XMloadout", "XMcasbias"],
    "discriminator": ["XMB2", "XMT", "XM1", "XM2", "XM4"],
}

# the required margin above vdsat
MARGIN = 0.05


def transistors(netlist, cell):
    """Instance name and model of every kit transistor in one subcircuit."""
    found = []
    for fields in subcircuit(netlist, cell):
        model = kit_model(fields) if fields[0].lower().startswith("x") else None
        if model:
            found.append((fields[0], model))
    return found


def selected(devices, patterns):
    chosen = [(name, model) for name, model in devices
              if any(fnmatch.fnmatchcase(name.lower(), pattern.lower()) for pattern in patterns)]
    for pattern in patterns:
        if not any(fnmatch.fnmatchcase(name.lower(), pattern.lower()) for name, _ in devices):
            raise MeasurementError(f"no instance matches {pattern}")
    return chosen


def probe_name(cell, name, model):
    return f"@m.xchannel.{CHANNEL_INSTANCES[cell]}.{name.lower()}.m{model}"


def margins_from_log(log, probes):
    """Pairs of printed vds and vdsat for each probe, as |vds| - |vdsat|."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(@\S+)\[(vds|vdsat)\]\s*=\s*(\S+)", line)
        if match:
            try:
                values[(match.group(1), match.group(2))] = float(match.group(3))
            except ValueError:
                raise MeasurementError(f"unreadable value: {line.strip()}")
    margins = {}
    for key, probe in probes.items():
        if (probe, "vds") not in values or (probe, "vdsat") not in values:
            raise MeasurementError(f"no operating point printed for {key}")
        margins[key] = abs(values[(probe, "vds")]) - abs(values[(probe, "vdsat")])
    return margins


def smallest(margins):
    if not margins:
        raise MeasurementError("no device was checked")
    return min(margins.items(), key=lambda item: item[1])


def main():
    root = os.getcwd()
    header, cells, work = signoff_paths()
    with open(cells) as handle:
        netlist = handle.read()
    probes = {}
    for cell, patterns in SATURATED.items():
        # names come from the schematic; a drawn cell has its own names and one device a finger
        for name, model in selected(transistors(schematic_netlist(root, cell), cell), patterns):
            for copy in copies(netlist, cell, schematic_device(root, cell, name)):
                key = name if copy.lower() == name.lower() else f"{name}/{copy}"
                probes[(cell, key)] = probe_name(cell, copy, model)
    prints = "".join(f"print {probe}[vds]\nprint {probe}[vdsat]\n" for probe in probes.values())
    deck = idle_deck("operating point of every tail, mirror and load", header, netlist,
                     "op\n" + level_prints() + prints, root)
    log = run_ngspice(work, "opcheck", deck, root)
    check_levels(log)
    margins = margins_from_log(log, probes)
    for cell in SATURATED:
        cell_margins = {key: value for key, value in margins.items() if key[0] == cell}
        (_, name), margin = smallest(cell_margins)
        print(f"# smallest margin in {cell}: {name}")
        print(f"margin_{cell}_mv = {1e3 * margin:.1f}")
    for (cell, name), margin in sorted(margins.items()):
        if margin < MARGIN:
            print(f"# below {1e3 * MARGIN:.0f} mV: {name} in {cell}, {1e3 * margin:.1f} mV")
    (cell, name), margin = smallest(margins)
    print(f"# smallest margin of all: {name} in {cell}")
    print(f"below_margin = {sum(1 for value in margins.values() if value < MARGIN)}")
    print(f"saturation_margin_mv = {1e3 * margin:.1f}")


if __name__ == "__main__":
    command_main(main, "opcheck")
