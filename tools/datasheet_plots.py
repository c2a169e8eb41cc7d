#!/usr/bin/env python3
"""Datasheet plots from the spec folder of a recorded sign-off run."""

import csv
import io
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import EngFormatter  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import physics, scurve, search, spectrum  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PEAKING_CORNERS = ("tt", "ss_hot")
PEAKING_CODES = (0, 1, 2, 3)
LINES_KEV = (4, 8, 10)
LINE_COUNTS = 20000
SPECTRUM_SEED = 1

PULSE_WINDOW = (8e-6, 20e-6)
BASELINE_WINDOW = (8e-6, 10e-6)
LEAST_ROWS = 100
DAC_CODES = 64

NOMINAL_LEAKAGE = 1e-9
LOW_LEAKAGE = 1e-10
LEAKAGE_AXIS = (1e-11, 2e-9)
FEEDBACK_CURRENT_TOLERANCE = 0.05

SILICON_CHANNELS = 2000
SILICON_SEED = 1
SILICON_RMS_TOLERANCE = 0.05
TRIMMED_LIMIT_MV = 6.0

RATE_AXIS_KHZ = 500.0

FIGURE_SIZE = (6.4, 4.0)
RESOLUTION = 100
TRANSISTORS = "transistors, extracted pad and CSA"

# the corners of the DAC lie within a line width of each other
LINE_STYLES = ("-", "--", "-.", ":")

SCURVE_FIGURES = tuple(f"scurve_{energy}kev_{kind}_mv" for energy in LINES_KEV for kind in ("mid", "sigma"))
POSITIVE_FIGURES = ("enc_model_e", "gain_uv_per_e", "untrimmed_sigma_mv") + SCURVE_FIGURES
MODEL_FIGURES = ("enc_low_model_e",
                 "feedback_current_na", "clamp_leakage_pa", "silicon_trimmed_rms_mv") + POSITIVE_FIGURES
PEAKING_FIGURES = tuple(pattern.format(code) for code in PEAKING_CODES
                        for pattern in ("peaking_code{}_us", "enc_code{}_model_e", "enc_code{}_transistors_e"))

FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*)$")
FOLDER_PLACE = re.compile(r"(\w+?)((?:_[a-z]+_[-+.0-9eE]+)*)")


class InputError(Exception):
    pass


# parsing helpers

def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except FileNotFoundError:
        raise InputError(f"{path} is missing") from None
    except OSError as error:
        raise InputError(f"{path} cannot be read: {error.strerror}") from None


def parse_number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{path}:{line_number}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise InputError(f"{path}:{line_number}: {text!r} is not finite")
    return value


def read_figures(path, names):
    """The figures of the given names that a log prints as "name = number"."""
    figures = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, fields = match.group(1), match.group(2).split()
        if not fields:
            raise InputError(f"{path}:{line_number}: {name} has no value")
        value = parse_number(fields[0], path, line_number)
        if figures.setdefault(name, value) != value:
            raise InputError(f"{path}:{line_number}: {name} is printed twice with different values")
    missing = [name for name in names if name not in figures]
    if missing:
        raise InputError(f"{path} does not print {', '.join(missing)}")
    return figures


def read_columns(path, columns, least_rows=2):
    """The columns of a wrdata file, as arrays."""
    rows = []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise InputError(f"{path}:{line_number}: {len(fields)} columns where {columns} are expected")
        rows.append([parse_number(field, path, line_number) for field in fields])
    if len(rows) < least_rows:
        raise InputError(f"{path} has too few rows ({len(rows)}, at least {least_rows} needed)")
    return np.array(rows).T


def read_table(path, header, least_rows=2):
    """The columns of a CSV file with the given header, as arrays."""
    text = "".join(line for line in read_text(path).splitlines(True) if not line.startswith("#"))
    reader = csv.reader(io.StringIO(text))
    found = next(reader, None)
    if found is None or [field.strip() for field in found] != header:
        raise InputError(f"{path} does not start with the header {','.join(header)}")
    rows = []
    for fields in reader:
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}:{reader.line_num}: {len(fields)} fields where {len(header)} are expected")
        rows.append([parse_number(field.strip(), path, reader.line_num) for field in fields])
    if len(rows) < least_rows:
        raise InputError(f"{path} has too few rows ({len(rows)}, at least {least_rows} needed)")
    return np.array(rows).T


