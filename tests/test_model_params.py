# ------------------------------------------------------------------------------
# test_model_params.py  known answers for the model parameter extraction
# ------------------------------------------------------------------------------

import json
import math
import os
import shutil
import stat
import sys

import pytest

import model_params
import waves
from conftest import assert_fails, run_post

UT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("50f", 50e-15), ("1.5meg", 1.5e6), ("2u", 2e-6), ("3.3", 3.3),
    ("1e-12", 1e-12), ("4.7kOhm", 4.7e3), ("10mV", 10e-3),
])
def test_spice_number(text, value):
    assert model_params.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(waves.DataError, match="not a SPICE value"):
        model_params.spice_number("f50")


def test_expand_reads_project_includes(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "leaf.spice").write_text(".subckt leaf A\nr1 A 0 1k\n.ends\n")
    (tmp_path / "spice" / "top.spice").write_text(
        "* top\n.include leaf.spice\n.model m d_cosim simulation=\"$ROOT/lib.so\"\n")
    (tmp_path / "deck.sp").write_text(
        "title\n.include spice/top.spice\n.lib /kit/models.lib mos_tt\n.end\n")

    text = model_params.expand(tmp_path / "deck.sp", root="/project")
    assert text.splitlines()[0] == "title"
    assert "r1 A 0 1k" in text
    assert 'simulation="/project/lib.so"' in text
    assert ".lib /kit/models.lib mos_tt" in text
    assert ".include" not in text


def test_expand_include_loop_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(".include a.spice\n")
    with pytest.raises(waves.DataError, match="within itself"):
        model_params.expand(tmp_path / "a.spice")


def test_expand_missing_file_fails(tmp_path):
    with pytest.raises(waves.DataError, match="cannot read"):
        model_params.expand(tmp_path / "none.sp")


KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def test_expand_keeps_kit_include(tmp_path, monkeypatch):
    (tmp_path / "kit" / KIT_CELLS).parent.mkdir(parents=True)
    (tmp_path / "kit" / KIT_CELLS).write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    (tmp_path / "deck.sp").write_text(f"title\n.include $PDK_ROOT/{KIT_CELLS}\n.end\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    lines = model_params.expand(tmp_path / "deck.sp").splitlines()
    assert lines == ["title", f'.include "{tmp_path / "kit" / KIT_CELLS}"', ".end"]


def test_expand_kit_include_missing(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text(f"title\n.include $PDK_ROOT/{KIT_CELLS}\n.end\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    with pytest.raises(waves.DataError, match="sg13g2_stdcell.spice, which is missing"):
        model_params.expand(tmp_path / "deck.sp")


def test_expand_kit_include_without_kit(tmp_path, monkeypatch):
    (tmp_path / "deck.sp").write_text(f"title\n.include $PDK_ROOT/{KIT_CELLS}\n.end\n")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(waves.DataError, match="PDK_ROOT is not set"):
        model_params.expand(tmp_path / "deck.sp")


def test_expand_project_include_missing(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include ../build/gates/seq.spice\n.end\n")
    with pytest.raises(waves.DataError, match="seq.spice, which is missing"):
        model_params.expand(tmp_path / "deck.sp")


DECK = """\
title
.subckt ab_core VDD VSS NG
xmin NG NG VSS VSS sg13_lv_nmos w=4u l=15u
.ends ab_core
.subckt keep A B
r1 A B 1k
.ENDS keep
xcore VDD 0 NG ab_core
"""


def test_subckt_names():
    assert model_params.subckt_names(DECK) == {"ab_core", "keep"}
    assert model_params.subckt_names("r1 a b 1k\n") == set()


def test_drop_subckts_removes_only_the_supplied():
    text = model_params.drop_subckts(DECK, {"ab_core"})
    assert ".subckt ab_core" not in text and "xmin" not in text
    assert ".subckt keep A B" in text and "r1 A B 1k" in text
    assert "xcore VDD 0 NG ab_core" in text
    text = model_params.drop_subckts(DECK, {"keep"})
    assert "r1 A B 1k" not in text and "xmin NG NG" in text


def test_drop_subckts_unterminated():
    with pytest.raises(waves.DataError, match="no .ends"):
        model_params.drop_subckts(".subckt ab_core A\nr1 A 0 1\n", {"ab_core"})


def test_write_deck_takes_the_netlist_cells(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text(DECK)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt AB_CORE VDD VSS NG\n.ends\n")
    deck = model_params.write_deck(template, tmp_path, "/h.spice", netlist, name="out.sp")
    text = deck.read_text()
    assert "xmin" not in text and "r1 A B 1k" in text


def test_write_deck_missing_netlist(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text(DECK)
    with pytest.raises(waves.DataError, match="cannot read"):
        model_params.write_deck(template, tmp_path, "/h.spice", tmp_path / "none.spice")


def cells(folder):
    netlist = folder / "cells.spice"
    netlist.write_text("* cells\n")
    return str(netlist)


def test_write_deck(tmp_path):
    template = tmp_path / "bench.sp"
    template.write_text("bench title\n* comment\nvdd VDD 0 {vdd}\n.end\n")
    netlist = tmp_path / "n.spice"
    netlist.write_text("* cells\n")
    deck = model_params.write_deck(template, tmp_path, "/h.spice", netlist,
                                   {"v_ng": 0.3267851234, "v_nc": 5e-14}, name="out.sp")
    lines = deck.read_text().splitlines()
    assert lines[:5] == ["bench title", '.include "/h.spice"', f'.include "{netlist}"',
                         ".param v_ng=0.32678512", ".param v_nc=5e-14"]
    assert lines[5:] == ["* comment", "vdd VDD 0 {vdd}", ".end"]


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v_75                =  3.031833e-01
i_line = 1.01925E-06
k_out = 1.00257
"""


def test_results():
    values = model_params.results(LOG, ["i_line", "k_out", "v_75"], "line")
    assert values == {"i_line": pytest.approx(1.01925e-6), "k_out": pytest.approx(1.00257),
                      "v_75": pytest.approx(0.3031833)}


def test_results_missing_value():
    with pytest.raises(waves.DataError, match="line: no value for v_90"):
        model_params.results(LOG, ["i_line", "v_90"], "line")


@pytest.mark.parametrize("garbled", ["v_90 = ", "v_90 = nan", "v_90 = 1.2.3", "v_90 = inf"])
def test_results_garbled_value(garbled):
    with pytest.raises(waves.DataError, match="v_90"):
        model_params.results(LOG + garbled + "\n", ["v_90"], "line")


@pytest.mark.parametrize("line", [
    "Error: measure  v_90  when(WHEN) : out of interval",
    " meas dc i_top find i_dev at=0 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1e-21",
    "Error: no such vector ng",
    "ERROR: (internal)  unable to open file",
])
def test_log_with_failure(line):
    with pytest.raises(waves.DataError, match="deck.sp"):
        model_params.check_log(LOG + line + "\n", "deck.sp")


def test_log_names_the_cause():
    text = ("Circuit: wake\n\nError on line 3 or its substitute:\n  nmacro vdd 0 annexbias_fit\n"
            "Unable to find definition of model annexbias_fit\n")
    with pytest.raises(waves.DataError, match="nmacro vdd 0 annexbias_fit Unable to find"):
        model_params.check_log(text, "wake.sp")


def test_clean_log():
    model_params.check_log(LOG + "Warning: upper limit 250 should be 249\n", "deck.sp")


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def test_thermal_voltage():
    assert model_params.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert model_params.thermal_voltage(-20) == pytest.approx(21.815e-3, rel=1e-4)


def block_results(slope=3.0, celsius=27):
    ut = model_params.thermal_voltage(celsius)
    line = {"v_ng": 0.33, "v_75": 0.33 - slope * ut * math.log(4 / 3), "k_out": 1.01,
            "v_90": 0.2, "f_bg": 0.74}
    # dead time 2 us and time constant 0.3 us
    reference = {"i_ref": 1.1e-6, "rise_10": 2e-6 + 0.3e-6 * math.log(10 / 9),
                 "rise_63": 2.3e-6}
    return (line, {"q_line": 0.66e-12}, reference, {"t_bg": 0.5e-6}, {"i_sleep": 5e-9},
            {"i_awake": 5.7e-6})


@pytest.mark.parametrize("slope, celsius", [(3.0, 27), (1.4, -20), (2.2, 85)])
def test_derive(slope, celsius):
    parameters = model_params.derive(*block_results(slope, celsius), celsius)
    assert parameters == {
        "iref": pytest.approx(1.1e-6), "t_start": pytest.approx(2e-6),
        "tau_ref": pytest.approx(0.3e-6),
        "c_ng": pytest.approx(2e-12), "n_ng": pytest.approx(slope),
        "v_ng": pytest.approx(0.33), "k_out": pytest.approx(1.01),
        "v_knee": pytest.approx(0.2 / 1.5174, rel=1e-4), "f_bg": pytest.approx(0.74),
        "tau_bg": pytest.approx(0.5e-6 / 0.693147, rel=1e-5), "i_sleep": pytest.approx(5e-9),
        "i_awake": pytest.approx(5.7e-6),
    }


def test_derive_line_upside_down():
    line, charge, reference, comparator, sleep, awake = block_results()
    line["v_75"] = line["v_ng"] + 0.01
    with pytest.raises(waves.DataError, match="not below"):
        model_params.derive(line, charge, reference, comparator, sleep, awake, 27)


@pytest.mark.parametrize("part, name, value, reason", [
    (2, "rise_63", 1.0e-6, "tau_ref is not positive"),
    (2, "rise_10", 0.01e-6, "t_start is negative"),
    (1, "q_line", 0.0, "c_ng is not positive"),
    (0, "f_bg", 1.3, "threshold out of range"),
    (4, "i_sleep", -1e-9, "i_sleep is negative"),
    (5, "i_awake", 0.0, "i_awake is not positive"),
    (5, "i_awake", 4e-9, "awake current 4e-09 A is not above the sleep current 5e-09 A"),
    (4, "i_sleep", 6e-6, "awake current 5.7e-06 A is not above the sleep current 6e-06 A"),
    (0, "v_75", 0.33 - 0.9 * UT_27 * math.log(4 / 3), "slope factor out of range"),
])
def test_derive_rejects(part, name, value, reason):
    parts = list(block_results())
    parts[part][name] = value
    with pytest.raises(waves.DataError, match=reason):
        model_params.derive(*parts, 27)


@pytest.mark.parametrize("f_bg", [0.75, 0.6])
def test_step_voltage(f_bg):
    line = block_results(slope=3.0)[0]
    line["f_bg"] = f_bg
    ut = model_params.thermal_voltage(27)
    # the line current on the model's law at the step voltage
    current = math.exp((model_params.step_voltage(line) - line["v_ng"]) / (3.0 * ut))
    assert current == pytest.approx((1 + f_bg) / 2)


def test_figures_scale():
    parameters = model_params.derive(*block_results(), 27)
    shown = model_params.figures(parameters)
    assert shown["iref_ua"] == pytest.approx(1.1)
    assert shown["c_ng_pf"] == pytest.approx(2.0)
    assert shown["v_ng_mv"] == pytest.approx(330)
    assert shown["i_sleep_na"] == pytest.approx(5)
    assert shown["i_awake_ua"] == pytest.approx(5.7)
    assert len(shown) == len(model_params.PARAMETERS)


def awake_results(i_macro=5.46e-6, i_settle=5.462e-6, i_seq=0.25e-6, low=None):
    macro = {"i_macro": i_macro, "i_settle": i_settle, "bgood_min": 1.2}
    sequencer = {"i_seq": i_seq, "dum_min": 1.19, "run_min": 1.19, "good_min": 1.19}
    if low in macro:
        macro[low] = 0.1
    elif low:
        sequencer[low] = 0.1
    return macro, sequencer


def test_awake_current_adds_the_sequencer():
    assert model_params.awake_current(*awake_results(), 1.2) == {
        "i_awake": pytest.approx(5.71e-6, rel=1e-9)}


@pytest.mark.parametrize("i_settle", [5.46e-6 * 1.004, 5.46e-6 / 1.004])
def test_awake_current_settled_either_way(i_settle):
    macro, sequencer = awake_results(i_settle=i_settle)
    assert model_params.awake_current(macro, sequencer, 1.2)["i_awake"] == pytest.approx(5.71e-6)


@pytest.mark.parametrize("i_settle", [5.46e-6 * 1.006, 5.46e-6 / 1.006])
def test_awake_current_still_moving(i_settle):
    macro, sequencer = awake_results(i_settle=i_settle)
    with pytest.raises(waves.DataError, match=r"moved by 0\.[56]\d*% over its last 10 us"):
        model_params.awake_current(macro, sequencer, 1.2)


@pytest.mark.parametrize("low, pin", [("bgood_min", "BGOOD is not high while the awake"),
                                      ("dum_min", "sequencer's DUM_ON is not high"),
                                      ("run_min", "sequencer's RUN is not high"),
                                      ("good_min", "sequencer's BGOOD is not high")])
def test_awake_current_outside_run(low, pin):
    with pytest.raises(waves.DataError, match=pin):
        model_params.awake_current(*awake_results(low=low), 1.2)


def test_awake_current_flags_at_the_corner_supply():
    # 0.6 V is high at 1.08 V and low at 1.32 V
    macro, sequencer = awake_results()
    macro["bgood_min"] = 0.6
    assert model_params.awake_current(macro, sequencer, 1.08)["i_awake"] > 0
    with pytest.raises(waves.DataError, match="BGOOD is not high"):
        model_params.awake_current(macro, sequencer, 1.32)


@pytest.mark.parametrize("part, reason", [
    ({"i_macro": -5.46e-6, "i_settle": -5.46e-6}, "macro current awake is not positive"),
    ({"i_macro": 0.0, "i_settle": 0.0}, "macro current awake is not positive"),
    ({"i_seq": -0.25e-6}, "sequencer current is negative"),
])
def test_awake_current_sign(part, reason):
    with pytest.raises(waves.DataError, match=reason):
        model_params.awake_current(*awake_results(**part), 1.2)


# ------------------------------------------------------------------------------
# Extraction with a stand-in simulator
# ------------------------------------------------------------------------------

ANSWERS = {
    "model_line.sp": {"i_line": 1.0e-6, "v_ng": 0.33, "v_nc": 0.48, "i_bg": 0.25e-6,
                      "v_ibg": 0.7, "k_out": 1.0, "v_75": 0.33 - 3 * UT_27 * math.log(4 / 3),
                      "f_bg": 0.75, "v_90": 0.15},
    "model_charge.sp": {"q_line": 0.495e-12},
    "model_ref.sp": {"i_ref": 1.02e-6, "rise_10": 0.5e-6, "rise_63": 0.8e-6},
    "model_bgood.sp": {"t_bg": 0.1e-6},
    "model_sleep.sp": {"i_sleep": 4e-9},
    "model_awake.sp": {"i_macro": 5.5e-6, "i_settle": 5.5e-6, "bgood_min": 1.2},
    "model_seq.sp": {"i_seq": 0.3e-6, "dum_min": 1.2, "run_min": 1.2, "good_min": 1.2},
}

FAKE_NGSPICE = """\
#!{python}
import json, os, sys
answers = json.load(open(os.environ["FAKE_ANSWERS"]))
deck = sys.argv[-1]
text = open(deck).read()
assert text.splitlines()[1].startswith(".include"), "header not included"
for name, value in answers.get(deck, {{}}).items():
    print(f"{{name}} = {{value}}")
sys.exit(int(os.environ.get("FAKE_STATUS", "0")))
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    program = tools / "ngspice"
    program.write_text(FAKE_NGSPICE.format(python=sys.executable))
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")

    def answer(answers, status=0):
        path = tmp_path / "answers.json"
        path.write_text(json.dumps(answers))
        monkeypatch.setenv("FAKE_ANSWERS", str(path))
        monkeypatch.setenv("FAKE_STATUS", str(status))
    return answer


@pytest.fixture
def project(tmp_path, monkeypatch):
    # The project's decks and sources, with stand-ins for the built gate
    # netlist and the kit's cells, so no build is needed
    tree = tmp_path / "project"
    for folder in ("benches", "spice"):
        shutil.copytree(model_params.ROOT / folder, tree / folder)
    gates = tree / "build" / "gates" / "annexbias_seq_gates.spice"
    gates.parent.mkdir(parents=True)
    gates.write_text(".subckt annexbias_seq_gates VDD VSS SLEEP_INT CLK BG BGOOD RUN DUM_ON\n"
                     ".ends annexbias_seq_gates\n")
    (tmp_path / "kit" / KIT_CELLS).parent.mkdir(parents=True)
    (tmp_path / "kit" / KIT_CELLS).write_text("* kit cells\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setattr(model_params, "BENCHES", tree / "benches")
    return tree


def test_extract(tmp_path, fake_ngspice, project):
    fake_ngspice(ANSWERS)
    parameters = model_params.extract(tmp_path / "run", "/h.spice", cells(tmp_path), 27, 1.2)
    assert parameters["iref"] == pytest.approx(1.02e-6)
    assert parameters["c_ng"] == pytest.approx(1.5e-12)
    assert parameters["n_ng"] == pytest.approx(3.0)
    assert parameters["tau_bg"] == pytest.approx(0.1e-6 / math.log(2))
    assert parameters["tau_ref"] == pytest.approx(0.3e-6 / (1 - math.log(10 / 9)))
    assert parameters["i_awake"] == pytest.approx(5.8e-6)
    deck = (tmp_path / "run" / "model_bgood.sp").read_text()
    assert ".param v_nc=0.48" in deck and ".param i_bg=2.5e-07" in deck
    step = 0.33 + 3 * UT_27 * math.log(0.875)
    assert f".param v_step={step:.8g}" in deck
    deck = (tmp_path / "run" / "model_seq.sp").read_text()
    assert f'.include "{tmp_path / "kit" / KIT_CELLS}"' in deck
    assert ".subckt annexbias_seq_gates VDD VSS" in deck
    assert "xseq VSEQ 0 SLEEP_INT CLK BG BGOOD RUN DUM_ON annexbias_seq_gates" in deck


def test_extract_without_gate_netlist(tmp_path, fake_ngspice, project):
    fake_ngspice(ANSWERS)
    (project / "build" / "gates" / "annexbias_seq_gates.spice").unlink()
    with pytest.raises(waves.DataError, match="annexbias_seq_gates.spice, which is missing"):
        model_params.extract(tmp_path / "run", "/h.spice", cells(tmp_path), 27, 1.2)


def test_extract_sequencer_outside_run(tmp_path, fake_ngspice, project):
    answers = json.loads(json.dumps(ANSWERS))
    answers["model_seq.sp"]["run_min"] = 0.02
    fake_ngspice(answers)
    with pytest.raises(waves.DataError, match="sequencer's RUN is not high"):
        model_params.extract(tmp_path / "run", "/h.spice", cells(tmp_path), 27, 1.2)


def test_extract_garbled_sequencer_current(tmp_path, fake_ngspice, project):
    answers = json.loads(json.dumps(ANSWERS))
    answers["model_seq.sp"]["i_seq"] = "2.4x-07"
    fake_ngspice(answers)
    with pytest.raises(waves.DataError, match="model_seq.sp: i_seq is not a number"):
        model_params.extract(tmp_path / "run", "/h.spice", cells(tmp_path), 27, 1.2)


def test_extract_missing_value(tmp_path, fake_ngspice, project):
    answers = json.loads(json.dumps(ANSWERS))
    del answers["model_ref.sp"]["rise_63"]
    fake_ngspice(answers)
    with pytest.raises(waves.DataError, match="model_ref.sp: no value for rise_63"):
        model_params.extract(tmp_path / "run", "/h.spice", cells(tmp_path), 27, 1.2)


def test_extract_simulator_fails(tmp_path, fake_ngspice, project):
    fake_ngspice(ANSWERS, status=1)
    with pytest.raises(waves.DataError, match="model_seq.sp: ngspice exit code 1"):
        model_params.extract(tmp_path / "run", "/h.spice", cells(tmp_path), 27, 1.2)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line(tmp_path, fake_ngspice, project, monkeypatch, capsys):
    # In this process, so that the stand-in project holds
    fake_ngspice(ANSWERS)
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.32")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert waves.run(model_params.main) == 0
    output = capsys.readouterr().out
    assert "n_ng = 3\n" in output
    assert "c_ng_pf = 1.5\n" in output
    assert "i_awake_ua = 5.8\n" in output


def test_command_line_without_supply(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert_fails(run_post("model_params.py", tmp_path, vdd=None), "SIGNOFF_VDD is not a supply")


def test_command_line_without_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert_fails(run_post("model_params.py", tmp_path), "SIGNOFF_HEADER is not set")


def test_command_line_garbled_temperature(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        (tmp_path / f"{name}.spice").write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(tmp_path / f"{name}.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "hot")
    assert_fails(run_post("model_params.py", tmp_path), "SIGNOFF_TEMP is not a temperature")
