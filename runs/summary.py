#!/usr/bin/env python3
"""Short tables of the long runs, read from the folders that signoff sim wrote."""

import argparse
import math
import os
import re
import statistics
import sys
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
POINT_PARAMETER = re.compile(rf"_([A-Za-z][A-Za-z0-9]*)_({NUMBER})$")
POINT_SAMPLE = re.compile(r"_sample_(\d+)$")
# ngspice's errors, a failed measure, and the closing line of a command bench that could not measure
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|\bfailed!\s*$|^Traceback|^(stability|stability_leakage|opcheck): ", re.IGNORECASE)

LIMITS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff", "channel.limits.toml")


def spec_limit(name, bound):
    """One bound ("min" or "max") of a row of the specification's limits."""
    with open(LIMITS, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name and bound in row:
            return row[bound]
    raise SystemExit(f"summary: the limits have no {bound} for {name}")


# the specification's rule for every loop, and its largest trim step
MARGIN_DEG = spec_limit("stability", "min")
STEP_MV = spec_limit("dac_lsb", "max")
PERCENTILES = (5, 25, 50, 75, 95)


class SummaryError(Exception):
    pass


def read_text(path):
    with open(path, errors="replace") as handle:
        return handle.read()


def read_figures(text):
    """The last value of every 'name = number' line; a name whose last value is not a number is left out."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        word = match.group(2).rstrip(",")
        if re.fullmatch(NUMBER, word):
            figures[match.group(1).lower()] = float(word)
        else:
            figures.pop(match.group(1).lower(), None)
    return figures


def first_error(text):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    return None


def decode_point(name):
    """Corner, parameters and sample of a run folder such as ss_cold_ileak_1e-10_sample_3."""
    sample = None
    match = POINT_SAMPLE.search(name)
    if match:
        sample = int(match.group(1))
        name = name[:match.start()]
    parameters = {}
    while True:
        match = POINT_PARAMETER.search(name)
        if not match:
            break
        parameters[match.group(1).lower()] = float(match.group(2))
        name = name[:match.start()]
    if not re.fullmatch(r"\w[\w.+-]*", name):
        raise SummaryError(f"no corner in the run folder name {name!r}")
    return name, parameters, sample


class Run:

    def __init__(self, bench, folder):
        self.bench = bench
        self.folder = folder
        self.corner, self.parameters, self.sample = decode_point(os.path.basename(folder))
        logs = [os.path.join(folder, name) for name in ("run.log", "command.log") if os.path.exists(os.path.join(folder, name))]
        if not logs:
            self.figures, self.error = {}, "no log was written"
            return
        text = "".join(read_text(path) for path in logs)
        self.figures = read_figures(text)
        self.error = first_error(text)

    def figure(self, name):
        return self.figures.get(name)

    def holds(self, names):
        return self.error is None and all(name in self.figures for name in names)


def read_runs(folder, bench):
    """Every run of one bench in the output folder of one signoff sim; none at all is an error."""
    place = os.path.join(folder, "spec", bench)
    if not os.path.isdir(place):
        raise SummaryError(f"{place} does not exist: the bench did not run")
    runs = [Run(bench, os.path.join(place, name)) for name in sorted(os.listdir(place))
            if os.path.isdir(os.path.join(place, name))]
    if not runs:
        raise SummaryError(f"{place} holds no run")
    return runs


def read_rows(folder):
    """Signoff's own table of rows: {about: (limit, worst, unit, status)}."""
    path = os.path.join(folder, "spec", "table.md")
    if not os.path.exists(path):
        raise SummaryError(f"{path} was not written")
    rows = {}
    for line in read_text(path).splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise SummaryError(f"{path}: unreadable row: {line}")
        rows[cells[0]] = (cells[1], cells[2], cells[3], cells[7])
    return rows


def cpu_seconds(folder):
    """User and system time of the signoff sim that wrote the folder, from the file that time(1) left beside it."""
    path = folder.rstrip("/") + ".cpu"
    if not os.path.exists(path):
        raise SummaryError(f"{path} was not written")
    fields = read_text(path).split()
    try:
        user, system, _ = (float(field) for field in fields[-3:])
    except ValueError:
        raise SummaryError(f"{path}: unreadable times: {' '.join(fields)}")
    return user + system


def read_tree(folder):
    """The commit that the runs simulated, from the file that the make target wrote."""
    path = os.path.join(folder, "tree.txt")
    if not os.path.exists(path):
        raise SummaryError(f"{path} was not written")
    lines = read_text(path).splitlines()
    if not lines or not re.fullmatch(r"[0-9a-f]{7,40} \d{4}-\d\d-\d\d", lines[0].strip()):
        raise SummaryError(f"{path}: no commit and date")
    return lines[0].strip() + (" with uncommitted changes" if len(lines) > 1 and lines[1].strip() else "")


def percentile(values, share):
    """Linear interpolation between the closest ranks, as numpy does by default."""
    if not values:
        raise SummaryError("no values for a percentile")
    ordered = sorted(values)
    position = (len(ordered) - 1) * share / 100
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


def lowest_holding(points, bound=MARGIN_DEG):
    """The lowest leakage from which every higher swept leakage holds the bound; None where the highest fails.

    points: (leakage, margin) pairs, margin None where the run gave none.
    """
    found = None
    for leakage, margin in sorted(points, key=lambda point: point[0], reverse=True):
        if margin is None or margin < bound:
            break
        found = leakage
    return found


def number(value, digits=2):
    if value is None:
        return "-"
    return f"{value:.{digits}f}"


def leakage_label(value):
    if value is None:
        return "-"
    if 0 < value < 1e-10:
        return f"{value * 1e12:g} pA"
    return f"{value * 1e9:g} nA"


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip()]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines)


