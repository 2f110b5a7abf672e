# ------------------------------------------------------------------------------
# test_post_core.py  known answers for the core enable figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import post_core
from conftest import (VDD, assert_fails, figures, garble, pulse, run_post,
                      timebase, write_wrdata)

LEVELS = [1.00e-6, 1.02e-6, 0.98e-6, 1.01e-6]
KICK_TAU = 0.1e-6
RUN_AT = 12e-6
RISE_AT = 60e-6
FALL_AT = 100e-6
END = 140e-6


def core_waves(channel=3, tau_on=0.15e-6, tau_off=0.2e-6, kicks=None,
               edges=(RISE_AT, FALL_AT), run_at=RUN_AT):
    # kicks maps (event, channel) to a relative step that decays on a
    # channel left enabled
    time = timebase(END)
    data = {"time": time}
    running = time >= run_at
    for index, level in enumerate(LEVELS):
        if index != channel:
            data[f"en{index}"] = np.full_like(time, VDD)
            data[f"iout{index}"] = np.where(running, level, 0.0)
            continue
        data[f"en{index}"] = pulse(time, VDD, edges)
        current = np.zeros_like(time)
        on = (time >= edges[0]) & (time < edges[1])
        current[on] = level * (1 - np.exp(-(time[on] - edges[0]) / tau_on))
        off = time >= edges[1]
        current[off] = level * np.exp(-(time[off] - edges[1]) / tau_off)
        data[f"iout{index}"] = current

    # half a step early, so the kick's first sample lies on the event
    for (event, kicked), size in (kicks or {}).items():
        after = time >= event - 5e-9
        data[f"iout{kicked}"][after] += (size * LEVELS[kicked]
                                         * np.exp(-(time[after] - event) / KICK_TAU))
    data["run"] = pulse(time, VDD, [run_at])
    return data


KICKS_FIRST = {(RISE_AT, 0): 0.015, (FALL_AT, 2): -0.008}
KICKS_LATER = {(RISE_AT, 1): 0.006, (FALL_AT, 2): -0.018}


@pytest.mark.parametrize("kicks, disturb", [(KICKS_FIRST, 1.5), (KICKS_LATER, 1.8)])
def test_known_answer(kicks, disturb):
    result = post_core.measure(core_waves(kicks=kicks), VDD)
    assert result["t_settle_us"] == pytest.approx(0.15 * math.log(100), rel=2e-3)
    assert result["t_off_us"] == pytest.approx(0.2 * math.log(100), rel=2e-3)
    assert result["disturb_pct"] == pytest.approx(disturb, rel=1e-3)
    assert result["i_on_ua"] == pytest.approx(1.01, rel=1e-4)


def test_any_channel():
    kicks = {(RISE_AT, 3): 0.01}
    result = post_core.measure(core_waves(channel=0, tau_on=0.3e-6, kicks=kicks), VDD)
    assert result["t_settle_us"] == pytest.approx(0.3 * math.log(100), rel=2e-3)
    assert result["i_on_ua"] == pytest.approx(1.00, rel=1e-4)


def test_exact_hold_passes():
    data = core_waves(run_at=RISE_AT - 40e-6 + 2e-9, edges=(RISE_AT, FALL_AT - 2e-9))
    result = post_core.measure(data, VDD)
    assert result["t_settle_us"] == pytest.approx(0.15 * math.log(100), rel=2e-3)


def test_command_line(tmp_path):
    write_wrdata(tmp_path / "core.txt", core_waves(kicks=KICKS_FIRST))
    result = run_post("post_core.py", tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["t_settle_us", "t_off_us", "disturb_pct", "i_on_ua"]
    assert values["t_settle_us"] == pytest.approx(0.15 * math.log(100), rel=2e-3)
    assert values["i_on_ua"] == pytest.approx(1.01, rel=1e-4)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def check_fails(tmp_path, data, reason):
    write_wrdata(tmp_path / "core.txt", data)
    assert_fails(run_post("post_core.py", tmp_path), reason)


def test_missing_file_fails(tmp_path):
    assert_fails(run_post("post_core.py", tmp_path), "cannot read")


def test_missing_column_fails(tmp_path):
    data = core_waves()
    del data["run"]
    check_fails(tmp_path, data, "missing column run")


def test_garbled_number_fails(tmp_path):
    write_wrdata(tmp_path / "core.txt", core_waves())
    garble(tmp_path / "core.txt", 500)
    assert_fails(run_post("post_core.py", tmp_path), "not a number")


def test_missing_supply_fails(tmp_path):
    write_wrdata(tmp_path / "core.txt", core_waves())
    assert_fails(run_post("post_core.py", tmp_path, vdd=None), "SIGNOFF_VDD")


def test_two_channels_switched_fails(tmp_path):
    data = core_waves()
    data["en1"] = pulse(data["time"], VDD, [RISE_AT, FALL_AT], start_high=True)
    check_fails(tmp_path, data, "2 channels switched")


def test_swapped_edges_fail(tmp_path):
    data = core_waves()
    data["en3"] = pulse(data["time"], VDD, [RISE_AT, FALL_AT], start_high=True)
    check_fails(tmp_path, data, "channel 3 must rise once and then fall once")


def test_other_channel_disabled_fails(tmp_path):
    data = core_waves()
    data["en1"] = np.zeros_like(data["time"])
    check_fails(tmp_path, data, "channel 1 is not enabled")


def test_short_idle_fails(tmp_path):
    check_fails(tmp_path, core_waves(run_at=30e-6), "channel 3 disabled for 30 us")


def test_short_on_state_fails(tmp_path):
    data = core_waves(edges=(RISE_AT, 90e-6))
    check_fails(tmp_path, data, "channel 3 enabled for 30 us")


def test_run_not_high_fails(tmp_path):
    data = core_waves()
    data["run"] = np.zeros_like(data["time"])
    check_fails(tmp_path, data, "RUN must rise once")
