# ------------------------------------------------------------------------------
# test_model_bench.py  known answers for the model bench
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import model_bench
import model_params
import waves
from conftest import VDD, assert_fails, pulse, run_post, timebase, write_wrdata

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
# Supply current against duty cycle
# ------------------------------------------------------------------------------

# Awake from 20 to 60 us, 100 to 140 us and 180 us to the end, so two full
# cycles of 40 us awake and 40 us asleep
DUTY_EDGES = [20e-6, 60e-6, 100e-6, 140e-6, 180e-6]
I_AWAKE = 5e-6
I_SLEEP = 2e-9
# 10 uA for 1 us after a release, 1 uA for 0.5 us after an entry
ENTRY_CHARGE = 0.5e-12


def supply_waves(wake_charges, sleep_edges=DUTY_EDGES):
    # The current follows each SLEEP edge 50 ns late, as through the gates.
    time = timebase(200e-6)
    awake = np.zeros_like(time, dtype=bool)
    current = np.full_like(time, I_SLEEP)
    bounds = [edge + 50e-9 for edge in sleep_edges] + [time[-1] + 1]
    for number, (release, entry) in enumerate(zip(bounds[0::2], bounds[1::2])):
        awake |= (time >= release) & (time < entry)
        pulse_charge = wake_charges[min(number, len(wake_charges) - 1)]
        current[(time >= release) & (time < release + 1e-6)] += pulse_charge / 1e-6
        current[(time >= entry) & (time < entry + 0.5e-6)] += ENTRY_CHARGE / 0.5e-6
    current[awake] += I_AWAKE - I_SLEEP
    return {"time": time, "sleep": pulse(time, VDD, sleep_edges, start_high=True),
            "ivdd": current}


@pytest.mark.parametrize("wake_charges", [(10e-12, 4e-12), (4e-12, 10e-12)])
def test_cycle_charges(wake_charges):
    cycles = model_bench.cycle_charges(supply_waves(wake_charges), VDD)
    assert len(cycles) == 2
    for cycle, wake in zip(cycles, wake_charges):
        assert cycle["t_awake"] == pytest.approx(40e-6, rel=1e-6)
        assert cycle["t_sleep"] == pytest.approx(40e-6, rel=1e-6)
        assert cycle["i_awake"] == pytest.approx(I_AWAKE, rel=1e-6)
        assert cycle["i_sleep"] == pytest.approx(I_SLEEP, rel=1e-6)
        total = I_AWAKE * 40e-6 + I_SLEEP * 40e-6 + wake + ENTRY_CHARGE
        assert cycle["charge"] == pytest.approx(total, abs=0.05e-12)
        assert model_bench.wake_charge(cycle) == pytest.approx(wake + ENTRY_CHARGE, abs=0.05e-12)


def test_average_current():
    cycle = {"t_awake": 40e-6, "t_sleep": 40e-6, "i_awake": I_AWAKE, "i_sleep": I_SLEEP,
             "charge": I_AWAKE * 40e-6 + I_SLEEP * 40e-6 + 10.5e-12}
    # 100 us awake and 9.9 ms asleep in each 10 ms
    assert model_bench.average_current(cycle, 1) == pytest.approx(
        (10.5e-12 + I_AWAKE * 100e-6 + I_SLEEP * 9.9e-3) / 10e-3, rel=1e-9)
    assert model_bench.average_current(cycle, 50) == pytest.approx(
        (10.5e-12 + I_AWAKE * 5e-3 + I_SLEEP * 5e-3) / 10e-3, rel=1e-9)
    assert model_bench.average_current(cycle, 100) == I_AWAKE
    assert model_bench.average_current(cycle, 10, rate=1000) == pytest.approx(
        (10.5e-12 + I_AWAKE * 100e-6 + I_SLEEP * 900e-6) / 1e-3, rel=1e-9)


