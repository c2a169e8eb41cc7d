#!/usr/bin/env python3
"""Counts the rate bench's hits edge for edge against the event model of the channel."""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benchlib import MeasurementError, command_main  # noqa: E402
from model import cases, rate  # noqa: E402

COLUMNS = ["time_s", "energy_ev", "electrons", "isolated"]
SIGNALS = ("sh", "hit", "gate", "blr")
STEP = 5e-9
BEFORE = 1e-6
SHAPE_LENGTH = 14e-6

# a measured edge belongs to a predicted one within this time
TOLERANCE = 0.2e-6

# timer values of the isolated hits must agree within this share of their mean, and a restore
# further than OFF from the median of the run's restores is listed
SPREAD = 0.1
OFF = 0.2
MINIMUM_RESTORES = 3

# a train hit this long after the one before it stands for its energy in the restore mode
QUIET_BEFORE = 10e-6

# A hit that arrives during a restore leaves the share of its charge that the first stage has not
# yet passed on, and gives a smaller pulse after the release when little of the restore is left.
# The event model takes such a hit as lost, so an edge after that release is not judged.


def read_train(path):
    try:
        table = cases.read_case(path, COLUMNS)
    except ValueError as error:
        raise MeasurementError(f"hit train: {error}") from None
    times = table["time_s"]
    if np.any(np.diff(times) <= 0.0):
        raise MeasurementError(f"{path}: arrival times do not rise")
    if not np.any(table["isolated"] == 1):
        raise MeasurementError(f"{path}: no isolated hits")
    return table


def read_numbers(path, columns, least_rows):
    """A wrdata file of finite numbers in the given number of columns."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{os.path.basename(path)} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{os.path.basename(path)} is not numeric: {error}") from None
    if data.shape[1] != columns or data.shape[0] < least_rows or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{os.path.basename(path)} has {data.shape} values, not {columns} finite columns")
    return data


def read_waves(path):
    """wrdata columns, time and value for each of sh, hit, gate and blr."""
    data = read_numbers(path, 2 * len(SIGNALS), 100)
    time = data[:, 0]
    if np.any(np.diff(time) < 0.0) or any(not np.array_equal(time, data[:, 2 * k]) for k in range(len(SIGNALS))):
        raise MeasurementError(f"{os.path.basename(path)} has no common rising time column")
    keep = np.concatenate([[True], np.diff(time) > 0.0])
    return {"time": time[keep], **{name: data[keep, 2 * k + 1] for k, name in enumerate(SIGNALS)}}


def crossings(time, signal, level):
    """Times at which a signal rises and falls through a level, interpolated."""
    above = signal > level
    rises = np.flatnonzero(~above[:-1] & above[1:])
    falls = np.flatnonzero(above[:-1] & ~above[1:])

    def when(index):
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        return time[index] + share * (time[index + 1] - time[index])

    return when(rises), when(falls)


def between(values, low, high):
    return values[(values >= low) & (values < high)]


def one_edge(values, low, high, what):
    found = between(values, low, high)
    if found.size != 1:
        raise MeasurementError(f"{what} between {low * 1e6:.3f} and {high * 1e6:.3f} us: {found.size} edges, expected one")
    return float(found[0])


class Isolated:
    """What the isolated hits of one waveform file show: pulses, levels, edges of hit, gate and blr."""

    def __init__(self, waves, arrivals, supply):
        self.waves = waves
        self.arrivals = arrivals
        time = waves["time"]
        self.hit_rises, self.hit_falls = crossings(time, waves["hit"], supply / 2)
        self.gate_rises, self.gate_falls = crossings(time, waves["gate"], supply / 2)
        self.blr_rises, self.blr_falls = crossings(time, waves["blr"], supply / 2)
        grid = np.arange(0.0, SHAPE_LENGTH, STEP)
        self.shapes, self.trips, self.releases, self.rises, self.falls = [], [], [], [], []
        for arrival in arrivals:
            if arrival - BEFORE < time[0] or arrival + SHAPE_LENGTH > time[-1]:
                raise MeasurementError(f"the waveform does not cover the isolated hit at {arrival * 1e6:.3f} us")
            before = np.arange(arrival - BEFORE, arrival, STEP)
            base = float(np.mean(np.interp(before, time, waves["sh"])))
            self.shapes.append(base - np.interp(arrival + grid, time, waves["sh"]))
            rise = one_edge(self.hit_rises, arrival, arrival + SHAPE_LENGTH, "hit rises")
            fall = one_edge(self.hit_falls, rise, arrival + SHAPE_LENGTH, "hit falls")
            self.rises.append(rise)
            self.falls.append(fall)
            self.trips.append(base - float(np.interp(rise, time, waves["sh"])))
            self.releases.append(base - float(np.interp(fall, time, waves["sh"])))

    def quiet(self):
        """Gate fall less the last of hit's fall and the restore's end, each isolated hit."""
        values = []
        for arrival, fall in zip(self.arrivals, self.falls):
            gate_fall = one_edge(self.gate_falls, arrival, arrival + SHAPE_LENGTH, "gate falls")
            restore = between(self.blr_falls, arrival, arrival + SHAPE_LENGTH)
            values.append(gate_fall - max([fall, *restore]))
        return values

    def restore(self):
        """Restore delay from hit's rise, and width, each isolated hit."""
        delays, widths = [], []
        for arrival, rise in zip(self.arrivals, self.rises):
            start = one_edge(self.blr_rises, arrival, arrival + SHAPE_LENGTH, "blr rises")
            end = one_edge(self.blr_falls, start, arrival + SHAPE_LENGTH, "blr falls")
            delays.append(start - rise)
            widths.append(end - start)
        return delays, widths


    def residues(self):
        """Depth left on sh after the restore of each isolated hit, from the restore's end."""
        values = []
        for arrival, shape in zip(self.arrivals, self.shapes):
            end = one_edge(self.blr_falls, arrival, arrival + SHAPE_LENGTH, "blr falls")
            values.append(shape[int(round((end - arrival) / STEP)):])
        return values


