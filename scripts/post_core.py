#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post_core.py  core enable settling with the others running
# ------------------------------------------------------------------------------

import os
import sys

import post_enable
import waves

CHANNELS = post_enable.CHANNELS
HOLD = 40e-6

# A state that the bench's sources hold for exactly 40 us measures up to a
# few nanoseconds short, because the pins cross VDD/2 in mid-edge.
HOLD_SLACK = 5e-9


def switched_channel(data, threshold):
    time = data["time"]
    switched = []
    for channel in range(CHANNELS):
        rising, falling = waves.edges(time, data[f"en{channel}"], threshold)
        if rising or falling:
            switched.append((channel, rising, falling))
    if len(switched) != 1:
        raise waves.DataError(f"{len(switched)} channels switched, expected one")

    channel, rising, falling = switched[0]
    if len(rising) != 1 or len(falling) != 1 or falling[0] < rising[0]:
        raise waves.DataError(f"channel {channel} must rise once and then fall once")
    for other in range(CHANNELS):
        if other != channel and data[f"en{other}"][0] < threshold:
            raise waves.DataError(f"channel {other} is not enabled")
    return channel, rising[0], falling[0]


def measure(data, vdd):
    time = data["time"]
    threshold = vdd / 2
    channel, rise, fall = switched_channel(data, threshold)

    # Every state held for at least 40 us, the off one with RUN high
    rising, falling = waves.edges(time, data["run"], threshold)
    if len(rising) != 1 or falling:
        raise waves.DataError("RUN must rise once and stay high")
    held = {"disabled": rise - rising[0], "enabled": fall - rise,
            "disabled again": time[-1] - fall}
    for state, span in held.items():
        if span < HOLD - HOLD_SLACK:
            raise waves.DataError(f"channel {channel} {state} for {span * 1e6:.3g} us, "
                                  f"at least {HOLD * 1e6:.3g} us needed")

    figures = post_enable.measure(data, vdd)
    final = waves.final_value(time, data[f"iout{channel}"], rise, fall)
    return {
        "t_settle_us": figures["t_settle_us"],
        "t_off_us":    figures["t_off_us"],
        "disturb_pct": figures["disturb_pct"],
        "i_on_ua":     final * 1e6,
    }


def main():
    folder, vdd = waves.environment()
    columns = [f"iout{channel}" for channel in range(CHANNELS)]
    columns += [f"en{channel}" for channel in range(CHANNELS)]
    columns.append("run")
    data = waves.read_wrdata(os.path.join(folder, "core.txt"), columns)
    return measure(data, vdd)


if __name__ == "__main__":
    sys.exit(waves.run(main))
