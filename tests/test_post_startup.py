# ------------------------------------------------------------------------------
# test_post_startup.py  known answers for the start-up figures
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

import post_startup
from conftest import (VDD, assert_fails, figures, pulse, run_post, timebase,
                      write_wrdata)

IREF = 1e-6


def startup_waves(releases, ref_on_edges, start_high=False, end=130e-6, zeros=None):
    # releases give (delay, time constant, final current) for each rising
    # edge of ref_on, with the data start standing for one when it is high.
    # zeros give (rise, fall, lowest comparator node) after each release, and
    # ZERO is preset high in sleep where none is given.
    time = timebase(end)
    ref_on = pulse(time, VDD, ref_on_edges, start_high=start_high)
    starts = ([0.0] if start_high else []) + ref_on_edges[int(start_high)::2]
    stops = ref_on_edges[int(not start_high)::2] + [end]
    zeros = zeros or {start: (0.0, 0.5e-6, VDD) for start in starts}

    iref = np.zeros_like(time)
    for start, stop in zip(starts, stops):
        delay, tau, final = releases[start]
        on = (time > start + delay) & (time <= stop)
        iref[on] = final * (1 - np.exp(-(time[on] - start - delay) / tau))
        off = time > stop
        iref[off] = iref[time <= stop][-1] * np.exp(-(time[off] - stop) / 0.2e-6)

    # ZERO is high in sleep unless a release starts it low, in which case it
    # falls 1 us ahead of that release. The comparator
    # node sags linearly to its lowest level while ZERO is low after a
    # release, is clamped at VDD while ZERO is high and rests at 0.1 V once
    # ZERO has fallen. bg sits at 30 mV while ZERO and REF_ON are both high,
    # at 0.9 V while ZERO is high with REF_ON low, and at VDD once ZERO has
    # fallen.
    zero = np.full_like(time, VDD)
    node = np.full_like(time, VDD)
    for start, stop in zip(starts, stops):
        rise, fall, lowest = zeros[start]
        if rise > 0:
            zero[(time >= start - 1e-6) & (time < start + rise)] = 0.0
            sagging = (time >= start) & (time < start + rise)
            node[sagging] = VDD - (VDD - lowest) * (time[sagging] - start) / rise
        running = (time >= start + fall) & (time <= stop)
        zero[running] = 0.0
        node[running] = 0.1
    awake = ref_on > VDD / 2
    bg = np.where(awake, 0.03, 0.9)
    bg[zero < VDD / 2] = VDD
    return {"time": time, "ref_on": ref_on, "iref": iref, "zero": zero, "bg": bg,
            "n": node}


def startup_time(delay, tau):
    return (delay + tau * math.log(20)) * 1e6


@pytest.mark.parametrize("releases, worst", [
    ({10e-6: (1e-6, 0.8e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, IREF)},
     startup_time(1e-6, 0.8e-6)),
    ({10e-6: (0.5e-6, 0.4e-6, IREF), 80e-6: (2e-6, 0.6e-6, 1.1 * IREF)},
     startup_time(2e-6, 0.6e-6)),
])
def test_worst_in_either_order(releases, worst):
    result = post_startup.measure(startup_waves(releases, [10e-6, 60e-6, 80e-6]), VDD)
    assert result["t_worst_us"] == pytest.approx(worst, rel=1e-3)
    assert result["started"] == 1
    assert result["bg_while_zero"] == pytest.approx(0.03)


@pytest.mark.parametrize("spike", [3.0, 0.1])
def test_spike_ahead_of_the_falling_edge_is_ignored(spike):
    releases = {10e-6: (1e-6, 0.8e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, IREF)}
    data = startup_waves(releases, [10e-6, 60e-6, 80e-6])
    coupled = (data["time"] > 60e-6 - 15e-9) & (data["time"] <= 60e-6)
    data["iref"][coupled] = spike * IREF
    result = post_startup.measure(data, VDD)
    assert result["t_worst_us"] == pytest.approx(startup_time(1e-6, 0.8e-6), rel=1e-3)


def test_late_step_inside_the_interval_counts():
    releases = {10e-6: (1e-6, 0.8e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, IREF)}
    data = startup_waves(releases, [10e-6, 60e-6, 80e-6])
    late = (data["time"] > 40e-6) & (data["time"] <= 40.5e-6)
    data["iref"][late] = 2 * IREF
    result = post_startup.measure(data, VDD)
    assert result["t_worst_us"] == pytest.approx(30.5, abs=0.02)


def test_high_at_first_sample_is_a_release():
    releases = {0.0: (0, 1.5e-6, IREF), 70e-6: (0.5e-6, 0.4e-6, IREF)}
    data = startup_waves(releases, [50e-6, 70e-6], start_high=True)
    result = post_startup.measure(data, VDD)
    assert result["t_worst_us"] == pytest.approx(startup_time(0, 1.5e-6), rel=1e-3)


def test_reference_that_stays_at_zero():
    releases = {10e-6: (0.5e-6, 0.4e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, 0.15 * IREF)}
    data = startup_waves(releases, [10e-6, 60e-6, 80e-6])
    result = post_startup.measure(data, VDD)
    assert result["t_worst_us"] == pytest.approx(50)
    assert result["started"] == 0

    result = post_startup.measure(data, VDD, min_final=0.1e-6)
    assert result["t_worst_us"] == pytest.approx(startup_time(0.5e-6, 0.4e-6), rel=1e-3)
    assert result["started"] == 1


def test_no_flag_samples_give_zero():
    releases = {10e-6: (0.5e-6, 0.4e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, IREF)}
    data = startup_waves(releases, [10e-6, 60e-6, 80e-6])
    data["zero"] = pulse(data["time"], VDD, [9e-6], start_high=True)
    assert post_startup.measure(data, VDD)["bg_while_zero"] == 0


