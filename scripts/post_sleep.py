#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post_sleep.py  checks the wake that precedes the sleep figure
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

import waves

CHANNELS = 4
BAND = 0.02
MIN_LEVEL = 0.3e-6
# An output is counted as switched once it carries this share of its level.
SWITCHED = 0.05


def measure(data, vdd):
    time = data["time"]
    threshold = vdd / 2

    rising, falling = waves.edges(time, data["sleep"], threshold)
    if not falling:
        raise waves.DataError("no release of sleep found")
    release = falling[0]
    entries = [t for t in rising if t > release]
    if not entries:
        raise waves.DataError("no entry into sleep after the release")
    entry = entries[0]

    # BGOOD and RUN on the wake
    flags = [t for t in waves.edges(time, data["bgood"], threshold)[0] if release < t < entry]
    if not flags:
        raise waves.DataError("BGOOD never rose before the entry into sleep, so the wake failed")
    runs = [t for t in waves.edges(time, data["run"], threshold)[0] if release < t < entry]
    if not runs:
        raise waves.DataError("RUN never rose before the entry into sleep")

    # outputs before the entry
    levels = [waves.final_value(time, data[f"iout{channel}"], release, entry)
              for channel in range(CHANNELS)]
    mean = float(np.mean(levels))
    if mean < MIN_LEVEL:
        raise waves.DataError(f"outputs at {mean * 1e6:.3g} uA before the entry, not running")
    spread = max(abs(level - mean) for level in levels) / mean
    if spread > BAND:
        raise waves.DataError(f"an output is {spread * 100:.3g}% off the mean before the entry")

    before_run = (time > release) & (time < runs[0])
    early = max(float(np.max(data[f"iout{channel}"][before_run])) for channel in range(CHANNELS))
    if early > SWITCHED * mean:
        raise waves.DataError(f"an output carried {early * 1e9:.3g} nA before RUN rose")

    return {
        "t_bgood_us":      (flags[0] - release) * 1e6,
        "t_run_us":        (runs[0] - release) * 1e6,
        "iout_spread_pct": spread * 100,
    }


def main():
    folder, vdd = waves.environment()
    columns = ["sleep", "bgood", "run"] + [f"iout{channel}" for channel in range(CHANNELS)]
    data = waves.read_wrdata(os.path.join(folder, "sleep.txt"), columns)
    return measure(data, vdd)


if __name__ == "__main__":
    sys.exit(waves.run(main))
