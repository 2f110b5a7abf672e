# ------------------------------------------------------------------------------
# test_plots.py  known answers for the datasheet plot readers
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import plots
import waves
from conftest import ROOT, VDD, garble, pulse, timebase, write_wrdata

CASES = Path(__file__).resolve().parent / "cases"
LEVELS = [1.00e-6, 1.10e-6, 1.20e-6, 1.30e-6]
TAU = 0.2e-6

RUN_DECK = """* run at ss, 1.08 V, -20 C
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerRES.lib res_wcs
.temp -20
.param vdd=1.08
.param vch=1.2
"""


def make_run(root, bench, corner, deck=RUN_DECK):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(deck)
    return folder


def write_sweep(path, scale, values, columns):
    lines = [" " + "".join(f"{name:<20}" for name in [scale, *columns])]
    for index, value in enumerate(values):
        row = [value] + [columns[name][index] for name in columns]
        lines.append("".join(f"{number: .12e} " for number in row))
    path.write_text("\n".join(lines) + "\n")


def assert_png(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert 0 < len(data) < 150 * 1024
    assert b"scripts/plots.py" in data


# ------------------------------------------------------------------------------
# Runs and corners
# ------------------------------------------------------------------------------

def test_conditions_and_label(tmp_path):
    make_run(tmp_path, "drift", "slow")
    [run] = plots.find_runs(tmp_path)
    assert (run.bench, run.corner) == ("drift", "slow")
    assert run.conditions == {"temp": -20.0, "vdd": 1.08, "process": "ss", "res": "wcs"}
    assert run.label() == "slow (ss, 1.08 V, -20 C, rppd wcs)"
    assert run.label(temperature=False) == "slow (ss, 1.08 V, rppd wcs)"
    assert run.label(temperature=False, supply=False) == "slow (ss, rppd wcs)"


def test_typical_label_is_short(tmp_path):
    deck = RUN_DECK.replace("mos_ss", "mos_tt").replace("res_wcs", "res_typ")
    make_run(tmp_path, "wake", "tt", deck.replace("1.08", "1.2").replace("-20", "27"))
    [run] = plots.find_runs(tmp_path)
    assert run.label() == "tt (1.2 V, 27 C)"
    assert run.label(temperature=False, supply=False) == "tt"


def test_runs_in_corner_order(tmp_path):
    for corner in ["fast", "other", "tt", "slow"]:
        make_run(tmp_path, "drift", corner)
    runs = sorted(plots.find_runs(tmp_path), key=plots.corner_order)
    assert [run.corner for run in runs] == ["tt", "slow", "fast", "other"]


@pytest.mark.parametrize("old, new, reason", [
    (".param vdd=1.08", "", "no vdd"),
    (".temp -20", "", "no temp"),
    (".temp -20", ".temp cold", "temp is not a number"),
    ("mos_ss", "", "no process"),
    (".param vdd=1.08", ".param vdd=1.o8", "vdd is not a number"),
])
def test_bad_deck_fails(tmp_path, old, new, reason):
    make_run(tmp_path, "drift", "slow", RUN_DECK.replace(old, new))
    with pytest.raises(waves.DataError, match=reason):
        plots.find_runs(tmp_path)


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(waves.DataError, match="no bench run"):
        plots.find_runs(tmp_path)


def test_unknown_bench_fails(tmp_path):
    make_run(tmp_path, "loop", "tt")
    with pytest.raises(waves.DataError, match="no plot uses bench loop"):
        plots.find_runs(tmp_path)


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def sweep_columns(scale):
    # Unequal outputs with unequal slopes, so a dropped or doubled one shows.
    # Their mean is 1.15 uA - 3 nA x scale.
    return {f"iout{channel}": level * (1 - 1e-3 * (channel + 1) * scale)
            for channel, level in enumerate(LEVELS)}


def test_drift_mean_of_four(tmp_path):
    folder = make_run(tmp_path, "drift", "slow")
    temp = np.arange(-20.0, 86.0)
    write_sweep(folder / "drift.txt", "temp-sweep", temp, sweep_columns(temp))
    data = plots.drift_data(plots.find_runs(tmp_path)[0])
    assert data["temp"][[0, -1]] == pytest.approx([-20, 85])
    assert data["iout"][[0, -1]] == pytest.approx([1.21e-6, 0.895e-6], rel=1e-9)


def test_compliance_mean_of_four(tmp_path):
    folder = make_run(tmp_path, "compliance", "fast")
    voltage = np.linspace(0, 1.2, 121)
    write_sweep(folder / "compliance.txt", "v-sweep", voltage, sweep_columns(voltage))
    data = plots.compliance_data(plots.find_runs(tmp_path)[0])
    assert data["voltage"][60] == pytest.approx(0.6)
    assert data["iout"][0] == pytest.approx(1.15e-6, rel=1e-9)
    assert data["iout"][120] == pytest.approx(1.1464e-6, rel=1e-9)


def test_trim_code_from_internal_code(tmp_path):
    folder = make_run(tmp_path, "trim", "slow")
    internal = np.arange(0.0, 64.0)
    current = 0.78e-6 * 1.009 ** internal
    write_sweep(folder / "trim.txt", "v-sweep", internal, {"swept": current})
    data = plots.trim_data(plots.find_runs(tmp_path)[0])
    assert data["code"][[0, 32, 63]] == pytest.approx([-32, 0, 31])
    assert data["iout"][32] == pytest.approx(0.78e-6 * 1.009 ** 32, rel=1e-9)


def test_trim_missing_column_fails(tmp_path):
    folder = make_run(tmp_path, "trim", "tt")
    internal = np.arange(0.0, 64.0)
    write_sweep(folder / "trim.txt", "v-sweep", internal, {"mean": internal * 1e-8})
    with pytest.raises(waves.DataError, match="missing column swept"):
        plots.trim_data(plots.find_runs(tmp_path)[0])


def good_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    temp = np.arange(0.0, 20.0)
    write_sweep(path, "temp-sweep", temp, sweep_columns(temp))
    return path


@pytest.mark.parametrize("spoil, reason", [
    (lambda text: text.replace("temp-sweep", "v-sweep"), "not temp-sweep"),
    (lambda text: text.replace("iout3", "iout9"), "missing column iout3"),
    (lambda text: text.replace("e-06", "x-06", 1), "not a number"),
    (lambda text: text.rsplit(" ", 2)[0] + "\n", "4 values, expected 5"),
    (lambda text: text.replace(" 5.0000", " 3.0000", 1), "does not increase"),
    (lambda text: "\n".join(text.splitlines()[:4]) + "\n", "3 rows"),
    (lambda text: "", "is empty"),
])
def test_bad_sweep_fails(tmp_path, spoil, reason):
    path = good_sweep(tmp_path)
    path.write_text(spoil(path.read_text()))
    with pytest.raises(waves.DataError, match=reason):
        waves.read_wrdata(path, [f"iout{n}" for n in range(4)], scale="temp-sweep")


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(waves.DataError, match="cannot read"):
        waves.read_wrdata(tmp_path / "drift.txt", ["iout0"], scale="temp-sweep")


# ------------------------------------------------------------------------------
# Wake
# ------------------------------------------------------------------------------

RELEASE = 5.51e-6
DELAY = 7e-6
BGOOD_AT = 15e-6


def wake_waves():
    time = timebase(50e-6)
    start = RELEASE + DELAY
    data = {"time": time,
            "sleep": pulse(time, VDD, [RELEASE], start_high=True),
            "bg": pulse(time, VDD, [RELEASE + 1.4e-6]),
            "bgood": pulse(time, VDD, [BGOOD_AT])}
    for channel, level in enumerate(LEVELS):
        rise = level * (1 - np.exp(-(time - start) / TAU))
        data[f"iout{channel}"] = np.where(time > start, rise, 0.0)
    return data


def tt_run(tmp_path, bench):
    deck = RUN_DECK.replace("mos_ss", "mos_tt").replace("1.08", "1.2")
    folder = make_run(tmp_path, bench, "tt", deck)
    return folder, plots.find_runs(tmp_path)[0]


def test_wake_from_release(tmp_path):
    folder, run = tt_run(tmp_path, "wake")
    write_wrdata(folder / "wake.txt", wake_waves())
    data = plots.wake_data(run)

    # Time zero is the release, so SLEEP crosses VDD/2 there and BGOOD after
    # the known delay
    assert np.interp(0, data["time"], data["sleep"]) == pytest.approx(VDD / 2, rel=1e-3)
    assert np.interp(BGOOD_AT - RELEASE, data["time"], data["bgood"]) == pytest.approx(VDD / 2,
                                                                                      rel=1e-3)
    assert data["sleep"][0] > VDD / 2 > data["sleep"][-1]
    assert data["iout"][-1] == pytest.approx(LEVELS[0], rel=1e-6)
    assert data["t_wake"] == pytest.approx(DELAY + TAU * math.log(50), rel=2e-3)


def test_wake_without_bgood_fails(tmp_path):
    folder, run = tt_run(tmp_path, "wake")
    data = wake_waves()
    del data["bgood"]
    write_wrdata(folder / "wake.txt", data)
    with pytest.raises(waves.DataError, match="missing column bgood"):
        plots.wake_data(run)


def test_wake_garbled_fails(tmp_path):
    folder, run = tt_run(tmp_path, "wake")
    write_wrdata(folder / "wake.txt", wake_waves())
    garble(folder / "wake.txt", 40)
    with pytest.raises(waves.DataError, match="not a number"):
        plots.wake_data(run)


def test_wake_missing_fails(tmp_path):
    _, run = tt_run(tmp_path, "wake")
    with pytest.raises(waves.DataError, match="cannot read"):
        plots.wake_data(run)


# ------------------------------------------------------------------------------
# Enable
# ------------------------------------------------------------------------------

ON, OFF = 60e-6, 100e-6
KICK = 100e-12


def enable_waves(edges=(ON, OFF)):
    time = timebase(140e-6)
    data = {"time": time}
    for channel, level in enumerate(LEVELS):
        data[f"en{channel}"] = pulse(time, VDD, [] if channel != 3 else list(edges),
                                     start_high=channel != 3)
        data[f"iout{channel}"] = np.full_like(time, level if channel != 3 else 0.0)

    on = (time > ON) & (time < OFF)
    data["iout3"][on] = LEVELS[3] * (1 - np.exp(-(time[on] - ON) / TAU))
    off = time >= OFF
    data["iout3"][off] = data["iout3"][off][0] * np.exp(-(time[off] - OFF) / (3 * TAU))

    # A small kick on the neighbour at the enable and a negative one at the
    # disable
    for at, size in [(ON, KICK), (OFF, -KICK / 2)]:
        after = time > at + 20e-9
        data["iout2"][after] += size * np.exp(-(time[after] - time[after][0]) / TAU)
    return data


def test_enable_edges_and_neighbour(tmp_path):
    folder, run = tt_run(tmp_path, "enable")
    write_wrdata(folder / "enable.txt", enable_waves())
    data = plots.enable_data(run)
    assert (data["channel"], data["neighbour"]) == (3, 2)
    enable, disable = data["edges"]
    assert (enable["name"], disable["name"]) == ("enable", "disable")

    for edge, low_before in [(enable, True), (disable, False)]:
        assert np.interp(0, edge["time"], edge["enable"]) == pytest.approx(VDD / 2, rel=1e-3)
        assert (np.interp(-1e-6, edge["time"], edge["enable"]) < VDD / 2) == low_before
        assert (np.interp(1e-6, edge["time"], edge["enable"]) > VDD / 2) == low_before

    at = np.argmin(np.abs(enable["time"] - 5e-6))
    assert enable["current"][at] == pytest.approx(LEVELS[3], rel=1e-6)
    assert np.max(enable["neighbour"]) == pytest.approx(KICK, rel=0.01)
    assert np.min(disable["neighbour"]) == pytest.approx(-KICK / 2, rel=0.01)
    assert np.interp(-1e-6, disable["time"], disable["neighbour"]) == pytest.approx(0, abs=1e-15)


def test_enable_without_disable_fails(tmp_path):
    folder, run = tt_run(tmp_path, "enable")
    write_wrdata(folder / "enable.txt", enable_waves(edges=(ON,)))
    with pytest.raises(waves.DataError, match="en3 never falls"):
        plots.enable_data(run)


def test_enable_missing_column_fails(tmp_path):
    folder, run = tt_run(tmp_path, "enable")
    data = enable_waves()
    del data["iout2"]
    write_wrdata(folder / "enable.txt", data)
    with pytest.raises(waves.DataError, match="missing column iout2"):
        plots.enable_data(run)


# ------------------------------------------------------------------------------
# Duty cycle
# ------------------------------------------------------------------------------

AWAKE_UA = 10.0
SLEEP_UA = 0.0013


def test_duty_case():
    data = plots.read_duty(CASES / "plots_duty.csv")
    assert data["wake_hz"] == 100
    assert list(data["duty"]) == [1, 2, 5, 10, 20, 50, 100]
    fraction = data["duty"] / 100
    expected = fraction * AWAKE_UA + (1 - fraction) * SLEEP_UA
    assert data["current"] == pytest.approx(expected, abs=1e-6)


def test_duty_rows_sorted(tmp_path):
    lines = (CASES / "plots_duty.csv").read_text().splitlines()
    path = tmp_path / "duty.csv"
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    data = plots.read_duty(path)
    assert list(data["duty"]) == [1, 2, 5, 10, 20, 50, 100]
    assert data["current"][0] == pytest.approx(0.101287)


@pytest.mark.parametrize("spoil, reason", [
    (lambda text: text.replace("avg_supply_ua", "avg_supply_na"), "header"),
    (lambda text: text.replace("0.201274", "0.2O1274"), "not a number"),
    (lambda text: text.replace("2,100,0.201274", "2,100"), "2 values, expected 3"),
    (lambda text: text.replace("5,100,", "2,100,"), "appears twice"),
    (lambda text: text.replace("10,100,", "10,50,"), "wake rate"),
    (lambda text: text.replace("100,100,", "120,100,"), "outside 0 to 100"),
    (lambda text: text.replace("0.101287", "-0.101287"), "not positive"),
    (lambda text: text.splitlines()[0] + "\n", "0 rows"),
    (lambda text: "", "is empty"),
])
def test_bad_duty_fails(tmp_path, spoil, reason):
    path = tmp_path / "duty.csv"
    path.write_text(spoil((CASES / "plots_duty.csv").read_text()))
    with pytest.raises(waves.DataError, match=reason):
        plots.read_duty(path)


def test_missing_duty_fails(tmp_path):
    with pytest.raises(waves.DataError, match="cannot read"):
        plots.read_duty(tmp_path / "duty.csv")


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

METAL1 = (8, 0)


def write_gds(path, cell_name="ab_core", empty=False):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    if not empty:
        cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 20, 8))
        cell.shapes(layout.layer(5, 0)).insert(db.DBox(2, -1, 4, 9))
        cell.shapes(layout.layer(*METAL1)).insert(db.DBox(12, 0, 20, 8))
    layout.write(str(path))
    return path


