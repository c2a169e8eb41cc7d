#!/usr/bin/env python3
"""Count rate and level between pulses of the channel, from the event model with its pulses, noise and holder simulated at the bench's corner."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())

from benchlib import MeasurementError, check_levels, command_main, level_prints, printed_values, run_ngspice, signoff_paths  # noqa: E402
from model import rate  # noqa: E402
from rate_count import STEP as WAVE_STEP, Isolated, agreeing, read_numbers, read_train, read_waves  # noqa: E402

LEAKAGE = 1e-9
TRAIN = os.path.join("benches", "rate_train.csv")
AC_SWEEP = "dec 20 0.01 10meg"
NOISE_SWEEP = "dec 20 10 100meg"

# the holder's high-pass corner is read against the plateau of the transfer in this band
PLATEAU = (2e3, 20e3)

STEP = 10e-9
COUNT_RATES = np.geomspace(2e3, 2e6, 31)
COUNT_HITS = 4000
LEVEL_RATES = (0.0, 10e3, 20e3, 50e3, 100e3, 150e3, 200e3)
STEADY_RATE = 100e3
NOMINAL_EV = 8000.0
SEED = 1


def stimuli(root):
    """The rate deck's fixture, threshold, trim, hits and peaking code, without its mode, saves and options."""
    lines = []
    with open(os.path.join(root, "benches", "rate.sp")) as handle:
        deck = handle.read().splitlines()[1:]
    for line in deck:
        if line.strip().lower().startswith(".control"):
            break
        if not line.lower().startswith((".param blr_mode", ".csparam blr_mode", ".save", ".options")):
            lines.append(line)
    return "\n".join(lines) + "\n"


def model_deck(root, header, netlist):
    text = stimuli(root)
    marker = ".include benches/peaking_code.spice"
    if marker not in text:
        raise MeasurementError("the rate deck does not choose its peaking code")
    text = text.replace(marker, "iac 0 pad 0 ac 1\n" + marker)

    # the rate deck's damped trapezoidal rule, but no KLU, which breaks .noise
    text += ".options xmu=0.3\n"
    signals = "v(xchannel.sh) v(hit) v(xchannel.gate) v(xchannel.blr)"
    return (f"* rate model, channel at its corner\n.include {header}\n" + netlist + text +
            ".control\nset num_threads=1\nset sqrnoise\nlet supply = @vdd[dc]\nop\n" + level_prints() +
            "print v(xchannel.gate) v(hit) v(vdd)\n"
            f"ac {AC_SWEEP}\nlet transimpedance = mag(v(xchannel.sh))\nwrdata holder_transfer.txt transimpedance\n"
            f"noise v(xchannel.sh) iac {NOISE_SWEEP}\nlet noise_total = onoise_total\nprint noise_total\n"
            "setplot previous\nwrdata output_noise.txt onoise_spectrum\n"
            f"tran 5n $&isolated_end 0 20n\nwrdata rate_gate.txt {signals}\n"
            "alter vblr_enable dc = $&supply\n"
            f"tran 5n $&isolated_end 0 20n\nwrdata rate_blr.txt {signals}\n"
            ".endc\n.end\n")


def read_pairs(path):
    data = read_numbers(path, 2, 50)
    return data[:, 0], data[:, 1]


def holder_time_constant(frequency, transfer, plateau=PLATEAU):
    """Time constant of the holder's loop from the high-pass corner of the transfer to sh.

    The loop closed around an integrator gives s tau / (1 + s tau) below the shaper's
    band, so the corner lies where the transfer has fallen to 1/sqrt 2 of its plateau.
    """
    band = (frequency >= plateau[0]) & (frequency <= plateau[1])
    if np.count_nonzero(band) < 3:
        raise MeasurementError("the AC sweep does not cover the plateau")
    level = float(np.median(transfer[band]))
    if np.max(transfer[band]) > 1.1 * np.min(transfer[band]):
        raise MeasurementError("the transfer to sh is not flat over the plateau")
    below = np.flatnonzero((frequency < plateau[0]) & (transfer < level / math.sqrt(2.0)))
    if below.size == 0:
        raise MeasurementError("the transfer does not fall under the plateau's 1/sqrt 2 inside the sweep")
    low = below[-1]
    high = low + 1
    share = (math.log(level / math.sqrt(2.0)) - math.log(transfer[low])) / (math.log(transfer[high]) - math.log(transfer[low]))
    corner = math.exp(math.log(frequency[low]) + share * (math.log(frequency[high]) - math.log(frequency[low])))
    return 1.0 / (2.0 * math.pi * corner)


def write_csv(path, header, columns):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in zip(*columns):
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def simulate(root, work):
    """Runs the model's deck at the corner and returns its log."""
    header, cells, _ = signoff_paths()
    with open(cells) as handle:
        netlist = handle.read()
    return run_ngspice(work, "rate_model", model_deck(root, header, netlist), root)


