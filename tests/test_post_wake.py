# ------------------------------------------------------------------------------
# test_post_wake.py  known answers for the wake-up and supply figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import post_wake
from conftest import (VDD, assert_fails, figures, pulse, run_post, timebase,
                      write_wrdata)

LEVELS = [1.00e-6, 1.02e-6, 0.98e-6, 1.01e-6]
I_AWAKE = 5e-6
I_SLEEP = 1e-9

# Asleep until 20 us and again from 80 to 100 us, so each wake lasts 60 us
SLEEP_EDGES = [20e-6, 80e-6, 100e-6]
WAKES = {20e-6: 80e-6, 100e-6: 160e-6}
AWAKE = 60e-6


def wake_waves(outputs, flags):
    # outputs give (delay, time constant) for each (wake, channel), or None for
    # an output that stays off; flags give the bias-good delay of each wake
    time = timebase(160e-6)
    data = {"time": time, "sleep": pulse(time, VDD, SLEEP_EDGES, start_high=True)}

    bg_edges = []
    for wake, end in WAKES.items():
        if flags[wake] is not None:
            bg_edges += [wake + flags[wake], end]
    data["bg"] = pulse(time, VDD, [edge for edge in bg_edges if edge < time[-1]])

    for channel, level in enumerate(LEVELS):
        current = np.zeros_like(time)
        for wake, end in WAKES.items():
            if outputs[wake, channel] is None:
                continue
            delay, tau = outputs[wake, channel]
            after = (time > wake + delay) & (time <= end)
            current[after] = level * (1 - np.exp(-(time[after] - wake - delay) / tau))
        asleep = (time > 80e-6) & (time <= 100e-6)
        current[asleep] = current[time <= 80e-6][-1] * np.exp(-(time[asleep] - 80e-6) / 0.1e-6)
        data[f"iout{channel}"] = current

    awake = np.zeros_like(time, dtype=bool)
    for wake, end in WAKES.items():
        awake |= (time >= wake) & (time <= end)
    data["idd"] = np.where(awake, I_AWAKE, I_SLEEP)
    return data


def add_spike(data, start, height, width=200e-9):
    # A triangle on the supply current, whose area is height * width / 2
    time = data["time"]
    data["idd"] = data["idd"] + np.interp(time, [start, start + width / 2, start + width],
                                          [0.0, height, 0.0], left=0.0, right=0.0)


def outputs_with(slow_at, slow):
    values = {(wake, channel): (2e-6, 0.5e-6) for wake in WAKES for channel in range(4)}
    values[slow_at] = slow
    return values


def settle(delay, tau):
    return (delay + tau * math.log(50)) * 1e6


@pytest.mark.parametrize("outputs, flags, wake_us, bg_us", [
    (outputs_with((20e-6, 1), (3e-6, 1.0e-6)), {20e-6: 4e-6, 100e-6: 2.5e-6},
     settle(3e-6, 1.0e-6), 4.0),
    (outputs_with((100e-6, 3), (4e-6, 0.8e-6)), {20e-6: 2e-6, 100e-6: 3.5e-6},
     settle(4e-6, 0.8e-6), 3.5),
])
def test_worst_in_either_order(outputs, flags, wake_us, bg_us):
    result = post_wake.measure(wake_waves(outputs, flags), VDD)
    assert result["t_wake_us"] == pytest.approx(wake_us, rel=1e-3)
    assert result["t_bg_us"] == pytest.approx(bg_us, rel=1e-3)
    assert result["woke"] == 1
    assert result["bg_rose"] == 1


def test_output_that_stays_off():
    outputs = outputs_with((100e-6, 2), None)
    result = post_wake.measure(wake_waves(outputs, {20e-6: 3e-6, 100e-6: 3e-6}), VDD)
    assert result["t_wake_us"] == pytest.approx(AWAKE * 1e6)
    assert result["woke"] == 0
    assert result["bg_rose"] == 1


@pytest.mark.parametrize("flags", [{20e-6: None, 100e-6: 3e-6},
                                   {20e-6: 3e-6, 100e-6: None}])
