# ------------------------------------------------------------------------------
# test_post_func.py  known answers for the function checks
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import post_func
from conftest import (VDD, assert_fails, figures, garble, pulse, run_post,
                      timebase, write_wrdata)

STEP = 10e-9
END = 240e-6
WAKES = [10.51e-6, 200.51e-6]
SECOND_SLEEP = 170e-6

LEVELS = [1.00e-6, 1.02e-6, 0.98e-6, 1.01e-6]
LEAKS = [2e-9, 3e-9, 4e-9, 5e-9]
ENABLES = {0: [], 1: [50e-6, 80e-6], 2: [110e-6, 140e-6], 3: [110e-6, 140e-6]}

# Wake timing and levels
RUN_DELAY = 6e-6
BGOOD_DELAY = 8e-6
BG_DELAY = 4e-6
DUM_DELAY = 4.5e-6
OUTPUT_TAU = 0.2e-6
NG_DELAY = 0.5e-6
NG_TAU = 1e-6
NG_LEVEL = 0.33
NB_TAU = 0.5e-6
NB_LEVEL = 0.35
# The replica follows a source until the comparator trips, then carries the
# pull-up's 80% of the outputs' mean.
SOURCE_LEVEL = sum(LEVELS) / len(LEVELS)
PULL_UP = 0.8 * SOURCE_LEVEL
LINE_REACHED = NG_DELAY + NG_TAU * math.log(4)    # a source at 75% of final
IDD_AWAKE = 4.3e-6
IDD_ASLEEP = 40e-9


def response(time, changes, tau, start=0.0):
    # first-order response to (time, new level) changes
    value = np.full_like(time, start)
    level = start
    for at, target in changes:
        after = time > at
        value[after] -= (target - level) * np.expm1(-(time[after] - at) / tau)
        level = target
    return value


def supply(data, shares=(1, 1, 1, 1)):
    # Sources not steered to an output run into the dummy diode from VDD, and
    # shares below 1 lose part of that current. The supply drops only once
    # SLEEP is past its midpoint, so a RUN interval ends at its awake level.
    awake = data["sleep"] < 0.75 * VDD
    dummy = sum(share * (level - data[f"iout{channel}"])
                for channel, (level, share) in enumerate(zip(LEVELS, shares)))
    return np.where(awake, IDD_AWAKE + dummy, IDD_ASLEEP)


def flag(time, delays, fall):
    edges = [WAKES[0] + delays[0], SECOND_SLEEP + fall, WAKES[1] + delays[1]]
    return pulse(time, VDD, edges)


def func_waves(bgood=(BGOOD_DELAY, BGOOD_DELAY), bg=(BG_DELAY, BG_DELAY),
               leaks=(LEAKS, LEAKS), enables=ENABLES, shares=(1, 1, 1, 1)):
    # bgood and bg give each wake's flag delay, leaks each sleep's outputs
    time = timebase(END, STEP)
    sleep = [WAKES[0], SECOND_SLEEP, WAKES[1]]
    data = {"time":  time,
            "sleep": pulse(time, VDD, sleep, start_high=True),
            "bgood": flag(time, bgood, 50e-9),
            "bg":    flag(time, bg, 100e-9)}

    for channel, level in enumerate(LEVELS):
        edges = enables[channel]
        data[f"en{channel}"] = pulse(time, VDD, edges, start_high=True)
        changes = [(WAKES[0] + RUN_DELAY, level), (SECOND_SLEEP, leaks[1][channel]),
                   (WAKES[1] + RUN_DELAY, level)]
        changes += [(at, level if index % 2 else 0.0) for index, at in enumerate(edges)]
        data[f"iout{channel}"] = response(time, sorted(changes), OUTPUT_TAU,
                                          leaks[0][channel])

    steering = [WAKES[0] + DUM_DELAY, SECOND_SLEEP + 50e-9, WAKES[1] + DUM_DELAY]
    data["dum_on"] = pulse(time, VDD, steering)
    data["run"] = pulse(time, VDD, [WAKES[0] + RUN_DELAY, SECOND_SLEEP + 50e-9,
                                    WAKES[1] + RUN_DELAY])
    data["idd"] = supply(data, shares)
    data["ng"] = response(time, [(WAKES[0] + NG_DELAY, NG_LEVEL), (SECOND_SLEEP, 0.0),
                                 (WAKES[1] + NG_DELAY, NG_LEVEL)], NG_TAU)
    data["nb"] = response(time, [(WAKES[0], NB_LEVEL), (SECOND_SLEEP, 0.0),
                                 (WAKES[1], NB_LEVEL)], NB_TAU)
    source = response(time, [(WAKES[0] + NG_DELAY, SOURCE_LEVEL), (SECOND_SLEEP, 0.0),
                             (WAKES[1] + NG_DELAY, SOURCE_LEVEL)], NG_TAU)
    data["isource"] = np.minimum(source, PULL_UP)
    return data


