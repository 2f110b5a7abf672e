#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post_wake.py  wake-up, bias-good and supply figures
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

import waves

CHANNELS = 4
BAND = 0.02
MIN_FINAL = 0.1e-6


def releases(data, vdd):
    # Each release of sleep with the end of the interval that follows it
    time = data["time"]
    rising, falling = waves.edges(time, data["sleep"], vdd / 2)
    if not falling:
        raise waves.DataError("no release of sleep found")
    events = waves.merge_events(rising + falling)
    spans = waves.intervals(time, events)
    return [waves.span_after(release, events, spans) for release in falling]


def channel_settling(data, event, end):
    # Settling time of each output after a release, None for one that never
    # came up
    time = data["time"]
    times = []
    for channel in range(CHANNELS):
        current = data[f"iout{channel}"]
        final = waves.final_value(time, current, event, end)
        if final < MIN_FINAL:
            times.append(None)
        else:
            times.append(waves.settling_time(
                time, current, event, end, final, BAND * abs(final)))
    return times


def measure(data, vdd):
    bg_rising, _ = waves.edges(data["time"], data["bg"], vdd / 2)

    # Worst channel and worst release
    wake_times, bg_times = [], []
    woke = bg_rose = 1
    for event, end in releases(data, vdd):
        for settle in channel_settling(data, event, end):
            if settle is None:
                woke = 0
                wake_times.append(end - event)
            else:
                wake_times.append(settle)

        flags = [t for t in bg_rising if event < t <= end]
        if flags:
            bg_times.append(flags[0] - event)
        else:
            bg_rose = 0
            bg_times.append(end - event)

    return {
        "t_wake_us": max(wake_times) * 1e6,
        "woke":      woke,
        "t_bg_us":   max(bg_times) * 1e6,
        "bg_rose":   bg_rose,
    }


def supply_transient(data, event, end):
    # Peak supply current and the charge drawn above the settled awake
    # current, from a release to the end of its wake
    time, current = data["time"], data["idd"]
    settled = waves.final_value(time, current, event, end)
    if not settled > 0:
        raise waves.DataError(f"settled supply current {settled:.6g} A after the release "
                              f"at {event * 1e6:.6g} us is not positive")
    _, values = waves.segment(time, current, event, end)
    charge = waves.integral(time, current, event, end) - settled * (end - event)
    return float(np.max(values)), charge


def measure_supply(data, vdd):
    # Worst release
    peaks, charges = zip(*(supply_transient(data, event, end)
                           for event, end in releases(data, vdd)))
    return {
        "idd_peak_ua": max(peaks) * 1e6,
        "q_wake_pc":   max(charges) * 1e12,
    }


def main():
    folder, vdd = waves.environment()
    columns = ["sleep", "bg", "idd"] + [f"iout{channel}" for channel in range(CHANNELS)]
    data = waves.read_wrdata(os.path.join(folder, "wake.txt"), columns)
    return {**measure(data, vdd), **measure_supply(data, vdd)}


if __name__ == "__main__":
    sys.exit(waves.run(main))