def read_values(path):
    """The rows of values.csv as (row, where, value, unit)."""
    reader = csv.reader(io.StringIO(read_text(path)))
    header = next(reader, None)
    if header is None or [field.strip() for field in header[:4]] != ["row", "where", "value", "unit"]:
        raise InputError(f"{path} does not start with the header row,where,value,unit")
    values = []
    for fields in reader:
        if not fields:
            continue
        if len(fields) != len(header):
            raise InputError(f"{path}:{reader.line_num}: {len(fields)} fields where {len(header)} are expected")
        values.append((fields[0].strip(), fields[1].strip(),
                       parse_number(fields[2].strip(), path, reader.line_num), fields[3].strip()))
    return values


def parse_place(where):
    """Corner, parameters and other words of a place, as values.csv ("tt ileak=1e-10") or a run folder
    ("tt_ileak_1e-10") writes it."""
    fields = where.replace(",", " ").split()
    if not fields:
        return "", {}, ()
    if len(fields) == 1 and "=" not in fields[0]:
        match = FOLDER_PLACE.fullmatch(fields[0])
        if match and match.group(2):
            pairs = re.findall(r"_([a-z]+)_([-+.0-9eE]+)", match.group(2))
            fields = [match.group(1)] + [f"{name}={value}" for name, value in pairs]
    parameters, words = {}, []
    for field in fields[1:]:
        if "=" in field:
            name, text = field.split("=", 1)
            try:
                parameters[name] = float(text)
            except ValueError:
                raise InputError(f"place {where!r} has a parameter that is not a number") from None
        else:
            words.append(field)
    return fields[0], parameters, tuple(words)


def find_value(values, row, corner, leakage):
    """The value of a row at a corner and strip leakage; a place without ileak stands at its row's own leakage."""
    found, places = [], []
    for name, where, value, _ in values:
        if name != row:
            continue
        places.append(where)
        place_corner, parameters, words = parse_place(where)
        if place_corner != corner or words or set(parameters) - {"ileak"}:
            continue
        if "ileak" in parameters and not math.isclose(parameters["ileak"], leakage, rel_tol=1e-6):
            continue
        found.append(value)
    if not found:
        listed = ", ".join(repr(place) for place in places) or "no place"
        raise InputError(f"values.csv has no {row} row at {corner} and {leakage:g} A ({listed})")
    if len(found) > 1:
        raise InputError(f"values.csv has {len(found)} {row} rows at {corner} and {leakage:g} A")
    return found[0]


def sample_folders(folder, corner):
    """The mismatch samples of a bench at a corner, in sample order."""
    if not os.path.isdir(folder):
        raise InputError(f"{folder} is missing")
    samples = []
    for name in os.listdir(folder):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", name)
        if match:
            samples.append((int(match.group(1)), os.path.join(folder, name)))
    if not samples:
        raise InputError(f"{folder} holds no {corner}_sample_N folder")
    return [path for _, path in sorted(samples)]


# inputs of each plot

def model_log(run, corner):
    return os.path.join(run, "model", corner, "command.log")


def read_model_figures(run):
    path = model_log(run, "tt")
    figures = read_figures(path, MODEL_FIGURES)
    for name in POSITIVE_FIGURES:
        if not figures[name] > 0.0:
            raise InputError(f"{path}: {name} = {figures[name]:g} is not positive")
    return figures


def read_pulse_shapes(run):
    shapes = {}
    for corner in CORNERS:
        path = os.path.join(run, "pulse", corner, "pulse_shape.txt")
        time, voltage = read_columns(path, 2, LEAST_ROWS)
        if np.any(np.diff(time) < 0.0):
            raise InputError(f"{path}: time runs backwards")
        if time[0] > PULSE_WINDOW[0] or time[-1] < PULSE_WINDOW[1]:
            raise InputError(f"{path} covers {1e6 * time[0]:g} to {1e6 * time[-1]:g} us, "
                             f"not {1e6 * PULSE_WINDOW[0]:g} to {1e6 * PULSE_WINDOW[1]:g} us")

        # the bench's baseline, the time average before the charge arrives
        before = (time >= BASELINE_WINDOW[0]) & (time <= BASELINE_WINDOW[1])
        if np.count_nonzero(before) < 2 or np.ptp(time[before]) <= 0.0:
            raise InputError(f"{path} has no time points from {1e6 * BASELINE_WINDOW[0]:g} to "
                             f"{1e6 * BASELINE_WINDOW[1]:g} us for the baseline")
        baseline = np.trapezoid(voltage[before], time[before]) / np.ptp(time[before])
        shown = (time >= PULSE_WINDOW[0]) & (time <= PULSE_WINDOW[1])
        shapes[corner] = (time[shown], baseline - voltage[shown])
    return shapes


