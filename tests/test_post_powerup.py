# ------------------------------------------------------------------------------
# test_post_powerup.py  known answers for the power-up with SLEEP low
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import VDD, assert_fails, figures, garble, pulse, run_post, timebase, write_wrdata

END = 40e-6
BG_AT = 3e-6
RUN_AT = 8e-6
BGOOD_AT = 10e-6
LEVEL = 1e-6


def powerup_waves(ramp=1e-6, release=0.5e-6, run_at=RUN_AT, bgood=(BGOOD_AT,),
                  levels=(LEVEL,) * 4):
    # VDD ramps from zero in ramp. SLEEP_INT follows VDD until release, and
    # stays up for release None. Outputs rise from run_at with a 0.3 us time
    # constant; run_at None leaves RUN low and the outputs off.
    time = timebase(END)
    supply = np.minimum(time / ramp, 1) * VDD
    sleep_int = supply.copy()
    if release is not None:
        sleep_int[time > release] = 0
    data = {"time": time, "supply": supply, "sleep_int": sleep_int, "vseq": 0.9 * supply,
            "bg": pulse(time, VDD, [BG_AT]),
            "run": pulse(time, VDD, [run_at] if run_at else []),
            "bgood": pulse(time, VDD, list(bgood))}
    for channel, level in enumerate(levels):
        current = np.zeros_like(time)
        if run_at:
            on = time > run_at
            current[on] = level * (1 - np.exp(-(time[on] - run_at) / 0.3e-6))
        data[f"iout{channel}"] = current
    return data


def run(tmp_path, data):
    write_wrdata(tmp_path / "powerup.txt", data)
    return run_post("post_powerup.py", tmp_path)


def test_recovery_figures(tmp_path):
    result = run(tmp_path, powerup_waves())
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vdd_release_v"] == pytest.approx(0.6, abs=0.01)
    assert values["t_release_us"] == pytest.approx(0.5, abs=0.01)
    assert values["vseq_release_v"] == pytest.approx(0.54, abs=0.01)
    assert values["t_bg_us"] == pytest.approx(3, abs=0.02)
    assert values["t_bgood_us"] == pytest.approx(10, abs=0.02)
    assert values["t_bgood_ramp_us"] == pytest.approx(9.0, abs=0.02)
    assert values["vdd_bgood_v"] == pytest.approx(VDD, abs=1e-3)
    assert values["iout_mean_ua"] == pytest.approx(1.0, abs=1e-3)
    assert values["iout_spread_pct"] == pytest.approx(0.0, abs=1e-3)
    assert values["iout_at_bgood_pct"] == pytest.approx(100 * (1 - np.exp(-2 / 0.3)), abs=0.01)
    assert values["bgood_early_max_v"] == pytest.approx(0.0, abs=1e-6)
    assert values["vdd_settled_v"] == pytest.approx(VDD, abs=1e-3)
    assert (values["reset_asserted"], values["reset_released"]) == (1, 1)
    assert (values["run_end"], values["bgood_end"], values["recovered"]) == (1, 1, 1)


def test_release_during_slow_ramp(tmp_path):
    # BGOOD rises while VDD still ramps: at 10 us of a 20 us ramp, 0.6 V
    result = run(tmp_path, powerup_waves(ramp=20e-6, release=8e-6))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["vdd_release_v"] == pytest.approx(0.48, abs=0.01)
    assert values["vdd_bgood_v"] == pytest.approx(0.6, abs=0.01)
    assert values["t_bgood_ramp_us"] == pytest.approx(-9.8, abs=0.05)
    # outputs within 2% from 8 + 0.3 ln 50 us, at 0.06 V/us
    assert values["vdd_settled_v"] == pytest.approx(0.06 * (8 + 0.3 * np.log(50)), abs=0.005)


def test_outputs_at_early_bgood(tmp_path):
    # BGOOD one time constant after RUN, outputs at 63%
    result = run(tmp_path, powerup_waves(bgood=(RUN_AT + 0.3e-6,)))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["iout_at_bgood_pct"] == pytest.approx(63.2, abs=1.0)


def test_bgood_glitch_counted(tmp_path):
    result = run(tmp_path, powerup_waves(bgood=(1.5e-6, 2e-6, BGOOD_AT)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["bgood_rises"] == 2
    assert values["bgood_early_max_v"] == pytest.approx(VDD, abs=1e-3)
    assert values["t_bgood_us"] == pytest.approx(10, abs=0.02)


def test_stuck_without_run(tmp_path):
    result = run(tmp_path, powerup_waves(run_at=None, bgood=()))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert (values["run_end"], values["bgood_end"], values["recovered"]) == (0, 0, 0)
    assert "t_bgood_us" not in values and "iout_mean_ua" not in values


def test_reset_held(tmp_path):
    result = run(tmp_path, powerup_waves(release=None, run_at=None, bgood=()))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert (values["reset_asserted"], values["reset_released"]) == (1, 0)
    assert "vdd_release_v" not in values and values["recovered"] == 0


@pytest.mark.parametrize("levels", [(0.985e-6, 1.005e-6, 1.005e-6, 1.005e-6),
                                    (1.005e-6, 1.005e-6, 1.005e-6, 0.985e-6)])
def test_spread_inside_band(tmp_path, levels):
    result = run(tmp_path, powerup_waves(levels=levels))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["iout_spread_pct"] == pytest.approx(1.5, abs=0.01)
    assert values["recovered"] == 1


@pytest.mark.parametrize("levels", [(0.97e-6, 1.01e-6, 1.01e-6, 1.01e-6),
                                    (1.01e-6, 1.01e-6, 1.01e-6, 0.97e-6)])
def test_output_off_not_recovered(tmp_path, levels):
    result = run(tmp_path, powerup_waves(levels=levels))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["iout_spread_pct"] == pytest.approx(3.0, abs=0.01)
    assert values["recovered"] == 0


def test_supply_not_ramped_fails(tmp_path):
    data = powerup_waves()
    data["supply"] = data["supply"] * 0.5
    assert_fails(run(tmp_path, data), "not ramped")


def test_missing_file_fails(tmp_path):
    assert_fails(run_post("post_powerup.py", tmp_path), "cannot read")


def test_missing_column_fails(tmp_path):
    data = powerup_waves()
    del data["sleep_int"]
    assert_fails(run(tmp_path, data), "missing column sleep_int")


def test_garbled_row_fails(tmp_path):
    write_wrdata(tmp_path / "powerup.txt", powerup_waves())
    garble(tmp_path / "powerup.txt", 40)
    assert_fails(run_post("post_powerup.py", tmp_path), "not a number")
