# ------------------------------------------------------------------------------
# test_model_bench.py  known answers for the model bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import model_bench
import model_params
import waves
from conftest import VDD, assert_fails, pulse, run_post, timebase

LEVELS = [1.00e-6, 1.02e-6, 0.98e-6, 1.01e-6]

# Asleep until 20 us and again from 80 to 100 us, so each wake lasts 60 us
SLEEP_EDGES = [20e-6, 80e-6, 100e-6]
WAKES = {20e-6: 80e-6, 100e-6: 160e-6}


def cycle_waves(outputs):
    # outputs give (delay, time constant) for each (wake, channel), or None
    # for an output that stays off
    time = timebase(160e-6)
    data = {"time": time, "sleep": pulse(time, VDD, SLEEP_EDGES, start_high=True),
            "bg": np.zeros_like(time)}
    for channel, level in enumerate(LEVELS):
        current = np.zeros_like(time)
        for wake, end in WAKES.items():
            if outputs[wake, channel] is None:
                continue
            delay, tau = outputs[wake, channel]
            after = (time > wake + delay) & (time <= end)
            current[after] = level * (1 - np.exp(-(time[after] - wake - delay) / tau))
        data[f"iout{channel}"] = current
    return data


def outputs_with(slow_at, slow):
    values = {(wake, channel): (2e-6, 0.5e-6) for wake in WAKES for channel in range(4)}
    values[slow_at] = slow
    return values


def settle(delay, tau):
    return (delay + tau * math.log(50)) * 1e6


# ------------------------------------------------------------------------------
# Cycle record
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow_at, first, second", [
    ((20e-6, 1), settle(3e-6, 1.0e-6), settle(2e-6, 0.5e-6)),
    ((100e-6, 3), settle(2e-6, 0.5e-6), settle(3e-6, 1.0e-6)),
])
def test_cycle_wake_times(slow_at, first, second):
    data = cycle_waves(outputs_with(slow_at, (3e-6, 1.0e-6)))
    assert model_bench.cycle_wake_times(data, VDD) == [
        pytest.approx(first, rel=1e-3), pytest.approx(second, rel=1e-3)]


def test_cycle_that_never_wakes():
    data = cycle_waves(outputs_with((100e-6, 2), None))
    times = model_bench.cycle_wake_times(data, VDD)
    assert times[0] == pytest.approx(settle(2e-6, 0.5e-6), rel=1e-3)
    assert times[1] is None


def test_cycle_record_without_release():
    data = cycle_waves(outputs_with((20e-6, 0), (2e-6, 0.5e-6)))
    data["sleep"] = np.full_like(data["time"], VDD)
    with pytest.raises(waves.DataError, match="no release of sleep"):
        model_bench.cycle_wake_times(data, VDD)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("model, transistor, error", [
    (9.0, 8.0, 12.5), (7.0, 8.0, 12.5), (8.0, 8.0, 0.0), (10.0, 5.0, 100.0),
])
def test_compare(model, transistor, error):
    figures = model_bench.compare({"t_wake_us": model, "t_bg_us": 1.0},
                                  {"t_wake_us": transistor, "t_bg_us": 2.0})
    assert figures["wake_err_pct"] == pytest.approx(error)
    assert figures["t_wake_model_us"] == model
    assert figures["t_wake_transistor_us"] == transistor
    assert (figures["t_bg_model_us"], figures["t_bg_transistor_us"]) == (1.0, 2.0)


def test_compare_without_transistor_time():
    with pytest.raises(waves.DataError, match="not positive"):
        model_bench.compare({"t_wake_us": 8.0, "t_bg_us": 1.0}, {"t_wake_us": 0.0, "t_bg_us": 1.0})


def wake_data(outputs, bg_edges):
    data = cycle_waves(outputs)
    data["bg"] = pulse(data["time"], VDD, bg_edges)
    return data


def test_wake_figures():
    data = wake_data(outputs_with((20e-6, 1), (3e-6, 1.0e-6)), [23e-6, 80e-6, 102e-6])
    result = model_bench.wake_figures(data, VDD, "model")
    assert result["t_wake_us"] == pytest.approx(settle(3e-6, 1.0e-6), rel=1e-3)
    assert result["t_bg_us"] == pytest.approx(3.0, rel=1e-3)


def test_wake_figures_output_off():
    data = wake_data(outputs_with((100e-6, 0), None), [23e-6, 80e-6, 102e-6])
    with pytest.raises(waves.DataError, match="transistors: an output never settled"):
        model_bench.wake_figures(data, VDD, "transistors")


def test_wake_figures_flag_never_rises():
    data = wake_data(outputs_with((20e-6, 0), (2e-6, 0.5e-6)), [23e-6, 80e-6])
    with pytest.raises(waves.DataError, match="model: bias-good never rose"):
        model_bench.wake_figures(data, VDD, "model")


# ------------------------------------------------------------------------------
# Model in place of the transistors
# ------------------------------------------------------------------------------

def test_with_model_on_the_macro():
    text = model_params.expand(model_params.TOP)
    swapped = model_bench.with_model(text)
    assert "annexbias_fit" in swapped
    assert " ab_core" not in swapped.split(".subckt annexbias_analog", 1)[1].split(".ends")[0]
    assert ".subckt annexbias " in swapped
    assert model_bench.ports(swapped, "annexbias_analog") == model_bench.ports(text, "annexbias_analog")


MACRO = """\
.subckt annexbias_analog VDD VSS
+ BG
xcore VDD VSS BG core
.ends annexbias_analog
.subckt annexbias VDD VSS
xanalog VDD VSS BG annexbias_analog
.ends annexbias
"""


def test_with_model_ports_differ(tmp_path):
    wrapper = tmp_path / "wrapper.spice"
    wrapper.write_text(".subckt annexbias_analog VDD VSS BGOOD\nnmodel VDD VSS BGOOD fit\n.ends\n")
    with pytest.raises(waves.DataError, match="ports VDD VSS BGOOD differ from VDD VSS BG"):
        model_bench.with_model(MACRO, wrapper)


def test_with_model_replaces_block(tmp_path):
    wrapper = tmp_path / "wrapper.spice"
    wrapper.write_text(".subckt annexbias_analog VDD VSS\n+ BG\nnmodel VDD VSS BG fit\n.ends\n")
    swapped = model_bench.with_model(MACRO, wrapper)
    assert "xcore" not in swapped
    assert swapped.splitlines()[2] == "nmodel VDD VSS BG fit"
    assert "xanalog VDD VSS BG annexbias_analog" in swapped


def test_with_model_without_macro(tmp_path):
    with pytest.raises(waves.DataError, match="no subcircuit annexbias_analog"):
        model_bench.with_model(".subckt other A\n.ends\n")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_without_netlist(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* empty\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert_fails(run_post("model_bench.py", tmp_path), "SIGNOFF_NETLIST names no file")


def test_command_line_without_folder():
    assert_fails(run_post("model_bench.py", ""), "SIGNOFF_DIR is not set")


def test_duty_unknown_corner(tmp_path):
    result = run_post("model_bench.py", tmp_path,
                      args=["--duty", "--corner", "nocorner", "--folder", str(tmp_path)])
    assert_fails(result, "no corner nocorner")