def enc_against_leakage(leakage, figures):
    """Model ENC (e rms) at a strip leakage (A): ENC^2 = a I + b through the model's own figures at
    1 nA and 0.1 nA, since every parallel term grows with the current and the rest stays."""
    high, low = figures["enc_model_e"] ** 2, figures["enc_low_model_e"] ** 2
    slope = (high - low) / (NOMINAL_LEAKAGE - LOW_LEAKAGE)
    fixed = high - slope * NOMINAL_LEAKAGE
    if slope <= 0 or fixed < 0:
        raise InputError("the model's ENC does not grow with the leakage from a positive floor")
    return np.sqrt(slope * np.asarray(leakage, dtype=float) + fixed)


def read_enc_leakage(run):
    path = model_log(run, "tt")
    figures = read_model_figures(run)
    enc_against_leakage(NOMINAL_LEAKAGE, figures)

    # the scaling holds only while the feedback carries the strip's and clamps' leakage alone
    feedback = 1e-9 * figures["feedback_current_na"]
    expected = NOMINAL_LEAKAGE + 1e-12 * figures["clamp_leakage_pa"]
    if abs(feedback / expected - 1.0) > FEEDBACK_CURRENT_TOLERANCE:
        raise InputError(f"{path}: the feedback carries {1e9 * feedback:.4f} nA, not the strip's and clamps' "
                         f"{1e9 * expected:.4f} nA")

    values = read_values(os.path.join(run, "values.csv"))
    points = [(NOMINAL_LEAKAGE, find_value(values, "enc", "tt", NOMINAL_LEAKAGE)),
              (LOW_LEAKAGE, find_value(values, "enc_low_leakage", "tt", LOW_LEAKAGE))]
    return figures, points


def read_enc_peaking(run):
    curves = {}
    for corner in PEAKING_CORNERS:
        figures = read_figures(model_log(run, corner), PEAKING_FIGURES)
        curves[corner] = tuple(np.array([figures[pattern.format(code)] for code in PEAKING_CODES])
                               for pattern in ("peaking_code{}_us", "enc_code{}_model_e", "enc_code{}_transistors_e"))
    return curves


def read_dac_transfer(run):
    transfers = {}
    for corner in CORNERS:
        path = os.path.join(run, "dac", corner, "dac_transfer.txt")
        code, difference = read_columns(path, 2)
        if code.size != DAC_CODES + 1 or not np.allclose(code, np.arange(DAC_CODES + 1), rtol=0.0, atol=1e-6):
            raise InputError(f"{path} does not sweep the code from 0 to {DAC_CODES} in steps of 1")
        # the last point is code 0 with half set
        transfers[corner] = difference[:DAC_CODES]
    return transfers


def read_trimmed_offset(run):
    samples = [read_figures(os.path.join(folder, "run.log"), ["offset_signed_mv"])["offset_signed_mv"]
               for folder in sample_folders(os.path.join(run, "trim"), "tt")]
    path = model_log(run, "tt")
    figures = read_model_figures(run)
    noise_path = os.path.join(run, "model", "tt", "output_noise.txt")
    frequency, psd = read_columns(noise_path, 2, LEAST_ROWS)

    try:
        offsets = search.draw_offsets(1e-3 * figures["untrimmed_sigma_mv"], SILICON_CHANNELS, SILICON_SEED)
        residuals = search.residuals(offsets, frequency, psd, SILICON_SEED, search.SearchSettings())
    except ValueError as error:
        raise InputError(f"{noise_path}: {error}") from None
    rms = 1e3 * float(np.sqrt(np.mean(residuals ** 2)))
    if abs(rms - figures["silicon_trimmed_rms_mv"]) > SILICON_RMS_TOLERANCE:
        raise InputError(f"{path}: the search in silicon gives {rms:.3f} mV rms here, not the bench's "
                         f"silicon_trimmed_rms_mv = {figures['silicon_trimmed_rms_mv']:.3f} mV")

    # the model's residual is inp - inn, and the discriminator trips below zero, while the trim
    # bench counts an offset positive where it trips, so the model's sign is turned
    return np.array(samples), -1e3 * residuals