def agreeing(values, what):
    values = np.asarray(values, dtype=float)
    if np.max(values) - np.min(values) > SPREAD * abs(np.mean(values)):
        raise MeasurementError(f"the isolated hits give {what} of {', '.join(f'{1e6 * value:.3f}' for value in values)} us")
    return float(np.mean(values))


def train_restores(waves, supply):
    """Start, delay from its gate's rise, and width of every restore of the run."""
    gate_rises, _ = crossings(waves["time"], waves["gate"], supply / 2)
    starts, ends = crossings(waves["time"], waves["blr"], supply / 2)
    rows = []
    for start in starts:
        before, after = gate_rises[gate_rises <= start], ends[ends > start]
        if before.size and after.size:
            rows.append((float(start), float(start - before[-1]), float(after[0] - start)))
    return np.array(rows).reshape(-1, 3)


def restore_timing(rows):
    """Median delay and width of the restores, and the starts of those further than OFF from them."""
    if len(rows) < MINIMUM_RESTORES:
        raise MeasurementError(f"{len(rows)} restores in the run, at least {MINIMUM_RESTORES} needed for their timing")
    delay, width = float(np.median(rows[:, 1])), float(np.median(rows[:, 2]))
    off = [float(start) for start, this_delay, this_width in rows
           if abs(this_delay - delay) > OFF * delay or abs(this_width - width) > OFF * width]
    return delay, width, off