def test_layout_box_and_picture(tmp_path):
    layout = plots.read_layout(write_gds(tmp_path / "core.gds"))
    assert layout["box"] == pytest.approx((0, 20, -1, 9))

    # 10 pixels a micrometre, row 0 at the top: Metal1 at x = 16 um is drawn,
    # the empty corner at x = 10 um, y = 8.5 um is white
    image = plots.render_layout(layout, 200, 100)
    assert image.shape[:2] == (100, 200)
    assert np.all(image[5, 100, :3] > 0.99)
    assert np.any(image[45:55, 155:165, :3] < 0.9)

    path = plots.plot_layout(layout, tmp_path / "layout.png")
    assert_png(path)


@pytest.mark.parametrize("make, reason", [
    (lambda path: write_gds(path, cell_name="ab_other"), "no cell ab_core"),
    (lambda path: write_gds(path, empty=True), "is empty"),
    (lambda path: path.write_bytes(b"\x00\x06\x00\x02garbage"), "core.gds"),
    (lambda path: None, "cannot read"),
])
def test_bad_layout_fails(tmp_path, make, reason):
    path = tmp_path / "core.gds"
    make(path)
    with pytest.raises(waves.DataError, match=reason):
        plots.read_layout(path)


def test_missing_layer_properties_fail(tmp_path):
    with pytest.raises(waves.DataError, match="layer properties"):
        plots.read_layout(write_gds(tmp_path / "core.gds"), properties=tmp_path / "none.lyp")