def read_rate_curves(run):
    """Counted against true rate and level against rate from the rate model bench at every corner,
    and the rate bench's train at every corner: its true rate and the edges it counted."""
    curves, points = {}, {}
    for corner in CORNERS:
        folder = os.path.join(run, "rate_model", corner)
        counted = read_table(os.path.join(folder, "rate_counted.csv"),
                             ["true_rate_hz", "counted_gate_hz", "counted_blr_hz", "paralyzable_hz"])
        level = read_table(os.path.join(folder, "rate_level.csv"),
                           ["rate_hz", "level_gate_mv", "level_blr_mv", "ripple_gate_mv", "ripple_blr_mv"])
        curves[corner] = (counted, level)
        for mode, label in ((0, "gate"), (1, "blr")):
            # signoff sim names the folder with the parameter's value as given, signoff run as an integer
            names = [f"{corner}_blr_mode_{mode}", f"{corner}_blr_mode_{mode}.0"]
            found = [name for name in names if os.path.isdir(os.path.join(run, "rate", name))]
            if len(found) != 1:
                raise InputError(f"{os.path.join(run, 'rate')} holds {len(found)} folders for {corner} in mode {mode}")
            path = os.path.join(run, "rate", found[0], "post.log")
            figures = read_figures(path, ("edges_measured", "edges_predicted"))
            points[(corner, label)] = figures["edges_measured"]
    train = read_table(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "rate_train.csv"),
                       ["time_s", "energy_ev", "electrons", "isolated"])
    chosen = train[3] == 0
    times = train[0][chosen]
    duration = float(times[-1] - times[0]) * len(times) / max(len(times) - 1, 1)
    return curves, points, len(times), duration, int(np.count_nonzero(train[3] == 1))


def plot_rate_counted(inputs, folder):
    curves, points, hits, duration, isolated = inputs
    figure, axes = new_figure()
    counted, _ = curves["tt"]
    axes.plot(1e-3 * counted[0], 1e-3 * counted[0], color="grey", linewidth=0.8, label="no loss")
    axes.plot(1e-3 * counted[0], 1e-3 * counted[1], label="model, gate, tt")
    axes.plot(1e-3 * counted[0], 1e-3 * counted[2], label="model, restore, tt")
    true_rate = hits / duration
    for label, marker in (("gate", "o"), ("blr", "s")):
        # the isolated hits ahead of the train give one edge each and are left out
        counts = [points[(corner, label)] - isolated for corner in CORNERS]
        axes.plot([1e-3 * true_rate] * len(counts), [1e-3 * count / duration for count in counts], marker,
                  fillstyle="none", label=f"rate bench, {'restore' if label == 'blr' else 'gate'}, 4 corners")
    axes.set_xlim(0.0, RATE_AXIS_KHZ)
    axes.set_ylim(0.0, RATE_AXIS_KHZ / 2)
    axes.set_xlabel("true rate (kHz)")
    axes.set_ylabel("counted rate (kHz)")
    axes.legend(fontsize=8)
    return (save(figure, folder, "rate_counted.png"),
            f"model curves at tt, rate bench points from a train of {hits} hits")


def plot_rate_level(inputs, folder):
    curves = inputs[0]
    figure, axes = new_figure()
    for corner, style in zip(CORNERS, LINE_STYLES):
        _, level = curves[corner]
        axes.plot(1e-3 * level[0], level[1] - level[1][0], style, color="C0", label=f"gate, {corner}")
        axes.plot(1e-3 * level[0], level[2] - level[2][0], style, color="C1", label=f"restore, {corner}")
    axes.set_xlabel("rate of 2200 e hits (kHz)")
    axes.set_ylabel("level between pulses (mV)")
    axes.legend(fontsize=7, ncol=2)
    return save(figure, folder, "rate_level.png"), "model curves at four corners"


# plots

def new_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE, layout="constrained")
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=RESOLUTION, metadata={"Software": None})
    plt.close(figure)
    return path


def plot_pulse_shapes(shapes, folder):
    figure, axes = new_figure()
    for corner, (time, depth) in shapes.items():
        axes.plot(1e6 * time, 1e3 * depth, label=corner)
    axes.set_xlim(1e6 * PULSE_WINDOW[0], 1e6 * PULSE_WINDOW[1])
    axes.set_xlabel("time (us)")
    axes.set_ylabel("shaper output below the baseline (mV)")
    axes.legend(title=TRANSISTORS)
    peaks = ", ".join(f"{corner} {1e3 * depth.max():.1f}" for corner, (_, depth) in shapes.items())
    return save(figure, folder, "pulse_shapes.png"), f"peak {peaks} mV"


