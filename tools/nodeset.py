#!/usr/bin/env python3
"""Writes spice/channel.nodeset: the channel's idle operating point at one corner of each process.

usage: tools/nodeset.py [OUTPUT]

The feedback stacks leave high-impedance nodes that stop ngspice's own operating point
search from converging at some corners, while a full set of node guesses from a converged
solution converges at once. Each process gets its own set, chosen in the deck through a
process parameter of the kit. A solution is kept only when the CSA input sits at its
replica level, the feedback stack has its drop and the shaper output sits at its baseline,
and when ngspice reached it without its transient fallback.
"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("input_pad", "csa", "shaper", "trim_dac", "discriminator")
LIBRARY = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"

# one corner per process: the kit's threshold shift of nfet_01v8_lvt tells the processes apart
PROCESS_PARAMETER = "sw_vth0_sky130_fd_pr__nfet_01v8_lvt"
CORNERS = (("tt", "tt", 1.8, 27), ("ss", "ss", 1.71, -10), ("ff", "ff", 1.89, 85))
# a fresh solve drops guesses in this order: the committed set, the other processes' sets, none
RSHUNTS = ("", "rshunt=1e13", "rshunt=1e12")


def netlist():
    text = "".join(open(os.path.join(ROOT, "build", "netlist", f"{cell}.spice")).read() for cell in CELLS)
    return text + open(os.path.join(ROOT, "spice", "channel.spice")).read()


def stimuli():
    idle = open(os.path.join(ROOT, "benches", "idle.spice")).read()
    fixture = open(os.path.join(ROOT, "benches", "fixture.spice")).read()
    fixture = re.sub(r"(?m)^\.include .*$", "", fixture)
    return re.sub(r"(?m)^\.include benches/fixture\.spice$", lambda _: fixture, idle)


def guesses(text):
    """Node voltages printed by 'print all' after an operating point, channel nodes only."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+) = (\S+)$", line)
        if match and "#" not in match[1] and (match[1].startswith("xchannel.") or match[1] == "pad"):
            values[match[1]] = float(match[2])
    return values


def settled(values):
    try:
        return (abs(values["pad"] - values["xchannel.vinr"]) < 0.05
                and 0.05 < values["pad"] - values["xchannel.out"] < 0.3
                and abs(values["xchannel.sh"] - 1.0) < 0.05)
    except KeyError:
        return False


def solve(process, vdd, temp, start, option, work):
    nodeset = "".join(f".nodeset v({name})={value:.6f}\n" for name, value in (start or {}).items())
    deck = (f"* channel operating point\n.lib {LIBRARY.format(pdk=os.environ['PDK_ROOT'])} {process}\n"
            f".temp {temp}\n.param vdd={vdd}\n.param ileak=1n\n{netlist()}\n{stimuli()}\n{nodeset}"
            + (f".option {option}\n" if option else "")
            + ".control\nset num_threads=1\nop\nprint all > op.txt\n.endc\n.end\n")
    with open(os.path.join(work, "op.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=work, capture_output=True, text=True)
    output = os.path.join(work, "op.txt")
    if "Transient op" in result.stdout + result.stderr or not os.path.exists(output):
        return None
    values = guesses(open(output).read())
    os.remove(output)
    return values if settled(values) else None


def committed(path):
    """The sets of an earlier run of this script, keyed by process."""
    sets = {process: {} for process, *_ in CORNERS}
    if not os.path.exists(path):
        return sets
    for line in open(path):
        match = re.match(r"\.nodeset v\((\S+)\)=\{(.*)\}$", line.strip())
        if match:
            numbers = re.findall(r"[-\d.]+(?=\s*(?::|$))", match[2])
            if len(numbers) == 3:
                for process, value in zip(("ss", "ff", "tt"), numbers):
                    sets[process][match[1]] = float(value)
    return sets


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "spice", "channel.nodeset")
    old = committed(path)
    found = {}
    with tempfile.TemporaryDirectory() as work:
        for process, corner, vdd, temp in CORNERS:
            starts = [old[process]] + [old[other] for other in old if other != process] + [None]
            for start in starts:
                for option in RSHUNTS:
                    values = solve(corner, vdd, temp, start, option, work)
                    if values:
                        break
                if values:
                    break
            if not values:
                sys.exit(f"nodeset.py: no settled operating point at {corner}, {vdd} V, {temp} C")
            found[process] = values
            print(f"{corner}: {len(values)} nodes, out {values['xchannel.out']:.4f} V, vgf {values['xchannel.vgf']:.4f} V")
    names = [name for name in found["tt"] if all(name in values for values in found.values())]
    lines = ["* channel idle operating point at tt 27 C 1.8 V, ss -10 C 1.71 V and ff 85 C 1.89 V, as node guesses",
             "* generated by tools/nodeset.py from the cell netlists; rerun it after a circuit change",
             f".param nodeset_process = {{{PROCESS_PARAMETER} > 0.01 ? 1 : {PROCESS_PARAMETER} < -0.01 ? 2 : 0}}"]
    for name in names:
        tt, ss, ff = (found[process][name] for process, *_ in CORNERS)
        lines.append(f".nodeset v({name})={{nodeset_process == 1 ? {ss:.5f} : nodeset_process == 2 ? {ff:.5f} : {tt:.5f}}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
