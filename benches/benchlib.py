"""Netlist reading and ngspice runs shared by the command benches."""

import os
import re
import subprocess
import sys


class MeasurementError(Exception):
    pass


# instance name of each cell inside the channel subcircuit
CHANNEL_INSTANCES = {"input_pad": "xpad", "csa": "xcsa", "shaper": "xshaper",
                     "trim_dac": "xdac", "discriminator": "xdisc", "pulse_stretcher": "xstretch"}


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def signoff_paths():
    paths = [os.environ.get(name) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")]
    if not all(paths):
        raise MeasurementError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR must be set")
    return paths


def idle_deck(title, header, netlist, control, root):
    """The channel idle at 1 nA of leakage, with the given control lines after its operating point."""
    with open(os.path.join(root, "benches", "idle.spice")) as handle:
        stimuli = handle.read()
    return (f"* {title}\n.include {header}\n.param ileak=1n\n" + netlist + stimuli +
            ".control\nset num_threads=1\n" + control + ".endc\n.end\n")


def command_main(main, label):
    """Runs a command bench; a measurement that cannot be made exits non-zero with its reason."""
    try:
        main()
    except MeasurementError as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)


def run_ngspice(work, name, deck, root):
    """Writes the deck into the run folder, runs it and returns its log; any error fails."""
    with open(os.path.join(work, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                     f"setcs sourcepath = ( $sourcepath '{root}' )\n")
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(work, f"{name}.log"), "w") as handle:
        handle.write(log)
    if run.returncode != 0 or re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE):
        raise MeasurementError(f"ngspice failed, see {name}.log")
    return log


LEVELS = ("v(pad)", "v(xchannel.vinr)", "v(xchannel.out)", "v(xchannel.sh)", "v(vbl)")


def level_prints():
    """Control lines that print the channel's main levels after an operating point."""
    return "".join(f"print {level}\n" for level in LEVELS)


def printed_values(log, names, required=True):
    """Values printed as 'name = number' in an ngspice log, for the names asked for."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasurementError(f"unreadable value: {line.strip()}")
    missing = [name for name in names if name not in values]
    if required and missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    return values


def check_levels(log):
    """An operating point off the working one raises no error of its own, so its main levels are checked."""
    values = printed_values(log, LEVELS)
    if abs(values["v(pad)"] - values["v(xchannel.vinr)"]) > 0.05:
        raise MeasurementError("the CSA input is not at its replica level")
    if not 0.05 < values["v(pad)"] - values["v(xchannel.out)"] < 0.3:
        raise MeasurementError("the feedback device has no drop of 50 to 300 mV")
    if abs(values["v(xchannel.sh)"] - values["v(vbl)"]) > 0.05:
        raise MeasurementError("the shaper output is off its baseline")
    return values


def subcircuit(netlist, cell):
    """The joined lines inside one subcircuit, split into fields."""
    lines, inside, seen = [], False, False
    for line in join_continuations(netlist):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            inside = seen = True
        elif keyword == ".ends":
            inside = False
        elif inside:
            lines.append(fields)
    if not seen:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return lines


def kit_model(fields):
    """The kit transistor model named on an instance line, lower case, or None."""
    return next((field.lower() for field in fields[1:] if re.fullmatch(r"sky130_fd_pr__[np]fet_\w+", field.lower())), None)


def mos_signature(fields):
    """Model and terminal nets of a kit transistor, drain and source unordered, or None."""
    model = kit_model(fields)
    if model is None or len(fields) < 6 or any("=" in field for field in fields[1:5]):
        return None
    drain, gate, source, body = (field.lower() for field in fields[1:5])
    return model, gate, body, frozenset((drain, source))


def schematic_netlist(root, cell):
    """The text of a cell's schematic netlist in build/netlist."""
    path = os.path.join(root, "build", "netlist", f"{cell}.spice")
    if not os.path.exists(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        return handle.read()


def schematic_device(root, cell, instance):
    """The fields of one transistor of a cell's schematic netlist in build/netlist."""
    for fields in subcircuit(schematic_netlist(root, cell), cell):
        if fields[0].lower() == instance.lower():
            if mos_signature(fields) is None:
                raise MeasurementError(f"{instance} in {cell} is not a kit transistor")
            return fields
    raise MeasurementError(f"no instance {instance} in {cell}")


def copies(netlist, cell, reference):
    """Names of the instances in the simulated netlist that are the reference transistor.

    In a schematic that is the transistor itself. An extracted layout renumbers the devices
    and splits fingers, so they are found by model and terminal nets, drain and source either way.
    """
    wanted = mos_signature(reference)
    found = [fields[0] for fields in subcircuit(netlist, cell) if mos_signature(fields) == wanted]
    if not found:
        raise MeasurementError(f"nothing in {cell} matches {reference[0]} ({' '.join(reference[1:5])})")
    return found