def status(rows, about):
    if about not in rows:
        return "not judged"
    return rows[about][3]


def folders(base, pattern):
    found = sorted(os.path.join(base, name) for name in os.listdir(base)
                   if os.path.isdir(os.path.join(base, name)) and re.fullmatch(pattern, name))
    if not found:
        raise SummaryError(f"{base} holds no folder {pattern}")
    return found


def failed(runs, names):
    return [run for run in runs if not run.holds(names)]


def failure_lines(runs):
    return [f"  {run.bench} {os.path.basename(run.folder)}: {run.error or 'figures missing'}" for run in runs]


def summarise_leakage(base):
    out, broken, cpu = [], [], 0.0

    lines = []
    for folder in folders(base, r"(?!servo-|step$).+"):
        cpu += cpu_seconds(folder)
        rows = read_rows(folder)
        startup = read_runs(folder, "startup")[0]
        channel = read_runs(folder, "channel_leakage")[0]
        broken += failed([startup], ["settle_ms"]) + failed([channel], ["count_error"])
        hits = "/".join(number(channel.figure(name), 0) for name in ("hits_4kev", "hits_8kev", "hits_10kev", "hits_quiet"))
        lines.append([channel.corner or startup.corner, leakage_label(channel.parameters.get("ileak")),
                      number(startup.figure("settle_ms")), status(rows, "supply ramp with every node discharged to the baseline held within 2 mV"),
                      number(channel.figure("feedback_drop_mv"), 1), number(channel.figure("baseline_offset_mv"), 1), hits,
                      status(rows, "hits missed or counted twice at the strip leakage of the run")])
    out.append(table(["corner", "leakage", "settle_ms", "startup", "drop_mv", "baseline_mv", "hits 4/8/10/quiet",
                      "function"], lines))

    servo_lines, lowest = [], []
    for folder in folders(base, r"servo-.+"):
        cpu += cpu_seconds(folder)
        runs = read_runs(folder, "stability_leakage")
        broken += failed(runs, ["phase_margin_deg"])
        points = []
        for run in sorted(runs, key=lambda run: run.parameters.get("ileak", 0)):
            margin = run.figure("phase_margin_deg") if run.holds(["phase_margin_deg"]) else None
            points.append((run.parameters.get("ileak", 0), margin))
            servo_lines.append([run.corner, leakage_label(run.parameters.get("ileak")), number(run.figure("phase_margin_deg")),
                                number(run.figure("pm_servo_deg")), number(run.figure("feedback_drop_mv"), 1),
                                "held" if margin is not None and margin >= MARGIN_DEG else "missed" if margin is not None else "failed"])
        lowest.append([runs[0].corner, leakage_label(lowest_holding(points)) if lowest_holding(points) is not None else "none swept"])
    out.append(table(["corner", "leakage", "smallest_pm_deg", "servo_pm_deg", "drop_mv", "60 deg"], servo_lines))
    out.append(table(["corner", f"lowest leakage holding {MARGIN_DEG} deg"], lowest))

    step = os.path.join(base, "step")
    cpu += cpu_seconds(step)
    runs = read_runs(step, "leakage_step")
    broken += failed(runs, ["offset_after_mv"])
    rows = read_rows(step)
    out.append(table(["corner", "code", "offset_before_mv", "offset_after_mv", "shift_mv", "swing_mv", "recovery_ms",
                      "drop_before_mv", "drop_after_mv"],
                     [[run.corner, number(run.figure("trim_code"), 0), number(run.figure("offset_before_signed_mv")),
                       number(run.figure("offset_after_signed_mv")), number(run.figure("baseline_shift_mv")),
                       number(run.figure("baseline_swing_mv"), 1), number(run.figure("recovery_ms")),
                       number(run.figure("drop_before_mv"), 1), number(run.figure("drop_after_mv"), 1)] for run in runs]))
    out.append(f"offset after the step: {status(rows, 'trimmed offset after a step of the strip leakage that follows the search')}")
    return out, broken, cpu