def plot_enc_leakage(inputs, folder):
    figures, points = inputs
    leakage = np.logspace(math.log10(LEAKAGE_AXIS[0]), math.log10(LEAKAGE_AXIS[1]), 200)
    figure, axes = new_figure()
    axes.plot(leakage, enc_against_leakage(leakage, figures), label="model, tt")
    axes.plot([point[0] for point in points], [point[1] for point in points], "o", label=f"{TRANSISTORS}, tt")
    axes.set_xscale("log")
    axes.set_xlim(*LEAKAGE_AXIS)
    axes.set_ylim(bottom=0.0)
    axes.xaxis.set_major_formatter(EngFormatter(unit="A"))
    axes.set_xlabel("strip leakage")
    axes.set_ylabel("ENC (e rms)")
    axes.legend()
    model = ", ".join(f"{enc_against_leakage(current, figures):.1f}" for current, _ in points)
    transistors = ", ".join(f"{value:.1f}" for _, value in points)
    return (save(figure, folder, "enc_leakage.png"),
            f"at 1 nA and 0.1 nA model {model} e, transistors {transistors} e")


def plot_enc_peaking(curves, folder):
    figure, axes = new_figure()
    for corner, (peaking, model, transistors) in curves.items():
        line, = axes.plot(peaking, model, label=f"model, {corner}")
        axes.plot(peaking, transistors, "o", color=line.get_color(), label=f"{TRANSISTORS}, {corner}")
    axes.set_xlabel("peaking time (us)")
    axes.set_ylabel("ENC (e rms)")
    axes.legend()
    spans = ", ".join(f"{corner} {transistors.min():.1f} to {transistors.max():.1f}"
                      for corner, (_, _, transistors) in curves.items())
    return save(figure, folder, "enc_peaking.png"), f"transistor ENC {spans} e"


def plot_dac_transfer(transfers, folder):
    code = np.arange(DAC_CODES)
    figure, axes = new_figure()
    for (corner, difference), style in zip(transfers.items(), LINE_STYLES):
        axes.plot(code, 1e3 * difference, linestyle=style, label=corner)
    axes.set_xlim(0, DAC_CODES - 1)
    axes.set_xlabel("trim code")
    axes.set_ylabel("inp - inn at the discriminator (mV)")
    axes.legend(title="transistors, trim DAC")
    spans = ", ".join(f"{corner} {1e3 * (difference[0] - difference[-1]):.2f}"
                      for corner, difference in transfers.items())
    return save(figure, folder, "dac_transfer.png"), f"span of codes 0 to 63 {spans} mV"


def plot_scurves(figures, folder):
    middles = [figures[f"scurve_{energy}kev_mid_mv"] for energy in LINES_KEV]
    sigmas = [figures[f"scurve_{energy}kev_sigma_mv"] for energy in LINES_KEV]
    threshold = np.linspace(0.0, max(middles) + 5.0 * max(sigmas), 500)
    figure, axes = new_figure()
    for energy, middle, sigma in zip(LINES_KEV, middles, sigmas):
        axes.plot(threshold, scurve.hit_probability(threshold, middle, sigma), label=f"{energy} keV")
    axes.set_xlim(threshold[0], threshold[-1])
    axes.set_xlabel("threshold below the baseline (mV)")
    axes.set_ylabel("hit probability")
    axes.legend(title="model, tt")
    widths = ", ".join(f"{energy} keV {middle:.1f} +- {sigma:.2f}"
                       for energy, middle, sigma in zip(LINES_KEV, middles, sigmas))
    return save(figure, folder, "scurves.png"), f"50 % points {widths} mV"