def first_restored(train, waves, supply, gap=QUIET_BEFORE):
    """Time over threshold of the first train hit of each energy that follows a quiet gap and sets a restore."""
    rises, falls = crossings(waves["time"], waves["hit"], supply / 2)
    blr_rises, _ = crossings(waves["time"], waves["blr"], supply / 2)
    times, energies = train["time_s"], train["energy_ev"]
    found = {}
    for index in range(1, times.size):
        energy = float(energies[index])
        if train["isolated"][index] == 1 or energy in found or times[index] - times[index - 1] < gap:
            continue
        rise = between(rises, times[index], times[index] + gap)
        if rise.size and between(blr_rises, rise[0], rise[0] + gap).size:
            found[energy] = float(between(falls, rise[0], times[index] + gap)[0] - rise[0])
    return found


def gates_off(predicted, rises, falls, tolerance=TOLERANCE):
    """Predicted gates (start, end) with no measured gate that starts and ends within the tolerance of them."""
    off = []
    for start, end in np.asarray(predicted).reshape(-1, 2):
        near = np.flatnonzero(np.abs(rises - start) <= tolerance)
        if not any(index < falls.size and abs(falls[index] - end) <= tolerance for index in near):
            off.append(float(start))
    return off


def match(predicted, measured, tolerance=TOLERANCE):
    """Missed predicted edges and extra measured edges, pairing each with the nearest unpaired one in time order."""
    predicted, measured = np.sort(predicted), np.sort(measured)
    missed, extra = [], []
    left = 0
    for edge in predicted:
        while left < measured.size and measured[left] < edge - tolerance:
            extra.append(float(measured[left]))
            left += 1
        if left < measured.size and abs(measured[left] - edge) <= tolerance:
            left += 1
        else:
            missed.append(float(edge))
    extra += [float(value) for value in measured[left:]]
    return missed, extra


def unjudged(extra, arrivals, restores, longest_over, tolerance=TOLERANCE):
    """Extra edges that follow the release of a restore during which a hit arrived, and the count
    of such hits; the window after the release is the longest time over threshold of the lines."""
    arrivals = np.asarray(arrivals, dtype=float)
    windows = [(end, end + longest_over + tolerance) for start, end in np.asarray(restores).reshape(-1, 2)
               if np.any((arrivals >= start) & (arrivals < end))]
    hits = sum(int(np.count_nonzero((arrivals >= start) & (arrivals < end)))
               for start, end in np.asarray(restores).reshape(-1, 2))
    kept = [edge for edge in extra if not any(low <= edge <= high for low, high in windows)]
    return kept, hits


def energy_label(energy):
    return f"{energy / 1e3:g}kev"