def window(data, start, end):
    return (data["time"] >= start) & (data["time"] <= end)


HEALTHY = {
    "sleep_iout_na":      max(LEAKS) * 1e9,
    "flags_asleep":       0,
    "bg_lead_us":         (LINE_REACHED - BG_DELAY) * 1e6,
    "ng_step_pct":        100 * math.exp(-(DUM_DELAY - NG_DELAY) / NG_TAU) * -math.expm1(-0.5e-6 / NG_TAU),
    "wake_us":            BGOOD_DELAY * 1e6,
    "wrong_level":        0,
    "total_spread_na":    0.0,
    "division_error_pct": 0.0,
    "nb_min_awake_v":     NB_LEVEL,
    "fails":              0,
}


# crossings to within a sample step, and sample counts to within one
TOLERANCES = {"wake_us": STEP * 1e6, "bg_lead_us": STEP * 1e6, "ng_step_pct": 0.01}


def expect(result, **moved):
    # every figure at its healthy value except the ones named
    wanted = dict(HEALTHY, **moved)
    assert list(result) == list(wanted)
    for name, value in wanted.items():
        tolerance = TOLERANCES.get(name, 1e-6)
        assert result[name] == pytest.approx(value, rel=1e-6, abs=tolerance), name


# ------------------------------------------------------------------------------
# Healthy macro
# ------------------------------------------------------------------------------

def test_healthy():
    expect(post_func.measure(func_waves(), VDD))


def test_late_enable_stays_in_its_wake():
    # EN1 falls only after the second wake, which must not stretch the first
    enables = {**ENABLES, 1: [215e-6, 235e-6]}
    expect(post_func.measure(func_waves(enables=enables), VDD))


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "func.txt", func_waves())
    result = run_post("post_func.py", tmp_path)
    assert result.returncode == 0, result.stderr
    expect(figures(result.stdout))


# ------------------------------------------------------------------------------
# One fault each
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sleep, channel", [(0, 0), (1, 3)])
def test_sleep_leak(sleep, channel):
    leaks = [list(LEAKS), list(LEAKS)]
    leaks[sleep][channel] = 20e-9
    result = post_func.measure(func_waves(leaks=leaks), VDD)
    expect(result, sleep_iout_na=20.0, fails=1)


@pytest.mark.parametrize("name, start", [("bgood", 1.005e-6), ("bg", 172.005e-6)])
def test_flag_high_asleep(name, start):
    data = func_waves()
    data[name] = np.maximum(data[name], pulse(data["time"], VDD, [start, start + 3e-6]))
    expect(post_func.measure(data, VDD), flags_asleep=300, fails=1)


@pytest.mark.parametrize("bg", [(1.0e-6, 1.5e-6), (1.5e-6, 1.0e-6)])
def test_bg_before_line(bg):
    # BG rises with a source at 40% and 63% of its final current
    expect(post_func.measure(func_waves(bg=bg), VDD),
           bg_lead_us=(LINE_REACHED - 1.0e-6) * 1e6, fails=1)


def test_bg_without_line():
    # the line stays at half its current until 20 us after the second wake
    data = func_waves()
    late = window(data, WAKES[1], WAKES[1] + 20e-6)
    data["isource"][late] = np.minimum(data["isource"][late], 0.5 * SOURCE_LEVEL)
    expect(post_func.measure(data, VDD), bg_lead_us=(20e-6 - BG_DELAY) * 1e6, fails=1)


def test_low_threshold():
    # the pull-up holds the replica at 70% of the outputs, so it never reaches 75%
    data = func_waves()
    data["isource"] = np.minimum(data["isource"], 0.7 * SOURCE_LEVEL)
    expect(post_func.measure(data, VDD),
           bg_lead_us=(SECOND_SLEEP - WAKES[0] - BG_DELAY) * 1e6, fails=1)


@pytest.mark.parametrize("big, small", [(WAKES[0] + DUM_DELAY, WAKES[1] + RUN_DELAY),
                                        (WAKES[1] + RUN_DELAY, WAKES[0] + DUM_DELAY)])
def test_gate_line_step(big, small):
    # 1 us pulses on NG after two steering edges; the larger one is read with
    # the line's own rise over the 0.5 us window after its edge
    data = func_waves()
    for at, share in ((big, 0.10), (small, 0.05)):
        data["ng"][window(data, at + STEP / 2, at + 1e-6)] += share * NG_LEVEL
    rise = math.exp(-(big - WAKES[big > WAKES[1]] - NG_DELAY) / NG_TAU) * -math.expm1(-0.5e-6 / NG_TAU)
    result = post_func.measure(data, VDD)
    assert result["ng_step_pct"] == pytest.approx(100 * (0.10 + rise), abs=0.01)
    assert result["fails"] == 0


