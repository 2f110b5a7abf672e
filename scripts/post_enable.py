#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post_enable.py  enable settling and disturbance figures
# ------------------------------------------------------------------------------

import os
import sys

import waves

CHANNELS = 4
BAND = 0.01


def measure(data, vdd):
    time = data["time"]
    threshold = vdd / 2

    # Enable edges grouped into events
    changes = []
    for channel in range(CHANNELS):
        rising, falling = waves.edges(time, data[f"en{channel}"], threshold)
        changes += [(t, channel, True) for t in rising]
        changes += [(t, channel, False) for t in falling]
    if not changes:
        raise waves.DataError("no enable edge found")
    events = waves.merge_events([t for t, _, _ in changes])
    spans = waves.intervals(time, events)

    rose = {event: set() for event in events}
    fell = {event: set() for event in events}
    for t, channel, up in changes:
        (rose if up else fell)[waves.event_of(t, events)].add(channel)

    finals = {}
    for channel in range(CHANNELS):
        current = data[f"iout{channel}"]
        finals[channel] = [waves.final_value(time, current, start, end)
                           for start, end in spans]

    # Settling and disturbance after each event
    enabled = {channel for channel in range(CHANNELS)
               if data[f"en{channel}"][0] > threshold}
    settle_on, settle_off, disturb = [], [], []
    for index, event in enumerate(events, start=1):
        end = spans[index][1]
        for channel in rose[event] | fell[event]:
            final = finals[channel][index]
            band = BAND * max(abs(final), abs(finals[channel][index - 1]))
            settle = waves.settling_time(time, data[f"iout{channel}"],
                                         event, end, final, band)
            (settle_on if channel in rose[event] else settle_off).append(settle)

        after = (enabled | rose[event]) - fell[event]
        steady = (enabled & after) - rose[event]
        for channel in steady:
            disturb.append(waves.peak_disturbance(
                time, data[f"iout{channel}"], event, end, finals[channel][index]))
        enabled = after

    if not settle_on:
        raise waves.DataError("no rising enable edge found")
    if not settle_off:
        raise waves.DataError("no falling enable edge found")
    if not disturb:
        raise waves.DataError("no channel stayed enabled across an event")

    return {
        "t_settle_us": max(settle_on) * 1e6,
        "t_off_us":    max(settle_off) * 1e6,
        "disturb_pct": max(disturb),
        "events":      len(events),
    }


def main():
    folder, vdd = waves.environment()
    columns = [f"iout{channel}" for channel in range(CHANNELS)]
    columns += [f"en{channel}" for channel in range(CHANNELS)]
    data = waves.read_wrdata(os.path.join(folder, "enable.txt"), columns)
    return measure(data, vdd)


if __name__ == "__main__":
    sys.exit(waves.run(main))
