#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post_func.py  whole-macro function checks
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

import waves

CHANNELS = 4
NOMINAL = 1e-6

SLEEP_LEAK = 0.01 * NOMINAL      # an output asleep carries under 1% of nominal
FLAG_DELAY = 0.2e-6              # BGOOD must follow SLEEP within this
SHORT_SLEEP = 10e-6              # outputs are not judged in a shorter sleep
STEP_WINDOW = 0.5e-6             # gate-line step read across this after an edge
WAKE_LIMIT = 20e-6
WAKE_BAND = 0.02
ENABLED_SHARE = 0.95             # an enabled output reaches this share of its level
TOTAL_SPREAD = 0.02 * NOMINAL    # source current seen from VDD and the outputs
DIVISION_BAND = 0.05
# Volts on the reference's NMOS gate while awake. A reference held at zero
# sits at 14 mV at fast and 85 C, and the lowest healthy level is 150 mV
# there, so the threshold is set about halfway.
NB_ALIVE = 0.08
REFERENCE_START = 10e-6
# BG must not rise before a source carries this share of its final current.
# The comparator trips at 0.76 to 0.79 of the running line, so a missing,
# inverted or low threshold, or a flag that rises in the zero state, shows.
# The source's current is the comparator's replica, a copy of a source that
# holds only until N falls, so its final value is the outputs' mean.
LINE_SHARE = 0.75


def sleep_spans(time, sleep, threshold):
    rising, falling = waves.edges(time, sleep, threshold)
    starts = ([float(time[0])] if sleep[0] > threshold else []) + rising
    spans = []
    for start in starts:
        end = min([t for t in falling if t > start], default=float(time[-1]))
        spans.append((start, end))
    return spans, falling


def inside(time, spans, margin=0.0):
    mask = np.zeros(time.shape, dtype=bool)
    for start, end in spans:
        mask |= (time >= start + margin) & (time <= end)
    return mask


