#!/usr/bin/env python3
"""Level between pulses of the long rate run: the shaper output just before each hit that
follows a gap of at least 6 us, against the level before the train."""

import os
import sys

import numpy as np

GAP = 6e-6
LEAD = 50e-9
WINDOW = 0.5e-3


def main():
    work = os.environ.get("SIGNOFF_DIR", ".")
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    wave = os.path.join(work, "rate_long_wave.txt")
    if not os.path.exists(wave):
        sys.exit(f"rate_long: {wave} was not written")
    data = np.loadtxt(wave)
    if data.ndim != 2 or data.shape[1] < 4:
        sys.exit("rate_long: the waveform file lacks its columns")
    time, sh = data[:, 0], data[:, 1]
    arrivals = np.loadtxt(os.path.join(root, "runs", "rate_long_train.csv"), comments="#")
    if arrivals.size < 100 or arrivals[-1] > time[-1]:
        sys.exit("rate_long: the train does not fit the run")
    reference = np.mean(sh[(time > 10e-6) & (time < arrivals[0] - LEAD)])
    gaps = np.diff(np.concatenate(([0.0], arrivals)))
    chosen = arrivals[gaps >= GAP]
    levels = 1e3 * (np.interp(chosen - LEAD, time, sh) - reference)
    print(f"quiet_samples = {chosen.size}")
    for start in np.arange(0, arrivals[-1], WINDOW):
        inside = (chosen >= start) & (chosen < start + WINDOW)
        if inside.any():
            print(f"level_{1e3 * (start + WINDOW):.1f}ms_mv = {np.mean(levels[inside]):.3f}")
    last = chosen >= arrivals[-1] - 1e-3
    print(f"level_last_ms_mv = {np.mean(levels[last]):.3f}")
    gated = (data[:, 3] > data[:, 3].max() / 2).astype(float)
    print(f"gate_duty_pct = {100 * np.sum(gated[:-1] * np.diff(time)) / (time[-1] - time[0]):.2f}")


if __name__ == "__main__":
    main()
