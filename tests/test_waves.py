# ------------------------------------------------------------------------------
# test_waves.py  known answers for the shared measurements
# ------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

import waves
from conftest import timebase, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
TAU = 0.2e-6
I0 = 1e-6


def first_order(time, start, tau=TAU, level=I0):
    rise = level * (1 - np.exp(-(time - start) / tau))
    return np.where(time > start, rise, 0.0)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def test_reads_named_columns(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_wrdata(tmp_path / "a.txt", {"time": time, "iref": -2e-6 * time / 1e-6})
    data = waves.read_wrdata(tmp_path / "a.txt", ["iref"])
    assert list(data) == ["time", "iref"]
    assert data["iref"][-1] == pytest.approx(-2e-6)
    assert data["time"][5] == pytest.approx(0.5e-6)


def test_ngspice_rc_step(tmp_path):
    # tau = 1 kOhm x 1 nF, so the 1% settling is 1 us x ln 100
    subprocess.run(["ngspice", "-b", str(CASES / "rc_step.sp")], cwd=tmp_path,
                   capture_output=True, check=True, timeout=120)
    data = waves.read_wrdata(tmp_path / "rc_step.txt", ["vin", "vout"])
    time = data["time"]
    rising, falling = waves.edges(time, data["vin"], 0.6)
    assert rising == [pytest.approx(1.001e-6, rel=1e-6)] and falling == []

    final = waves.final_value(time, data["vout"], rising[0], time[-1])
    assert final == pytest.approx(1.2, rel=1e-4)
    settle = waves.settling_time(time, data["vout"], rising[0], time[-1],
                                 final, 0.01 * final)
    assert settle == pytest.approx(1e-6 * math.log(100), rel=2e-3)


def good_rows(count=12):
    return [f" {n * 1e-7:.8e}  {n * 1e-8:.8e}" for n in range(count)]


HEADER = [" time  iref"]


@pytest.mark.parametrize("rows, columns, reason", [
    ([],                                         (),     "is empty"),
    (HEADER,                                     (),     "0 rows"),
    (HEADER + good_rows(3),                      (),     "3 rows"),
    (HEADER + good_rows(),                       ["bg"], "missing column bg"),
    (HEADER + good_rows() + [" 2e-6  1.0e-6x"],  (),     "not a number"),
    (HEADER + good_rows() + [" 2e-6  abc"],      (),     "not a number"),
    (HEADER + good_rows() + [" 2e-6  nan"],      (),     "not a number"),
    (HEADER + good_rows() + [" 2e-6"],           (),     "1 values, expected 2"),
    ([" iref  time"] + good_rows(),              (),     "not time"),
    (HEADER + good_rows() + [" 1.1e-6  0"],      (),     "time does not increase"),
    (HEADER + good_rows() + [" 0.5e-6  0"],      (),     "time does not increase"),
])
def test_bad_file_fails(tmp_path, rows, columns, reason):
    path = tmp_path / "bad.txt"
    path.write_text("".join(row + "\n" for row in rows))
    with pytest.raises(waves.DataError, match=reason):
        waves.read_wrdata(path, columns)


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.DataError, match="cannot read"):
        waves.read_wrdata(tmp_path / "none.txt")


# ------------------------------------------------------------------------------
# Edges and intervals
# ------------------------------------------------------------------------------

def test_edges_are_interpolated():
    time = np.array([0, 10, 12, 30, 31, 40]) * 1e-6
    values = np.array([0, 0, 1, 1, 0, 0.0])
    assert waves.edges(time, values, 0.5) == ([pytest.approx(11e-6)],
                                              [pytest.approx(30.5e-6)])
    assert waves.edges(time, values, 0.25) == ([pytest.approx(10.5e-6)],
                                               [pytest.approx(30.75e-6)])


def test_close_edges_are_one_event():
    events = waves.merge_events([40e-6 + 3e-12, 10e-6, 40e-6, 40e-6 + 1e-12])
    assert events == [10e-6, 40e-6]
    assert waves.event_of(40e-6 + 3e-12, events) == 40e-6
    assert waves.merge_events([10e-6, 10.5e-6]) == [10e-6, 10.5e-6]