def count(folder, train_path, restore, supply):
    train = read_train(train_path)
    isolated = train["isolated"] == 1
    energies = train["energy_ev"]
    lines = sorted(set(energies[isolated].tolist()))
    if len(lines) != np.count_nonzero(isolated):
        raise MeasurementError("the isolated hits must be of different energies")
    missing = sorted(set(energies.tolist()) - set(lines))
    if missing:
        raise MeasurementError(f"no isolated hit of {', '.join(energy_label(value) for value in missing)}")
    order = [list(energies[isolated]).index(line) for line in lines]
    arrivals = train["time_s"][isolated][order]

    # whole pulses, the discriminator's levels and the quiet time from the isolated hits, which
    # run with the restore off in both modes
    waves = read_waves(os.path.join(folder, "rate_wave.txt"))
    measured = Isolated(waves, arrivals, supply)
    if measured.blr_rises.size and between(measured.blr_rises, arrivals[0], arrivals[-1] + SHAPE_LENGTH).size:
        raise MeasurementError("the isolated hits ran with the restore on")
    stretcher = rate.with_quiet(agreeing(measured.quiet(), "quiet times"))
    trip, release = float(np.mean(measured.trips)), float(np.mean(measured.releases))
    if release > trip:
        raise MeasurementError(f"hit released {1e3 * (release - trip):.2f} mV deeper than it tripped")

    # the restore's delay and width from the train's restores
    rows = train_restores(waves, supply)
    off = []
    if restore:
        delay, width, off = restore_timing(rows)
        stretcher = stretcher._replace(delay=delay, width=width)
        times_over = first_restored(train, waves, supply)
        if sorted(times_over) != lines:
            raise MeasurementError("the train has no restored hit after a quiet gap for every energy")
    else:
        times_over = {line: fall - rise for line, rise, fall in zip(lines, measured.rises, measured.falls)}

    # the isolated hits never see the restore, the train sees it in the restore mode
    kinds = np.array([lines.index(energy) for energy in energies])
    parts = [rate.events(train["time_s"][chosen], kinds[chosen], measured.shapes, STEP, trip, release, stretcher,
                         restore and not alone)
             for alone, chosen in ((True, isolated), (False, ~isolated))]
    found = rate.Events(*(np.concatenate([part[index] for part in parts]) for index in range(3)))
    missed, extra = match(found.edges, measured.hit_rises)
    judged, in_restores = unjudged(extra, train["time_s"][~isolated], found.restores,
                                   max(fall - rise for rise, fall in zip(measured.rises, measured.falls)))
    late_gates = gates_off(found.gates, measured.gate_rises, measured.gate_falls)

    print(f"# {'restore' if restore else 'gate'} mode, {train['time_s'].size} hits")
    for line in lines:
        print(f"tot_{energy_label(line)}_us = {1e6 * times_over[line]:.4f}")
    print(f"trip_mv = {1e3 * trip:.2f}")
    print(f"release_mv = {1e3 * release:.2f}")
    print(f"quiet_us = {1e6 * stretcher.quiet:.4f}")
    print(f"longest_us = {1e6 * stretcher.longest:.3f}")
    if restore:
        print(f"restore_delay_us = {1e6 * stretcher.delay:.4f}")
        print(f"restore_width_us = {1e6 * stretcher.width:.4f}")
    for start in off:
        print(f"# restore at {start * 1e6:.4f} us off the run's delay or width")
    print(f"restores_predicted = {len(found.restores)}")
    print(f"restores_measured = {len(rows)}")
    print(f"restores_off = {len(off)}")
    for start in late_gates:
        print(f"# predicted gate from {start * 1e6:.4f} us not measured")
    print(f"gates_predicted = {len(found.gates)}")
    print(f"gates_measured = {measured.gate_rises.size}")
    print(f"gates_off = {len(late_gates)}")
    for edge in missed:
        print(f"# predicted edge at {edge * 1e6:.4f} us not measured")
    for edge in extra:
        print(f"# measured edge at {edge * 1e6:.4f} us not predicted"
              + ("" if edge in judged else ", after the release of a restore that a hit arrived in; not judged"))
    print(f"edges_predicted = {found.edges.size}")
    print(f"edges_measured = {measured.hit_rises.size}")
    print(f"hits_in_restores = {in_restores}")
    print(f"edges_not_judged = {len(extra) - len(judged)}")
    print(f"edges_missed = {len(missed)}")
    print(f"edges_extra = {len(judged)}")
    print(f"count_error = {len(missed) + len(judged)}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--train", default=os.path.join("benches", "rate_train.csv"))
    parser.add_argument("--mode", type=int, choices=(0, 1), default=None)
    parser.add_argument("--supply", type=float, default=None)
    options = parser.parse_args(arguments)

    mode = options.mode
    if mode is None:
        if "SIGNOFF_BLR_MODE" not in os.environ:
            raise MeasurementError("SIGNOFF_BLR_MODE is not set")
        mode = int(round(float(os.environ["SIGNOFF_BLR_MODE"])))
    supply = options.supply if options.supply is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if options.folder is None or not supply > 0.0:
        raise MeasurementError("the run folder and the supply must be given (SIGNOFF_DIR, SIGNOFF_VDD)")
    count(options.folder, options.train, bool(mode), supply)


if __name__ == "__main__":
    command_main(main, "rate")