def test_command_line(tmp_path):
    releases = {10e-6: (0.5e-6, 0.4e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, 0.15 * IREF)}
    write_wrdata(tmp_path / "startup.txt",
                 startup_waves(releases, [10e-6, 60e-6, 80e-6]))
    result = run_post("post_startup.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "t_worst_us": pytest.approx(50),
        "started": 0,
        "bg_while_zero": pytest.approx(0.03),
        "t_zero_us": 0,
        "n_min_v": pytest.approx(VDD),
    }

    result = run_post("post_startup.py", tmp_path, args=["--min-final", "0.1e-6"])
    assert figures(result.stdout)["started"] == 1

    result = run_post("post_startup.py", tmp_path, args=["--figure", "t_start_us"])
    printed = figures(result.stdout)
    assert printed["t_start_us"] == pytest.approx(50)
    assert "t_worst_us" not in printed


# ------------------------------------------------------------------------------
# ZERO after a release
# ------------------------------------------------------------------------------

# The rise is read halfway between the last low sample and the first high
# one, 5 ns early, and the lowest node sample lies one 10 ns row before it.
@pytest.mark.parametrize("zeros, rise, lowest", [
    ({10e-6: (2.5e-6, 3e-6, 0.74), 80e-6: (1.2e-6, 1.7e-6, 0.95)}, 2.5, 0.74),
    ({10e-6: (1.2e-6, 1.7e-6, 0.95), 80e-6: (2.5e-6, 3e-6, 0.74)}, 2.5, 0.74),
    ({10e-6: (0.8e-6, 1.5e-6, 0.6), 80e-6: (2.2e-6, 3e-6, 0.9)}, 2.2, 0.6),
])
def test_zero_rise_worst_in_either_order(zeros, rise, lowest):
    releases = {10e-6: (0.5e-6, 0.4e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, IREF)}
    data = startup_waves(releases, [10e-6, 60e-6, 80e-6], zeros=zeros)
    result = post_startup.measure(data, VDD)
    assert result["t_zero_us"] == pytest.approx(rise, abs=0.01)
    assert result["n_min_v"] == pytest.approx(lowest, abs=5e-3)


def test_preset_zero_rises_at_once():
    result = post_startup.measure(plain_waves(), VDD)
    assert result["t_zero_us"] == 0
    assert result["n_min_v"] == pytest.approx(VDD)


def test_dip_of_zero_counts_as_late_rise():
    # ZERO is high at the release, drops from 0.305 to 0.905 us while the
    # node sags to 0.8 V, and falls for good at 2 us
    data = plain_waves()
    time = data["time"]
    dip = (time >= 80.305e-6) & (time < 80.905e-6)
    data["zero"][dip] = 0.0
    data["n"][dip] = 0.8
    clamped = (time >= 80e-6) & (time < 82e-6) & ~dip
    data["zero"][clamped] = VDD
    data["n"][clamped] = VDD
    result = post_startup.measure(data, VDD)
    assert result["t_zero_us"] == pytest.approx(0.905, abs=2e-3)
    assert result["n_min_v"] == pytest.approx(0.8)


def test_zero_that_never_rises():
    zeros = {10e-6: (0.0, 0.5e-6, VDD), 80e-6: (60e-6, 60e-6, 0.5)}
    releases = {10e-6: (0.5e-6, 0.4e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, IREF)}
    data = startup_waves(releases, [10e-6, 60e-6, 80e-6], zeros=zeros)
    result = post_startup.measure(data, VDD)
    assert result["t_zero_us"] == pytest.approx(50)
    assert result["n_min_v"] == pytest.approx(0.5 + 0.7 / 60 * 10, abs=5e-3)


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def plain_waves():
    releases = {10e-6: (0.5e-6, 0.4e-6, IREF), 80e-6: (0.5e-6, 0.4e-6, IREF)}
    return startup_waves(releases, [10e-6, 60e-6, 80e-6])


def test_missing_file_fails(tmp_path):
    assert_fails(run_post("post_startup.py", tmp_path), "cannot read")


def test_missing_column_fails(tmp_path):
    data = plain_waves()
    del data["zero"]
    write_wrdata(tmp_path / "startup.txt", data)
    assert_fails(run_post("post_startup.py", tmp_path), "missing column zero")


def test_missing_node_column_fails(tmp_path):
    data = plain_waves()
    del data["n"]
    write_wrdata(tmp_path / "startup.txt", data)
    assert_fails(run_post("post_startup.py", tmp_path), "missing column n")


def test_garbled_node_level_fails(tmp_path):
    data = plain_waves()
    data["n"][500] = 1.234e-3
    write_wrdata(tmp_path / "startup.txt", data)
    text = (tmp_path / "startup.txt").read_text()
    (tmp_path / "startup.txt").write_text(text.replace("1.23400000e-03", "1.234OO000e-03"))
    assert_fails(run_post("post_startup.py", tmp_path), "not a number")


def test_garbled_number_fails(tmp_path):
    write_wrdata(tmp_path / "startup.txt", plain_waves())
    text = (tmp_path / "startup.txt").read_text()
    (tmp_path / "startup.txt").write_text(text.replace("e-06", "e-O6", 1))
    assert_fails(run_post("post_startup.py", tmp_path), "not a number")


def test_no_release_fails(tmp_path):
    data = plain_waves()
    data["ref_on"] = np.zeros_like(data["time"])
    write_wrdata(tmp_path / "startup.txt", data)
    assert_fails(run_post("post_startup.py", tmp_path), "no rising edge of ref_on")