def test_intervals_run_to_the_end():
    time = np.linspace(0, 100e-6, 101)
    assert waves.intervals(time, [40e-6]) == [(0, 40e-6), (40e-6, 100e-6)]


# ------------------------------------------------------------------------------
# Final value
# ------------------------------------------------------------------------------

def test_final_value_is_mean_of_last_window():
    time = np.linspace(0, 20e-6, 2001)
    values = np.where(time < 15e-6, 7.0, 1 + (time - 15e-6) / 5e-6)
    assert waves.final_value(time, values, 0, 20e-6) == pytest.approx(1.5)
    assert waves.final_value(time, values, 0, 12e-6) == pytest.approx(7.0)


def test_final_value_weights_by_time():
    dense = np.arange(0, 7.5e-6, 10e-9)
    sparse = np.arange(7.5e-6 + 1e-12, 10.01e-6, 1e-6)
    time = np.concatenate((dense, sparse))
    values = np.where(time < 7.5e-6, 0.0, 1.0)
    assert waves.final_value(time, values, 0, 10e-6) == pytest.approx(0.5, abs=1e-3)


def test_final_value_needs_full_window():
    time = np.linspace(0, 20e-6, 201)
    with pytest.raises(waves.DataError):
        waves.final_value(time, time, 16e-6, 20e-6)


# ------------------------------------------------------------------------------
# Settling and disturbance
# ------------------------------------------------------------------------------

def test_first_order_settling():
    time = timebase(50e-6, 5e-9)
    current = first_order(time, 10e-6)
    final = waves.final_value(time, current, 10e-6, time[-1])
    settle = waves.settling_time(time, current, 10e-6, time[-1], final, 0.01 * final)
    assert settle == pytest.approx(TAU * math.log(100), rel=1e-3)


def test_on_then_off_uses_band_of_interval_before():
    time = timebase(90e-6, 5e-9)
    current = first_order(time, 10e-6)
    off = time > 50e-6
    current[off] = I0 * np.exp(-(time[off] - 50e-6) / (1.5 * TAU))
    on = waves.final_value(time, current, 10e-6, 50e-6)
    final = waves.final_value(time, current, 50e-6, 90e-6)
    assert abs(final) < 1e-12

    band = 0.01 * max(abs(final), abs(on))
    settle = waves.settling_time(time, current, 50e-6, 90e-6, final, band)
    assert settle == pytest.approx(1.5 * TAU * math.log(100), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_from_either_side(sign):
    time = timebase(50e-6, 5e-9)
    current = I0 * (1 + sign * 0.5 * np.exp(-(time - 10e-6) / TAU))
    current[time < 10e-6] = I0
    settle = waves.settling_time(time, current, 10e-6, time[-1], I0, 0.01 * I0)
    assert settle == pytest.approx(TAU * math.log(50), rel=1e-3)


def test_settled_signal_gives_zero():
    time = timebase(50e-6, 5e-9)
    current = I0 * (1 + 0.005 * np.sin(time / 1e-6))
    assert waves.settling_time(time, current, 10e-6, 50e-6, I0, 0.01 * I0) == 0


def test_unsettled_signal_gives_interval():
    time = timebase(50e-6, 5e-9)
    current = I0 * (1 + 0.05 * np.sin(time / 1e-6))
    assert waves.settling_time(time, current, 10e-6, 50e-6, I0,
                               0.01 * I0) == pytest.approx(40e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_disturbance(sign):
    time = timebase(50e-6, 5e-9)
    kick = np.where(time >= 10e-6, np.exp(-(time - 10e-6) / TAU), 0.0)
    current = I0 * (1 + sign * 0.015 * kick)
    final = waves.final_value(time, current, 10e-6, 50e-6)
    assert waves.peak_disturbance(time, current, 10e-6, 50e-6,
                                  final) == pytest.approx(1.5, rel=1e-6)


def test_disturbance_against_zero_fails():
    time = np.linspace(0, 10e-6, 11)
    with pytest.raises(waves.DataError):
        waves.peak_disturbance(time, time, 0, 10e-6, 0.0)