def analyse(root, work, log, settings=None):
    """Figures and curves of the event model from a run folder of the model's deck and its log."""
    settings = {"count_rates": COUNT_RATES, "count_hits": COUNT_HITS, "level_rates": LEVEL_RATES,
                "duration": None, **(settings or {})}
    check_levels(log)
    values = printed_values(log, ["v(xchannel.gate)", "v(hit)", "v(vdd)", "noise_total"])
    supply = values["v(vdd)"]
    if values["v(xchannel.gate)"] > supply / 2 or values["v(hit)"] > supply / 2:
        raise MeasurementError("hit or the gate is set at the operating point")

    # holder and noise
    frequency, transfer = read_pairs(os.path.join(work, "holder_transfer.txt"))
    time_constant = holder_time_constant(frequency, transfer)
    noise_frequency, noise_psd = read_pairs(os.path.join(work, "output_noise.txt"))

    # pulses, levels and timers of the isolated hits
    train = read_train(os.path.join(root, TRAIN))
    isolated = train["isolated"] == 1
    order = np.argsort(train["energy_ev"][isolated])
    energies = train["energy_ev"][isolated][order]
    arrivals = train["time_s"][isolated][order]
    whole = Isolated(read_waves(os.path.join(work, "rate_gate.txt")), arrivals, supply)
    restored = Isolated(read_waves(os.path.join(work, "rate_blr.txt")), arrivals, supply)
    delays, widths = restored.restore()
    stretcher = rate.with_quiet(agreeing(whole.quiet(), "quiet times"))._replace(
        delay=agreeing(delays, "restore delays"), width=agreeing(widths, "restore widths"))
    trip, release = float(np.mean(whole.trips)), float(np.mean(whole.releases))
    if release > trip:
        raise MeasurementError("hit released deeper than it tripped")
    decimation = int(round(STEP / WAVE_STEP))
    shapes = [shape[::decimation] for shape in whole.shapes]
    nominal = int(np.flatnonzero(energies == NOMINAL_EV)[0])
    residue = restored.residues()[nominal][::decimation]

    # counted against true rate
    counted = {}
    for label, restore in (("gate", False), ("blr", True)):
        counted[label] = rate.counted_rates(settings["count_rates"], shapes, np.ones(len(shapes)), STEP, trip, release,
                                            stretcher, restore, settings["count_hits"], SEED)
    dead_time = whole.falls[nominal] - whole.rises[nominal]
    paralyzable = rate.paralyzable_counted(settings["count_rates"], dead_time)
    write_csv(os.path.join(work, "rate_counted.csv"), ["true_rate_hz", "counted_gate_hz", "counted_blr_hz", "paralyzable_hz"],
              [settings["count_rates"], counted["gate"], counted["blr"], paralyzable])

    # level between pulses against rate
    levels = {"gate": [], "blr": []}
    for frequency_hz in settings["level_rates"]:
        for label, restore in (("gate", False), ("blr", True)):
            levels[label].append(rate.holder_level(frequency_hz, shapes[nominal], STEP, trip, release, time_constant,
                                                   stretcher, restore, (noise_frequency, noise_psd),
                                                   residue if restore else None, settings["duration"], SEED))
    write_csv(os.path.join(work, "rate_level.csv"),
              ["rate_hz", "level_gate_mv", "level_blr_mv", "ripple_gate_mv", "ripple_blr_mv"],
              [settings["level_rates"], *(1e3 * np.array([level.mean for level in levels[label]]) for label in ("gate", "blr")),
               *(1e3 * np.array([level.ripple for level in levels[label]]) for label in ("gate", "blr"))])

    print(f"# parameters from simulations at {os.environ.get('SIGNOFF_CORNER', '?')}")
    print(f"holder_tau_us = {1e6 * time_constant:.2f}")
    print(f"output_noise_mv = {1e3 * math.sqrt(values['noise_total']):.3f}")
    print(f"trip_mv = {1e3 * trip:.2f}")
    print(f"release_mv = {1e3 * release:.2f}")
    print(f"quiet_us = {1e6 * stretcher.quiet:.4f}")
    print(f"restore_delay_us = {1e6 * stretcher.delay:.4f}")
    print(f"restore_width_us = {1e6 * stretcher.width:.4f}")
    for energy, rise, fall, cut_rise, cut_fall in zip(energies, whole.rises, whole.falls, restored.rises, restored.falls):
        print(f"tot_gate_{energy / 1e3:g}kev_us = {1e6 * (fall - rise):.4f}")
        print(f"tot_blr_{energy / 1e3:g}kev_us = {1e6 * (cut_fall - cut_rise):.4f}")
    print(f"rate_10pct_paralyzable_khz = {1e-3 * rate.paralyzable_rate(rate.LOSS, dead_time):.2f}")
    for label in ("gate", "blr"):
        try:
            at_loss = rate.rate_at_loss(settings["count_rates"], counted[label])
        except ValueError as error:
            raise MeasurementError(f"{label} mode: {error}") from None
        steady = levels[label][list(settings["level_rates"]).index(STEADY_RATE)].mean - levels[label][0].mean
        print(f"rate_10pct_{label}_khz = {1e-3 * at_loss:.2f}")
        print(f"level_{label}_signed_mv = {1e3 * steady:.3f}")
        print(f"level_{label}_mv = {1e3 * abs(steady):.3f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="analyse this run folder again without simulating")
    options = parser.parse_args(arguments)
    root = os.getcwd()
    if options.folder:
        with open(os.path.join(options.folder, "rate_model.log")) as handle:
            log = handle.read()
        analyse(root, options.folder, log)
    else:
        work = signoff_paths()[2]
        analyse(root, work, simulate(root, work))


if __name__ == "__main__":
    command_main(main, "rate_model")