def summarise_startup_mismatch(base):
    out, broken, cpu = [], [], 0.0
    for folder in folders(base, r"[\w.+-]+"):
        cpu += cpu_seconds(folder)
        runs = [run for run in read_runs(folder, "startup_search") if run.sample is not None]
        names = ["baseline_error_mv", "offset_trimmed_mv"]
        broken += failed(runs, names)
        lines = [[run.corner, run.sample, number(run.figure("baseline_release_mv"), 1), number(run.figure("baseline_error_mv")),
                  number(run.figure("trim_code"), 0), number(run.figure("offset_signed_mv")), number(run.figure("final_drift_mv"), 3)]
                 for run in sorted(runs, key=lambda run: run.sample)]
        out.append(table(["corner", "sample", "at_release_mv", "at_search_mv", "code", "offset_mv", "drift_mv"], lines))
        good = [run for run in runs if run.holds(names)]
        if good:
            out.append(f"{runs[0].corner}: largest baseline error at the search start "
                       f"{max(abs(run.figure('baseline_error_mv')) for run in good):.2f} mV, largest trimmed offset "
                       f"{max(run.figure('offset_trimmed_mv') for run in good):.2f} mV over {len(good)} samples")
    return out, broken, cpu


def summarise_pz_mismatch(base):
    out, broken, cpu = [], [], 0.0
    for folder in folders(base, r"[\w.+-]+"):
        cpu += cpu_seconds(folder)
        runs = read_runs(folder, "pulse")
        names = ["baseline_error_mv", "undershoot_pct"]
        broken += failed(runs, names)
        rows = read_rows(folder)
        lines = [[run.corner, "nominal" if run.sample is None else run.sample, number(run.figure("peak_mv"), 1),
                  number(run.figure("baseline_error_mv")), number(run.figure("undershoot_pct"), 3)]
                 for run in sorted(runs, key=lambda run: run.sample or 0)]
        out.append(table(["corner", "sample", "peak_mv", "recovery_mv", "undershoot_pct"], lines))
        samples = [run for run in runs if run.sample is not None and run.holds(names)]
        if samples:
            recovery = [run.figure("baseline_error_mv") for run in samples]
            out.append(f"recovery over {len(samples)} samples: median {percentile(recovery, 50):.2f} mV, largest "
                       f"{max(recovery):.2f} mV; largest undershoot {max(run.figure('undershoot_pct') for run in samples):.3f} %")
        out.append(f"rows at the nominal point: recovery {status(rows, 'distance of the shaper output from its baseline 8 us after a hit')}, "
                   f"undershoot {status(rows, 'undershoot after a hit, as a share of the peak')}")
    return out, broken, cpu