def measure(data, vdd):
    time = data["time"]
    threshold = vdd / 2
    figures, fails = {}, 0

    asleep, wakes = sleep_spans(time, data["sleep"], threshold)
    if not asleep:
        raise waves.DataError("no sleep interval found")
    if not wakes:
        raise waves.DataError("no wake found")
    sleeping = inside(time, asleep, FLAG_DELAY)

    # outputs and flags asleep; a short pulse leaves the channel nodes no time
    # to discharge, so only its flags are judged
    long_sleeps = [(start, end) for start, end in asleep if end - start >= SHORT_SLEEP]
    if not long_sleeps:
        raise waves.DataError("no sleep interval long enough to judge the outputs")
    leak = max(abs(waves.final_value(time, data[f"iout{channel}"], start, end))
               for start, end in long_sleeps for channel in range(CHANNELS))
    figures["sleep_iout_na"] = leak * 1e9
    fails += leak > SLEEP_LEAK
    flags_asleep = int(np.sum(sleeping & ((data["bgood"] > threshold) | (data["bg"] > threshold))))
    figures["flags_asleep"] = flags_asleep
    fails += flags_asleep > 0

    # bias-good raised only once a source carries its share of final current
    awake_spans = [(wake, min([s for s, _ in asleep if s > wake], default=float(time[-1])))
                   for wake in wakes]
    bg_rising, _ = waves.edges(time, data["bg"], threshold)
    lead = -np.inf
    for start, end in awake_spans:
        flag = [t for t in bg_rising if start < t < end]
        if not flag:
            continue
        enabled = [channel for channel in range(CHANNELS)
                   if np.interp(end - 1e-6, time, data[f"en{channel}"]) > threshold]
        if not enabled:
            raise waves.DataError(f"no output enabled to give the source current after the "
                                  f"wake at {start * 1e6:.3g} us")
        final = np.mean([waves.final_value(time, data[f"iout{channel}"], start, end)
                         for channel in enabled])
        if not final > 0:
            raise waves.DataError(f"no source current after the wake at {start * 1e6:.3g} us")
        line_rising, _ = waves.edges(time, data["isource"], LINE_SHARE * final)
        line = [t for t in line_rising if start <= t < end]
        reached = line[0] if line else end
        if np.interp(start, time, data["isource"]) > LINE_SHARE * final:
            reached = start
        lead = max(lead, reached - flag[0])
    if lead == -np.inf:
        raise waves.DataError("BG never rose while awake")
    figures["bg_lead_us"] = lead * 1e6
    fails += lead > 0

    # gate-line step across each steering edge while awake
    step = 0.0
    for start, end in awake_spans:
        level = waves.final_value(time, data["ng"], start, end)
        for name in ("dum_on", "run"):
            rising, falling = waves.edges(time, data[name], threshold)
            for at in rising + falling:
                if start < at < end - STEP_WINDOW:
                    values = np.interp(at + np.linspace(0, STEP_WINDOW, 11), time, data["ng"])
                    step = max(step, float(np.max(np.abs(values - values[0]))) / level)
    figures["ng_step_pct"] = step * 100

    # wake: BGOOD and every enabled output within the wake limit
    enable_edges = [waves.edges(time, data[f"en{channel}"], threshold) for channel in range(CHANNELS)]
    bgood_rising, _ = waves.edges(time, data["bgood"], threshold)
    worst_wake = 0.0
    for wake, end in awake_spans:
        after = [t - wake for t in bgood_rising if wake < t < end]
        flag = after[0] if after else end - wake
        outputs = 0.0
        for channel in range(CHANNELS):
            stop = min([t for t in enable_edges[channel][1] if wake < t < end], default=end)
            final = waves.final_value(time, data[f"iout{channel}"], wake, stop)
            if final < 0.5 * NOMINAL:
                outputs = end - wake
                continue
            outputs = max(outputs, waves.settling_time(
                time, data[f"iout{channel}"], wake, stop, final, WAKE_BAND * final))
        worst_wake = max(worst_wake, flag, outputs)
    figures["wake_us"] = worst_wake * 1e6
    fails += worst_wake > WAKE_LIMIT

    # enables in RUN: level, total current and division path
    changes = []
    for channel, (rising, falling) in enumerate(enable_edges):
        changes += [(t, channel, True) for t in rising] + [(t, channel, False) for t in falling]
    events = sorted({t for t, _, _ in changes} | set(wakes) | {s for s, _ in asleep if s > time[0]})
    spans = waves.intervals(time, events)
    running = [(start, end) for start, end in spans
               if end - start > 2 * waves.FINAL_WINDOW
               and np.interp(end - 1e-6, time, data["bgood"]) > threshold]
    if len(running) < 2:
        raise waves.DataError("fewer than two intervals in RUN")

    level = {}
    for start, end in running:
        level[start] = [waves.final_value(time, data[f"iout{channel}"], start, end)
                        for channel in range(CHANNELS)] + [waves.final_value(time, data["idd"], start, end)]
    references = [max(level[start][channel] for start in level) for channel in range(CHANNELS)]

    wrong_level = 0
    for start, end in running:
        for channel in range(CHANNELS):
            enabled = np.interp(end - 1e-6, time, data[f"en{channel}"]) > threshold
            current = level[start][channel]
            if enabled and current < ENABLED_SHARE * references[channel]:
                wrong_level += 1
            if not enabled and abs(current) > 0.01 * references[channel]:
                wrong_level += 1
    figures["wrong_level"] = wrong_level
    fails += wrong_level > 0

    totals = [sum(values) for values in level.values()]
    spread = max(totals) - min(totals)
    figures["total_spread_na"] = spread * 1e9
    fails += spread > TOTAL_SPREAD

    worst_ratio = 0.0
    starts = sorted(level)
    for before, after in zip(starts, starts[1:]):
        moved = sum(level[before][:CHANNELS]) - sum(level[after][:CHANNELS])
        if abs(moved) < 0.5 * NOMINAL:
            continue
        ratio = (level[after][CHANNELS] - level[before][CHANNELS]) / moved
        worst_ratio = max(worst_ratio, abs(ratio - 1))
    figures["division_error_pct"] = worst_ratio * 100
    fails += worst_ratio > DIVISION_BAND

    # reference never at zero while awake
    alive = np.ones(time.shape, dtype=bool)
    for wake, end in awake_spans:
        window = (time >= wake + REFERENCE_START) & (time <= end)
        alive &= ~window | (data["nb"] > NB_ALIVE)
    awake = np.concatenate([data["nb"][(time >= wake + REFERENCE_START) & (time <= end)]
                            for wake, end in awake_spans])
    figures["nb_min_awake_v"] = float(np.min(awake))
    fails += int(not np.all(alive))

    figures["fails"] = int(fails)
    return figures


def main():
    folder, vdd = waves.environment()
    columns = ["sleep", "bgood", "bg", "idd", "nb", "ng", "dum_on", "run", "isource"]
    columns += [f"en{channel}" for channel in range(CHANNELS)]
    columns += [f"iout{channel}" for channel in range(CHANNELS)]
    data = waves.read_wrdata(os.path.join(folder, "func.txt"), columns)
    return measure(data, vdd)


if __name__ == "__main__":
    sys.exit(waves.run(main))