@pytest.mark.parametrize("duty_pct, reason", [
    (0, "not in"), (120, "not in"), (-5, "not in"),
    (0.2, "shorter than the simulated cycle"), (99.8, "shorter than the simulated cycle"),
])
def test_average_current_out_of_range(duty_pct, reason):
    cycle = {"t_awake": 40e-6, "t_sleep": 40e-6, "i_awake": I_AWAKE, "i_sleep": I_SLEEP,
             "charge": 200e-12}
    with pytest.raises(waves.DataError, match=reason):
        model_bench.average_current(cycle, duty_pct)


def test_duty_table_is_the_mean_of_the_cycles():
    cycles = model_bench.cycle_charges(supply_waves((10e-12, 4e-12)), VDD)
    table = model_bench.duty_table(cycles, points=[1, 100])
    assert [row[:2] for row in table] == [(1, 100), (100, 100)]
    expected = (7e-12 + ENTRY_CHARGE + I_AWAKE * 100e-6 + I_SLEEP * 9.9e-3) / 10e-3
    assert table[0][2] == pytest.approx(expected, rel=1e-4)
    assert table[1][2] == pytest.approx(I_AWAKE, rel=1e-6)


def test_write_duty(tmp_path):
    path = tmp_path / "duty.csv"
    model_bench.write_duty(path, [(1, 100, 52.73e-9), (50, 100, 2.5011e-6), (100, 100, 5e-6)])
    assert path.read_text() == ("duty_pct,wake_hz,avg_supply_ua\n"
                                "1,100,0.05273\n50,100,2.5011\n100,100,5\n")


def test_cycle_charges_sleep_upside_down():
    data = supply_waves((10e-12,))
    data["sleep"] = VDD - data["sleep"]
    with pytest.raises(waves.DataError, match="not ordered"):
        model_bench.cycle_charges(data, VDD)


def test_cycle_charges_negative_current():
    data = supply_waves((10e-12,))
    data["ivdd"] = -data["ivdd"]
    with pytest.raises(waves.DataError, match="not ordered"):
        model_bench.cycle_charges(data, VDD)


def test_cycle_charges_single_wake():
    data = supply_waves((10e-12,), sleep_edges=DUTY_EDGES[:2])
    with pytest.raises(waves.DataError, match="no full sleep and wake cycle"):
        model_bench.cycle_charges(data, VDD)


def test_cycle_charges_without_supply_current():
    data = supply_waves((10e-12,))
    del data["ivdd"]
    with pytest.raises(waves.DataError, match="no supply current"):
        model_bench.cycle_charges(data, VDD)


def test_cycle_charges_garbled_current():
    data = supply_waves((10e-12,))
    data["ivdd"][5000] = np.nan
    with pytest.raises(waves.DataError, match="not a number"):
        model_bench.cycle_charges(data, VDD)


def test_duty_record_without_supply_column(tmp_path):
    data = supply_waves((10e-12,))
    del data["ivdd"]
    write_wrdata(tmp_path / "wake.txt", data | {"bg": data["sleep"]} |
                 {f"iout{channel}": data["sleep"] for channel in range(4)})
    with pytest.raises(waves.DataError, match="missing column ivdd"):
        waves.read_wrdata(tmp_path / "wake.txt", model_bench.DUTY_COLUMNS)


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


def test_duty_header_at_slow(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    model_bench.write_header(tmp_path / "header.spice", model_bench.corner("slow"))
    lines = (tmp_path / "header.spice").read_text().splitlines()
    models = "/kit/ihp-sg13g2/libs.tech/ngspice/models"
    for line in [f".lib {models}/cornerMOSlv.lib mos_ss", f".lib {models}/cornerRES.lib res_wcs",
                 f".lib {models}/cornerCAP.lib cap_wcs", f".lib {models}/cornerHBT.lib hbt_wcs",
                 f".lib {models}/cornerDIO.lib dio_ss", ".temp -20", ".param vdd=1.08"]:
        assert line in lines


def test_duty_unknown_corner(tmp_path):
    result = run_post("model_bench.py", tmp_path,
                      args=["--duty", "--corner", "nocorner", "--folder", str(tmp_path)])
    assert_fails(result, "no corner nocorner")