def summarise_crossings(base):
    out, broken, cpu = [], [], 0.0
    corners, matrix, abouts = [], {}, []
    for folder in folders(base, r"[\w.+-]+"):
        cpu += cpu_seconds(folder)
        corner = os.path.basename(folder)
        corners.append(corner)
        for bench in ("pulse", "dac", "stability", "startup", "noise"):
            runs = read_runs(folder, bench)
            broken += [run for run in runs if run.error or not run.figures]
        for about, (limit, worst, unit, state) in read_rows(folder).items():
            if about not in abouts:
                abouts.append(about)
            matrix[(about, corner)] = (limit, worst, unit, state)
    lines = []
    for about in abouts:
        limit = next(matrix[(about, corner)][0] for corner in corners if (about, corner) in matrix)
        unit = next(matrix[(about, corner)][2] for corner in corners if (about, corner) in matrix)
        cells = []
        for corner in corners:
            if (about, corner) not in matrix:
                cells.append("-")
                continue
            _, worst, _, state = matrix[(about, corner)]
            cells.append(worst + ("" if state.startswith("met") else " FAIL" if state.startswith("missed") else f" ({state})"))
        lines.append([about[:60], f"{limit} {unit}".strip(), *cells])
    out.append(table(["row", "limit", *corners], lines))
    return out, broken, cpu


def summarise_trim(base):
    out, broken, cpu = [], [], 0.0
    for folder in folders(base, r"[\w.+-]+"):
        cpu += cpu_seconds(folder)
        runs = [run for run in read_runs(folder, "trim") if run.sample is not None]
        names = ["range_margin_mv", "offset_trimmed_mv"]
        broken += failed(runs, names)
        good = [run for run in runs if run.holds(names)]
        if not good:
            continue
        lines = []
        for name in names:
            values = [run.figure(name) for run in good]
            lines.append([name, f"{min(values):.2f}", *(f"{percentile(values, share):.2f}" for share in PERCENTILES),
                          f"{max(values):.2f}"])
        out.append(f"{good[0].corner}, {len(good)} samples")
        out.append(table(["figure", "min", *(f"p{share}" for share in PERCENTILES), "max"], lines))
        worst = max(good, key=lambda run: run.figure("offset_trimmed_mv"))
        closest = min(good, key=lambda run: run.figure("range_margin_mv"))
        out.append(f"largest trimmed offset at sample {worst.sample}, smallest range margin at sample {closest.sample}")
        signed = [run.figure("offset_signed_mv") for run in good if run.holds(["offset_signed_mv"])]
        if len(signed) > 1:
            out.append(f"signed trimmed offset: mean {statistics.mean(signed):.3f} mV, standard deviation "
                       f"{statistics.stdev(signed):.3f} mV over {len(signed)} samples")
        steps = [run.figure("step_mv") for run in good if run.holds(["step_mv"])]
        if steps:
            out.append(f"DAC step at the found code: {min(steps):.3f} to {max(steps):.3f} mV, "
                       f"{sum(step > STEP_MV for step in steps)} of {len(steps)} above {STEP_MV:g} mV "
                       f"(no row judges it)")
    return out, broken, cpu


SUMMARIES = {
    "leakage": summarise_leakage,
    "startup-mismatch": summarise_startup_mismatch,
    "pz-mismatch": summarise_pz_mismatch,
    "crossings": summarise_crossings,
    "trim100": summarise_trim,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", choices=sorted(SUMMARIES))
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        parts, broken, cpu = SUMMARIES[args.run](args.folder)
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 1
    print(f"tree: {read_tree(args.folder)}\n")
    print("\n\n".join(parts))
    print(f"\nCPU time {cpu / 60:.1f} min (user and system, every ngspice run included)")
    if broken:
        print(f"\n{len(broken)} runs gave no figures:")
        print("\n".join(failure_lines(broken)))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
