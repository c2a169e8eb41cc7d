#!/usr/bin/env python3
"""Writes spice/channel.nodeset: the channel's idle operating point at one corner of each process.

usage: tools/nodeset.py [OUTPUT]

The feedback stacks leave high-impedance nodes that stop ngspice's own operating point
search from converging at some corners, while a full set of node guesses from a converged
solution converges at once. Each process gets its own set, chosen in the deck through a
process parameter of the kit. The trim DAC and the discriminator settle differently at
trim code 32 (the idle benches) and at code 0 (the benches with the search, whose digital
outputs are low at the operating point), so their nodes also depend on the deck's
nodeset_code. A solution is kept only when the CSA input sits at its
replica level, the feedback stack has its drop and the shaper output sits at its baseline,
and when ngspice reached it without its transient fallback.
"""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("input_pad", "csa", "shaper", "trim_dac", "discriminator", "pulse_stretcher")
LIBRARY = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"

# one corner per process: the kit's threshold shift of nfet_01v8_lvt tells the processes apart
PROCESS_PARAMETER = "sw_vth0_sky130_fd_pr__nfet_01v8_lvt"
CORNERS = (("tt", "tt", 1.8, 27), ("ss", "ss", 1.71, -10), ("ff", "ff", 1.89, 85), ("ff_low", "ff", 1.71, 85))
# a fresh solve drops guesses in this order: the committed set, the other processes' sets, none
RSHUNTS = ("", "rshunt=1e13", "rshunt=1e12")
CODES = (0, 32)
MODE_NETS = {"xchannel.gate", "xchannel.blr"} | {f"xchannel.xshaper.{net}" for net in
                                                ("blrb", "blrh", "parkb", "parkh", "parks")}
# nodes that move less than this between the two trim codes get one guess
SAME = 0.002


def netlist():
    text = "".join(open(os.path.join(ROOT, "build", "netlist", f"{cell}.spice")).read() for cell in CELLS)
    return text + open(os.path.join(ROOT, "spice", "channel.spice")).read()


def stimuli(code):
    idle = open(os.path.join(ROOT, "benches", "idle.spice")).read()
    if code == 0:
        idle = idle.replace("vd5 d5_source 0 {vdd}", "vd5 d5_source 0 0")
    idle = re.sub(r"(?m)^\.param nodeset_code.*$", "", idle)
    fixture = open(os.path.join(ROOT, "benches", "fixture.spice")).read()
    fixture = re.sub(r"(?m)^\.include .*$", "", fixture)
    modes = open(os.path.join(ROOT, "benches", "modes.spice")).read()
    idle = re.sub(r"(?m)^\.include benches/modes\.spice$", lambda _: modes, idle)
    return re.sub(r"(?m)^\.include benches/fixture\.spice$", lambda _: fixture, idle)


def guesses(text):
    """Node voltages printed by 'print all' after an operating point, channel nodes only."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\S+) = (\S+)$", line)
        # nets of the channel and of its cells only: nodes inside a device have other names
        # in an extracted cell, and a guess for a missing hierarchical node stops ngspice
        # the stretcher's logic and the shaper's mode controls settle on their own; a guess for
        # them stopped the operating point of a mismatch sample from converging
        if match and "#" not in match[1] and not match[1].startswith("xchannel.xstretch.") \
                and match[1] not in MODE_NETS \
                and (re.fullmatch(r"xchannel\.(\w+\.)?\w+", match[1]) or match[1] == "pad"):
            values[match[1]] = float(match[2])
    return values


def settled(values):
    try:
        return (abs(values["pad"] - values["xchannel.vinr"]) < 0.05
                and 0.05 < values["pad"] - values["xchannel.out"] < 0.3
                and abs(values["xchannel.sh"] - 1.0) < 0.05)
    except KeyError:
        return False


def solve(process, vdd, temp, code, start, option, work):
    nodeset = "".join(f".nodeset v({name})={value:.6f}\n" for name, value in (start or {}).items())
    deck = (f"* channel operating point\n.lib {LIBRARY.format(pdk=os.environ['PDK_ROOT'])} {process}\n"
            f".temp {temp}\n.param vdd={vdd}\n.param ileak=1n\n{netlist()}\n{stimuli(code)}\n{nodeset}"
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
    """The sets of an earlier run of this script, keyed by process and trim code."""
    sets = {(process, code): {} for process, *_ in CORNERS for code in CODES}
    if not os.path.exists(path):
        return sets
    for line in open(path):
        match = re.match(r"\.nodeset v\((\S+)\)=\{(.*)\}$", line.strip())
        if not match:
            continue
        numbers = re.findall(r"[-\d.]+(?=\s*(?::|\)|$))", match[2])
        order = ("ss", "ff_low", "ff", "tt")
        if len(numbers) in (3, 6):
            # an older file without the ff set at the lowest supply
            numbers = [value for group in zip(*[iter(numbers)] * 3) for value in (group[0], group[1], group[1], group[2])]
            order = ("ss", "ff_low", "ff", "tt")
        if len(numbers) == 4:
            numbers = numbers * 2
        if len(numbers) == 8:
            # code 0 first, then code 32
            for (code, process), value in zip([(c, p) for c in CODES for p in order], numbers):
                sets[(process, code)][match[1]] = float(value)
    return sets


def by_process(values):
    tt, ss, ff, ff_low = (values[process] for process, *_ in CORNERS)
    return (f"nodeset_process == 1 ? {ss:.5f} : nodeset_process == 2 ? (vdd < 1.8 ? {ff_low:.5f} : {ff:.5f})"
            f" : {tt:.5f}")


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "spice", "channel.nodeset")
    old = committed(path)
    found = {}
    with tempfile.TemporaryDirectory() as work:
        for process, corner, vdd, temp in CORNERS:
            for code in CODES:
                starts = [old[(process, code)]] + [old[key] for key in old if key != (process, code)] + [None]
                values = None
                for start in starts:
                    for option in RSHUNTS:
                        values = solve(corner, vdd, temp, code, start, option, work)
                        if values:
                            break
                    if values:
                        break
                if not values:
                    sys.exit(f"nodeset.py: no settled operating point at {corner}, {vdd} V, {temp} C, trim code {code}")
                found[(process, code)] = values
                print(f"{corner} code {code}: {len(values)} nodes, out {values['xchannel.out']:.4f} V, vgf {values['xchannel.vgf']:.4f} V")
    names = [name for name in found[("tt", 32)] if all(name in values for values in found.values())]
    lines = ["* channel idle operating point at tt 27 C 1.8 V, ss -10 C 1.71 V, ff 85 C 1.89 V and ff 85 C 1.71 V,",
             "* as node guesses",
             "* at trim code 0 and 32; the deck sets nodeset_code to the code its DAC has at the operating point",
             "* generated by tools/nodeset.py from the cell netlists; rerun it after a circuit change",
             f".param nodeset_process = {{{PROCESS_PARAMETER} > 0.01 ? 1 : {PROCESS_PARAMETER} < -0.01 ? 2 : 0}}"]
    for name in names:
        low = {process: found[(process, 0)][name] for process, *_ in CORNERS}
        mid = {process: found[(process, 32)][name] for process, *_ in CORNERS}
        if max(abs(low[process] - mid[process]) for process in low) < SAME:
            lines.append(f".nodeset v({name})={{{by_process(mid)}}}")
        else:
            lines.append(f".nodeset v({name})={{nodeset_code == 0 ? ({by_process(low)}) : ({by_process(mid)})}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
