#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post_startup.py  reference start-up time and zero-state flag
# ------------------------------------------------------------------------------

import argparse
import os
import sys

import numpy as np

import waves

BAND = 0.05

# REF_ON's falling edge couples into IB through the drawn reference before it
# crosses VDD/2, so each release is judged up to 20 ns ahead of the next edge.
EDGE_GUARD = 20e-9


def zero_rise(time, zero, node, event, end, threshold):
    # ZERO's last rise before the fall that ends the release, or before the
    # end if it stays high, and the comparator node's lowest level up to it.
    # A dip of ZERO after the release therefore counts as a late rise.
    t, flag = waves.segment(time, zero, event, end)
    _, level = waves.segment(time, node, event, end)
    high = flag > threshold
    if not high.any():
        return end - event, float(np.min(level))

    rising, falling = waves.edges(t, flag, threshold)
    last = end if high[-1] else falling[-1]
    rises = [edge for edge in rising if edge < last]
    rise = rises[-1] if rises else event
    before = level[t < rise]
    lowest = float(np.interp(rise, t, level))
    if before.size:
        lowest = min(lowest, float(np.min(before)))
    return rise - event, lowest


def measure(data, vdd, min_final=0.2e-6, figure="t_worst_us"):
    time = data["time"]
    threshold = vdd / 2
    ref_on = data["ref_on"]

    # An interval ends at either edge of ref_on, so the final value of a
    # release is never taken from the sleep that follows it.
    rising, falling = waves.edges(time, ref_on, threshold)
    events = waves.merge_events(rising + falling)
    spans = waves.intervals(time, events)
    releases = [waves.span_after(edge, events, spans) for edge in rising]
    if ref_on[0] > threshold:
        releases.insert(0, spans[0])
    if not releases:
        raise waves.DataError("no rising edge of ref_on found")

    times, zero_rises, n_lows = [], [], []
    started = 1
    for event, end in releases:
        rise, n_low = zero_rise(time, data["zero"], data["n"], event, end, threshold)
        zero_rises.append(rise)
        n_lows.append(n_low)

        stop = end - EDGE_GUARD
        final = waves.final_value(time, data["iref"], event, stop)
        if final < min_final:
            started = 0
            times.append(end - event)
        else:
            times.append(waves.settling_time(
                time, data["iref"], event, stop, final, BAND * abs(final)))

    # Flag while the start-up sees zero current
    awake_at_zero = (data["zero"] > threshold) & (ref_on > threshold)
    flag = float(np.max(data["bg"][awake_at_zero])) if awake_at_zero.any() else 0.0

    return {
        figure:          max(times) * 1e6,
        "started":       started,
        "bg_while_zero": flag,
        "t_zero_us":     max(zero_rises) * 1e6,
        "n_min_v":       min(n_lows),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--min-final", type=float, default=0.2e-6, metavar="AMPS",
                        help="smallest final current of a started reference")
    parser.add_argument("--figure", default="t_worst_us",
                        help="name printed for the worst start-up time")
    options = parser.parse_args()

    folder, vdd = waves.environment()
    columns = ["ref_on", "iref", "zero", "bg", "n"]
    data = waves.read_wrdata(os.path.join(folder, "startup.txt"), columns)
    return measure(data, vdd, options.min_final, options.figure)


if __name__ == "__main__":
    sys.exit(waves.run(main))