def short_sleep_waves(bgood_low=True):
    # a 300 ns SLEEP pulse in RUN; BG and BGOOD fall 50 ns into it and rise
    # again 7.7 us after it, while the outputs stay up
    data = func_waves()
    start, end = 225e-6, 225.3e-6
    data["sleep"] = np.maximum(data["sleep"], pulse(data["time"], VDD, [start, end]))
    for name in ("bgood", "bg") if bgood_low else ("bg",):
        data[name] = np.minimum(data[name], pulse(data["time"], VDD, [start + 50e-9, 233e-6],
                                                  start_high=True))
    data["idd"] = supply(data)
    return data


def test_short_sleep_outputs_not_judged():
    expect(post_func.measure(short_sleep_waves(), VDD))


def test_bgood_held_in_short_sleep():
    expect(post_func.measure(short_sleep_waves(bgood_low=False), VDD), flags_asleep=11,
           wake_us=(END - 225.3e-6) * 1e6, fails=1)


@pytest.mark.parametrize("bgood", [(25e-6, BGOOD_DELAY), (BGOOD_DELAY, 25e-6)])
def test_late_bgood(bgood):
    expect(post_func.measure(func_waves(bgood=bgood), VDD), wake_us=25.0, fails=1)


@pytest.mark.parametrize("channel, start, end, current", [
    (1, 50e-6, 80e-6, LEVELS[1]),
    (3, 110e-6, 140e-6, LEVELS[3]),
    (1, 80e-6, 110e-6, 1e-9),
    (2, 140e-6, 170e-6, 1e-9),
    (3, 140e-6, 170e-6, 0.9 * LEVELS[3]),
])
def test_channel_against_enable(channel, start, end, current):
    data = func_waves()
    data[f"iout{channel}"][window(data, start, end)] = current
    data["idd"] = supply(data)
    expect(post_func.measure(data, VDD), wrong_level=1, fails=1)


@pytest.mark.parametrize("start, end", [(WAKES[0], SECOND_SLEEP), (WAKES[1], END)])
def test_total_jump(start, end):
    data = func_waves()
    data["idd"][window(data, start, end)] += 50e-9
    expect(post_func.measure(data, VDD), total_spread_na=50.0, fails=1)


@pytest.mark.parametrize("shares, lost", [
    ((1, 0.8, 1, 1), 0.2 * LEVELS[1]),
    ((1, 1, 0.8, 0.8), 0.2 * (LEVELS[2] + LEVELS[3])),
])
def test_division_loss(shares, lost):
    # Current lost from the division path also lowers the total by the same
    # amount, so the total check fails beside the division check.
    result = post_func.measure(func_waves(shares=shares), VDD)
    expect(result, division_error_pct=20.0, total_spread_na=lost * 1e9, fails=2)


@pytest.mark.parametrize("start", [60e-6, 220e-6])
def test_reference_at_zero(start):
    data = func_waves()
    data["nb"][window(data, start, start + 2e-6)] = 0.05
    expect(post_func.measure(data, VDD), nb_min_awake_v=0.05, fails=1)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    assert_fails(run_post("post_func.py", tmp_path), "cannot read")


@pytest.mark.parametrize("name", ["ng", "isource"])
def test_missing_column_fails(tmp_path, name):
    data = func_waves()
    del data[name]
    write_wrdata(tmp_path / "func.txt", data)
    assert_fails(run_post("post_func.py", tmp_path), f"missing column {name}")


def test_no_source_current_fails(tmp_path):
    data = func_waves()
    for channel in range(4):
        data[f"iout{channel}"] = np.zeros_like(data["time"])
    write_wrdata(tmp_path / "func.txt", data)
    assert_fails(run_post("post_func.py", tmp_path), "no source current")


def test_no_output_enabled_fails(tmp_path):
    data = func_waves()
    for channel in range(4):
        data[f"en{channel}"] = np.zeros_like(data["time"])
    write_wrdata(tmp_path / "func.txt", data)
    assert_fails(run_post("post_func.py", tmp_path), "no output enabled")


def test_bg_never_high_fails(tmp_path):
    data = func_waves()
    data["bg"] = np.zeros_like(data["time"])
    write_wrdata(tmp_path / "func.txt", data)
    assert_fails(run_post("post_func.py", tmp_path), "BG never rose")


def test_garbled_number_fails(tmp_path):
    write_wrdata(tmp_path / "func.txt", func_waves())
    garble(tmp_path / "func.txt", 9000)
    assert_fails(run_post("post_func.py", tmp_path), "not a number")


def test_no_wake_fails(tmp_path):
    data = func_waves()
    data["sleep"] = np.full_like(data["time"], VDD)
    write_wrdata(tmp_path / "func.txt", data)
    assert_fails(run_post("post_func.py", tmp_path), "no wake found")
