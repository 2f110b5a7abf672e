# ------------------------------------------------------------------------------
# test_post_sleep.py  known answers for the wake before the sleep figure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import (VDD, assert_fails, figures, garble, pulse, run_post,
                      timebase, write_wrdata)

RELEASE = 2.5e-6
RUN_AT = 12e-6
BGOOD_AT = 14e-6
ENTRY = 30e-6
LEVEL = 1e-6


def sleep_waves(levels=(LEVEL,) * 4, bgood_at=BGOOD_AT, start_at=RUN_AT):
    # Outputs rise from start_at with a 0.3 us time constant and fall at the
    # entry; bgood_at None leaves BGOOD low.
    time = timebase(40e-6)
    data = {"time": time,
            "sleep": pulse(time, VDD, [RELEASE, ENTRY], start_high=True),
            "run": pulse(time, VDD, [RUN_AT, ENTRY])}
    data["bgood"] = pulse(time, VDD, [bgood_at, ENTRY] if bgood_at else [])
    for channel, level in enumerate(levels):
        current = np.zeros_like(time)
        on = (time > start_at) & (time < ENTRY)
        current[on] = level * (1 - np.exp(-(time[on] - start_at) / 0.3e-6))
        data[f"iout{channel}"] = current
    return data


def run(tmp_path, data):
    write_wrdata(tmp_path / "sleep.txt", data)
    return run_post("post_sleep.py", tmp_path)


def test_wake_figures(tmp_path):
    result = run(tmp_path, sleep_waves())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["t_bgood_us"] == pytest.approx(11.5, abs=0.02)
    assert values["t_run_us"] == pytest.approx(9.5, abs=0.02)
    assert values["iout_spread_pct"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("levels", [(0.985e-6, 1.005e-6, 1.005e-6, 1.005e-6),
                                    (1.005e-6, 1.005e-6, 1.005e-6, 0.985e-6)])
def test_spread_inside_band(tmp_path, levels):
    result = run(tmp_path, sleep_waves(levels))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["iout_spread_pct"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("levels", [(0.97e-6, 1.01e-6, 1.01e-6, 1.01e-6),
                                    (1.01e-6, 1.01e-6, 1.01e-6, 0.97e-6)])
def test_output_off_fails(tmp_path, levels):
    assert_fails(run(tmp_path, sleep_waves(levels)), "off the mean")


def test_bgood_never_high_fails(tmp_path):
    assert_fails(run(tmp_path, sleep_waves(bgood_at=None)), "BGOOD never rose")


def test_output_before_run_fails(tmp_path):
    assert_fails(run(tmp_path, sleep_waves(start_at=10e-6)), "before RUN rose")


def test_dead_outputs_fail(tmp_path):
    assert_fails(run(tmp_path, sleep_waves((0.1e-6,) * 4)), "not running")


def test_missing_file_fails(tmp_path):
    assert_fails(run_post("post_sleep.py", tmp_path), "cannot read")


def test_missing_column_fails(tmp_path):
    data = sleep_waves()
    del data["run"]
    assert_fails(run(tmp_path, data), "missing column run")


def test_garbled_row_fails(tmp_path):
    write_wrdata(tmp_path / "sleep.txt", sleep_waves())
    garble(tmp_path / "sleep.txt", 40)
    assert_fails(run_post("post_sleep.py", tmp_path), "not a number")