def test_flag_that_never_rises(flags):
    # A rise in a later wake must not count for an earlier one
    outputs = outputs_with((20e-6, 0), (2e-6, 0.5e-6))
    result = post_wake.measure(wake_waves(outputs, flags), VDD)
    assert result["t_bg_us"] == pytest.approx(AWAKE * 1e6)
    assert result["bg_rose"] == 0
    assert result["woke"] == 1


def test_command_line(tmp_path):
    outputs = outputs_with((20e-6, 1), (3e-6, 1.0e-6))
    write_wrdata(tmp_path / "wake.txt", wake_waves(outputs, {20e-6: 4e-6, 100e-6: 2.5e-6}))
    result = run_post("post_wake.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "t_wake_us": pytest.approx(settle(3e-6, 1.0e-6), rel=1e-3),
        "woke": 1,
        "t_bg_us": pytest.approx(4.0, rel=1e-3),
        "bg_rose": 1,
        "idd_peak_ua": pytest.approx(I_AWAKE * 1e6, rel=1e-3),
        "q_wake_pc": pytest.approx(0, abs=1e-6),
    }


# ------------------------------------------------------------------------------
# Supply current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(40e-6, 30e-6), (30e-6, 40e-6)])
def test_supply_worst_wake_in_either_order(first, second):
    data = plain_waves()
    add_spike(data, 20e-6 + 1e-6, first)
    add_spike(data, 100e-6 + 1e-6, second)
    result = post_wake.measure_supply(data, VDD)
    assert result["idd_peak_ua"] == pytest.approx((I_AWAKE + 40e-6) * 1e6, rel=1e-3)
    assert result["q_wake_pc"] == pytest.approx(40e-6 * 100e-9 * 1e12, rel=1e-3)


def test_supply_charge_adds_up_within_a_wake():
    # The release spike and a later one, smaller, at the run edge
    data = plain_waves()
    add_spike(data, 20e-6, 60e-6)
    add_spike(data, 28e-6, 20e-6, width=100e-9)
    result = post_wake.measure_supply(data, VDD)
    assert result["idd_peak_ua"] == pytest.approx((I_AWAKE + 60e-6) * 1e6, rel=1e-3)
    assert result["q_wake_pc"] == pytest.approx((6e-12 + 1e-12) * 1e12, rel=1e-3)


def test_supply_while_asleep_is_not_counted():
    data = plain_waves()
    add_spike(data, 90e-6, 500e-6)
    result = post_wake.measure_supply(data, VDD)
    assert result["idd_peak_ua"] == pytest.approx(I_AWAKE * 1e6, rel=1e-3)
    assert result["q_wake_pc"] == pytest.approx(0, abs=1e-6)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def plain_waves():
    return wake_waves(outputs_with((20e-6, 0), (2e-6, 0.5e-6)),
                      {20e-6: 3e-6, 100e-6: 3e-6})


def test_missing_file_fails(tmp_path):
    assert_fails(run_post("post_wake.py", tmp_path), "cannot read")


def test_missing_column_fails(tmp_path):
    data = plain_waves()
    del data["iout3"]
    write_wrdata(tmp_path / "wake.txt", data)
    assert_fails(run_post("post_wake.py", tmp_path), "missing column iout3")


def test_time_not_increasing_fails(tmp_path):
    data = plain_waves()
    data["time"][700] = data["time"][699]
    write_wrdata(tmp_path / "wake.txt", data)
    assert_fails(run_post("post_wake.py", tmp_path), "time does not increase")


def test_empty_file_fails(tmp_path):
    (tmp_path / "wake.txt").write_text("")
    assert_fails(run_post("post_wake.py", tmp_path), "is empty")


def test_missing_supply_fails(tmp_path):
    data = plain_waves()
    del data["idd"]
    write_wrdata(tmp_path / "wake.txt", data)
    assert_fails(run_post("post_wake.py", tmp_path), "missing column idd")


def test_supply_of_wrong_sign_fails(tmp_path):
    data = plain_waves()
    data["idd"] = -data["idd"]
    write_wrdata(tmp_path / "wake.txt", data)
    assert_fails(run_post("post_wake.py", tmp_path), "is not positive")


def test_no_release_fails(tmp_path):
    data = plain_waves()
    data["sleep"] = np.zeros_like(data["time"])
    write_wrdata(tmp_path / "wake.txt", data)
    assert_fails(run_post("post_wake.py", tmp_path), "no release of sleep")