# ------------------------------------------------------------------------------
# Plot files
# ------------------------------------------------------------------------------

def test_every_plot_is_written_small(tmp_path):
    runs = tmp_path / "runs"
    folder, run = tt_run(runs / "wake", "wake")
    write_wrdata(folder / "wake.txt", wake_waves())
    assert_png(plots.plot_wake(plots.wake_data(run), run.label(), tmp_path / "wake.png"))

    folder, run = tt_run(runs / "enable", "enable")
    write_wrdata(folder / "enable.txt", enable_waves())
    assert_png(plots.plot_enable(plots.enable_data(run), run.label(), tmp_path / "enable.png"))

    folder = make_run(runs / "drift", "drift", "slow")
    temp = np.arange(-20.0, 86.0)
    write_sweep(folder / "drift.txt", "temp-sweep", temp, sweep_columns(temp))
    [run] = plots.find_runs(runs / "drift")
    assert_png(plots.plot_drift([(run, plots.drift_data(run))], tmp_path / "drift.png"))

    folder = make_run(runs / "compliance", "compliance", "slow")
    voltage = np.linspace(0, 1.2, 121)
    write_sweep(folder / "compliance.txt", "v-sweep", voltage, sweep_columns(voltage))
    [run] = plots.find_runs(runs / "compliance")
    assert_png(plots.plot_compliance([(run, plots.compliance_data(run))],
                                     tmp_path / "compliance.png"))

    folder = make_run(runs / "trim", "trim", "slow")
    internal = np.arange(0.0, 64.0)
    write_sweep(folder / "trim.txt", "v-sweep", internal, {"swept": 0.78e-6 * 1.009 ** internal})
    [run] = plots.find_runs(runs / "trim")
    assert_png(plots.plot_trim([(run, plots.trim_data(run))], tmp_path / "trim.png"))

    assert_png(plots.plot_duty(plots.read_duty(CASES / "plots_duty.csv"),
                               tmp_path / "duty.png"))


