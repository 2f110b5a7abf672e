#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# post_powerup.py  reset release and recovery of a power-up with SLEEP low
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

import waves

CHANNELS = 4
BAND = 0.02
MIN_LEVEL = 0.3e-6
COLUMNS = (["supply", "sleep_int", "vseq", "bg", "run", "bgood"]
           + [f"iout{channel}" for channel in range(CHANNELS)])

# Below about a threshold voltage of VDD no gate has a logic level, and an
# output there may sit anywhere up to VDD, so a flag is read as low.
MIN_SUPPLY = 0.3
# The ramp has ended once VDD is within 1% of its final value.
RAMP_END = 0.99


def logic(data, name):
    # High against half of the supply at each instant, as a gate on VDD sees it
    supply = data["supply"]
    return ((data[name] > supply / 2) & (supply > MIN_SUPPLY)).astype(float)


def switches(data, name):
    return waves.edges(data["time"], logic(data, name), 0.5)


def measure(data, vdd):
    time, supply = data["time"], data["supply"]
    if not supply[-1] > RAMP_END * vdd:
        raise waves.DataError(f"VDD ends at {supply[-1]:.4g} V, not ramped to {vdd:.4g} V")
    ramp_end = float(time[np.argmax(supply > RAMP_END * vdd)])

    # reset release
    reset = logic(data, "sleep_int")
    _, releases = switches(data, "sleep_int")
    figures = {
        "t_ramp_us":      ramp_end * 1e6,
        "reset_asserted": int(reset.any()),
        "reset_released": int(not reset[-1]),
    }
    if releases and not reset[-1]:
        figures |= {
            "t_release_us":   releases[-1] * 1e6,
            "vdd_release_v":  float(np.interp(releases[-1], time, supply)),
            "vseq_release_v": float(np.interp(releases[-1], time, data["vseq"])),
        }

    # flags
    bg_rises, _ = switches(data, "bg")
    run_rises, _ = switches(data, "run")
    bgood_rises, _ = switches(data, "bgood")
    run_end = int(logic(data, "run")[-1])
    bgood_end = int(logic(data, "bgood")[-1])
    figures |= {
        "bg_rises":    len(bg_rises),
        "run_rises":   len(run_rises),
        "bgood_rises": len(bgood_rises),
        "run_end":     run_end,
        "bgood_end":   bgood_end,
    }
    if bg_rises:
        figures["t_bg_us"] = bg_rises[0] * 1e6
    if bgood_rises:
        last = bgood_rises[-1]
        figures |= {
            "t_bgood_us":       last * 1e6,
            "t_bgood_ramp_us":  (last - ramp_end) * 1e6,
            "vdd_bgood_v":      float(np.interp(last, time, supply)),
        }

    # BGOOD's highest level before the macro runs, which a host on its own
    # supply may read while VDD is still low
    before_run = time < (run_rises[-1] if run_rises else time[-1])
    figures["bgood_early_max_v"] = float(np.max(data["bgood"][before_run]))

    # outputs after the last rise of RUN
    recovered = 0
    if run_end and bgood_end:
        start = run_rises[-1]
        levels = [waves.final_value(time, data[f"iout{channel}"], start, float(time[-1]))
                  for channel in range(CHANNELS)]
        mean = float(np.mean(levels))
        before = time < start
        early = max(float(np.max(data[f"iout{channel}"][before])) for channel in range(CHANNELS))
        figures |= {"iout_mean_ua": mean * 1e6, "iout_early_na": early * 1e9}
        if mean > MIN_LEVEL:
            spread = max(abs(level - mean) for level in levels) / mean
            figures["iout_spread_pct"] = spread * 100
            recovered = int(spread < BAND)

            # how far the outputs were from final when BGOOD rose
            total = sum(data[f"iout{channel}"] for channel in range(CHANNELS)) / CHANNELS
            settled = waves.settling_time(time, total, float(time[0]), float(time[-1]),
                                          mean, BAND * mean)
            figures |= {
                "iout_at_bgood_pct": float(np.interp(bgood_rises[-1], time, total)) / mean * 100,
                "vdd_settled_v":     float(np.interp(settled, time, supply)),
            }
    figures["recovered"] = recovered
    return figures


def main():
    folder, vdd = waves.environment()
    data = waves.read_wrdata(os.path.join(folder, "powerup.txt"), COLUMNS)
    return measure(data, vdd)


if __name__ == "__main__":
    sys.exit(waves.run(main))
