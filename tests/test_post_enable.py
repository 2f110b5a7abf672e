# ------------------------------------------------------------------------------
# test_post_enable.py  known answers for the enable figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import post_enable
from conftest import (VDD, assert_fails, figures, garble, pulse, run_post,
                      timebase, write_wrdata)

LEVELS = [1.00e-6, 1.02e-6, 0.98e-6, 1.01e-6]
KICK_TAU = 0.1e-6

# EN3 alone on at 40 us and off at 80 us, EN0 to EN2 off at 120 us, then all
# four on at 160 us
ENABLES = {0: [120e-6, 160e-6], 1: [120e-6, 160e-6], 2: [120e-6, 160e-6],
           3: [40e-6, 80e-6, 160e-6]}
RISES = {40e-6: [3], 160e-6: [0, 1, 2, 3]}
FALLS = {80e-6: [3], 120e-6: [0, 1, 2]}


def enable_waves(rise, fall, kicks):
    # rise and fall give a time constant for each (event, channel), kicks a
    # relative step that decays on a channel left enabled
    time = timebase(200e-6)
    data = {"time": time}
    for channel, level in enumerate(LEVELS):
        on = channel != 3
        data[f"en{channel}"] = pulse(time, VDD, ENABLES[channel], start_high=on)

        current = np.full_like(time, level if on else 0.0)
        for event in ENABLES[channel]:
            after = time >= event
            since = time[after] - event
            if on:
                current[after] = level * np.exp(-since / fall[event, channel])
            else:
                current[after] = level * (1 - np.exp(-since / rise[event, channel]))
            on = not on

        for (event, kicked), size in kicks.items():
            if kicked == channel:
                after = time >= event
                current[after] += size * level * np.exp(-(time[after] - event) / KICK_TAU)
        data[f"iout{channel}"] = current
    return data


def time_constants(events, slow_at, slow):
    values = {(event, channel): 0.1e-6 + 0.01e-6 * channel
              for event, channels in events.items() for channel in channels}
    values[slow_at] = slow
    return values


KICKS_FIRST = {(40e-6, 0): 0.015, (40e-6, 1): -0.004, (80e-6, 2): 0.006}
KICKS_LATER = {(40e-6, 0): 0.004, (40e-6, 1): -0.006, (80e-6, 2): -0.018}

CASE_FIRST = (time_constants(RISES, (40e-6, 3), 0.3e-6),
              time_constants(FALLS, (120e-6, 1), 0.25e-6), KICKS_FIRST)
CASE_LATER = (time_constants(RISES, (160e-6, 1), 0.35e-6),
              time_constants(FALLS, (80e-6, 3), 0.2e-6), KICKS_LATER)
CASE_QUIET = (time_constants(RISES, (40e-6, 3), 0.1e-6),
              time_constants(FALLS, (80e-6, 3), 0.1e-6), {})


@pytest.mark.parametrize("case, settle, off, disturb", [
    (CASE_FIRST, 0.3e-6, 0.25e-6, 1.5),
    (CASE_LATER, 0.35e-6, 0.2e-6, 1.8),
])
def test_worst_in_either_order(case, settle, off, disturb):
    result = post_enable.measure(enable_waves(*case), VDD)
    assert result["t_settle_us"] == pytest.approx(settle * 1e6 * math.log(100), rel=2e-3)
    assert result["t_off_us"] == pytest.approx(off * 1e6 * math.log(100), rel=2e-3)
    assert result["disturb_pct"] == pytest.approx(disturb, rel=1e-3)
    assert result["events"] == 4


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "enable.txt", enable_waves(*CASE_FIRST))
    result = run_post("post_enable.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["t_settle_us", "t_off_us", "disturb_pct", "events"]
    assert values["t_settle_us"] == pytest.approx(0.3 * math.log(100), rel=2e-3)
    assert values["t_off_us"] == pytest.approx(0.25 * math.log(100), rel=2e-3)
    assert values["disturb_pct"] == pytest.approx(1.5, rel=1e-3)
    assert values["events"] == 4


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def quiet_waves():
    return enable_waves(*CASE_QUIET)


def test_missing_file_fails(tmp_path):
    assert_fails(run_post("post_enable.py", tmp_path), "cannot read")


def test_missing_column_fails(tmp_path):
    data = quiet_waves()
    del data["en2"]
    write_wrdata(tmp_path / "enable.txt", data)
    assert_fails(run_post("post_enable.py", tmp_path), "missing column en2")


def test_garbled_number_fails(tmp_path):
    write_wrdata(tmp_path / "enable.txt", quiet_waves())
    garble(tmp_path / "enable.txt", 500)
    assert_fails(run_post("post_enable.py", tmp_path), "not a number")


def test_no_event_fails(tmp_path):
    data = quiet_waves()
    for channel in range(4):
        data[f"en{channel}"] = np.full_like(data["time"], VDD)
    write_wrdata(tmp_path / "enable.txt", data)
    assert_fails(run_post("post_enable.py", tmp_path), "no enable edge")


def test_missing_supply_fails(tmp_path):
    write_wrdata(tmp_path / "enable.txt", quiet_waves())
    assert_fails(run_post("post_enable.py", tmp_path, vdd=None), "SIGNOFF_VDD")