def test_oversized_plot_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "MAX_BYTES", 1000)
    with pytest.raises(waves.DataError, match="would be .* bytes"):
        plots.plot_duty(plots.read_duty(CASES / "plots_duty.csv"), tmp_path / "duty.png")
    assert not (tmp_path / "duty.png").exists()


def command(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "plots.py"), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


def test_command_makes_what_it_can_and_fails(tmp_path):
    doc = tmp_path / "doc"
    result = command("--doc", doc, "--duty", CASES / "plots_duty.csv",
                     "--layout", tmp_path / "none.gds")
    assert result.returncode != 0
    assert "plot_layout.png: cannot read" in result.stderr
    assert_png(doc / "plot_duty.png")
    assert not (doc / "plot_layout.png").exists()


def test_command_draws_the_reference_layout(tmp_path):
    doc = tmp_path / "doc"
    result = command("--doc", doc, "--ref-layout", write_gds(tmp_path / "ref.gds", cell_name="ab_ref"))
    assert result.returncode == 0, result.stderr
    assert_png(doc / "plot_ref_layout.png")
    assert not (doc / "plot_layout.png").exists()


def test_command_with_nothing_fails(tmp_path):
    result = command("--doc", tmp_path)
    assert result.returncode != 0
    assert "nothing to plot" in result.stderr


def test_command_with_two_wake_runs_fails(tmp_path):
    for corner in ["tt", "slow"]:
        folder = make_run(tmp_path, "wake", corner)
        write_wrdata(folder / "wake.txt", wake_waves())
    result = command("--doc", tmp_path / "doc", tmp_path)
    assert result.returncode != 0
    assert "the wake plot takes one run" in result.stderr