def plot_spectrum(figures, folder):
    gain = 1e-6 * figures["gain_uv_per_e"]
    enc = figures["enc_model_e"]
    heights = [gain * float(physics.electrons(1e3 * energy)) for energy in LINES_KEV]
    widest = gain * math.sqrt(enc ** 2 + float(physics.fano_variance(1e3 * max(LINES_KEV))))
    low = math.floor(1e3 * (min(heights) - 8.0 * widest))
    high = math.ceil(1e3 * (max(heights) + 8.0 * widest))
    edges = 1e-3 * np.arange(max(low, 0), high + 1)
    lines = [(1e3 * energy, LINE_COUNTS) for energy in LINES_KEV]
    counts = spectrum.simulate_spectrum(lines, gain, enc, edges, SPECTRUM_SEED)

    figure, axes = new_figure()
    axes.stairs(counts, 1e3 * edges, label=f"model, tt, {LINE_COUNTS} counts a line")
    axes.set_xlim(1e3 * edges[0], 1e3 * edges[-1])
    axes.set_ylim(0.0, 1.25 * counts.max())
    axes.set_xlabel("pulse height below the baseline (mV)")
    axes.set_ylabel("counts per 1 mV bin")
    kev_per_mv = 1e-3 * physics.PAIR_ENERGY / (1e3 * gain)
    energy_axis = axes.secondary_xaxis("top", functions=(lambda mv: mv * kev_per_mv, lambda kev: kev / kev_per_mv))
    energy_axis.set_xlabel("energy (keV)")
    axes.legend()
    fwhm = 2.3548 * physics.PAIR_ENERGY * math.sqrt(enc ** 2 + float(physics.fano_variance(8e3)))
    return save(figure, folder, "spectrum.png"), f"ENC {enc:.1f} e, 8 keV line {fwhm:.0f} eV FWHM"


def plot_trimmed_offset(inputs, folder):
    samples, model = inputs
    edges = np.arange(-TRIMMED_LIMIT_MV - 1.0, TRIMMED_LIMIT_MV + 1.0 + 1e-9, 0.5)
    figure, axes = new_figure()
    shares, _, _ = axes.hist(np.clip(model, edges[0], edges[-1]), bins=edges,
                             weights=np.full(model.size, 1.0 / model.size), histtype="stepfilled", alpha=0.5,
                             label=f"model, tt, {model.size} channels")
    axes.plot(samples, np.full(samples.size, 0.04), "|", markersize=20, markeredgewidth=1.5,
              transform=axes.get_xaxis_transform(), label=f"{TRANSISTORS}, tt, {samples.size} samples")
    for side in (-1.0, 1.0):
        axes.axvline(side * TRIMMED_LIMIT_MV, color="black", linestyle="--",
                     label=f"limit, ±{TRIMMED_LIMIT_MV:g} mV" if side > 0 else None)
    axes.set_xlim(edges[0], edges[-1])
    axes.set_ylim(0.0, 1.5 * shares.max())
    axes.set_xlabel("trimmed offset, positive on the side that trips (mV)")
    axes.set_ylabel("share of channels per 0.5 mV")
    axes.legend(loc="upper left", fontsize="small")
    beyond = int(np.count_nonzero(np.abs(model) > TRIMMED_LIMIT_MV))
    return (save(figure, folder, "trimmed_offset.png"),
            f"model {np.sqrt(np.mean(model ** 2)):.3f} mV rms, {beyond} of {model.size} beyond "
            f"{TRIMMED_LIMIT_MV:g} mV; transistors worst {np.abs(samples).max():.2f} mV of {samples.size}")


PLOTS = [
    ("pulse_shapes", read_pulse_shapes, plot_pulse_shapes),
    ("enc_leakage", read_enc_leakage, plot_enc_leakage),
    ("enc_peaking", read_enc_peaking, plot_enc_peaking),
    ("dac_transfer", read_dac_transfer, plot_dac_transfer),
    ("scurves", read_model_figures, plot_scurves),
    ("spectrum", read_model_figures, plot_spectrum),
    ("trimmed_offset", read_trimmed_offset, plot_trimmed_offset),
    ("rate_counted", read_rate_curves, plot_rate_counted),
    ("rate_level", read_rate_curves, plot_rate_level),
]


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: datasheet_plots.py RUN_FOLDER OUTPUT_FOLDER")
    run, folder = argv[1], argv[2]
    if not os.path.isdir(run):
        sys.exit(f"datasheet_plots: run folder {run} is missing")

    # every input is read before any plot is drawn
    inputs, errors = {}, []
    for name, reader, _ in PLOTS:
        try:
            inputs[name] = reader(run)
        except InputError as error:
            errors.append(f"datasheet_plots: {name}: {error}")
    if errors:
        print("\n".join(errors), file=sys.stderr)
        sys.exit(1)

    os.makedirs(folder, exist_ok=True)
    for name, _, plotter in PLOTS:
        path, summary = plotter(inputs[name], folder)
        print(f"{path}: {summary}")


if __name__ == "__main__":
    main(sys.argv)
