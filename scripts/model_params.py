#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_params.py  model parameters from block simulations
# ------------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import waves

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
TOP = ROOT / "spice" / "annexbias.spice"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# The slope factor is fitted from 75% to all of the line current, the span
# that holds the bias-good threshold. model_line.sp measures at the same point.
SLOPE_FRACTION = 0.75

INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)['"]?\s*$""", re.I)
KIT = re.compile(r"^\$PDK_ROOT\b|^\$\{PDK_ROOT\}")
RESULT = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
FAILURE = re.compile(r"^[ \t]*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                     r"no such vector|unable to open|failed!|interrupted due to error",
                     re.I | re.M)
SUFFIXES = [("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
            ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15)]

# ngspice runs at once during the extraction. The sign-off counts the bench
# as one run, so its simulations yield to the others on a busy machine.
BLOCK_RUNS = 4
NICE = 5

# Model parameter, printed name and scale
PARAMETERS = [
    ("iref",    "iref_ua",    1e6),
    ("t_start", "t_start_us", 1e6),
    ("tau_ref", "tau_ref_us", 1e6),
    ("c_ng",    "c_ng_pf",    1e12),
    ("n_ng",    "n_ng",       1),
    ("v_ng",    "v_ng_mv",    1e3),
    ("k_out",   "k_out",      1),
    ("v_knee",  "v_knee_mv",  1e3),
    ("f_bg",    "f_bg",       1),
    ("tau_bg",  "tau_bg_us",  1e6),
    ("i_sleep", "i_sleep_na", 1e9),
    ("i_awake", "i_awake_ua", 1e6),
]

# The awake current may move by this much from one 5 us mean to the next.
SETTLED = 0.005


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def spice_number(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)", text.strip())
    if not match:
        raise waves.DataError(f"not a SPICE value '{text}'")
    value, unit = float(match[1]), match[2].lower()
    for suffix, scale in SUFFIXES:
        if unit.startswith(suffix):
            return value * scale
    return value


def kit_root():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise waves.DataError("PDK_ROOT is not set")
    return Path(kit)


def expand(path, root=ROOT, parents=()):
    # Includes of project files are read in, with $ROOT written out, so a deck
    # runs from any folder. An include of a kit file stays an include.
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise waves.DataError(f"cannot read {path}: {error.strerror}") from None
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(root), text)

    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        kit = KIT.match(match[1])
        if kit:
            other = kit_root() / match[1][kit.end():].lstrip("/")
        else:
            other = path.parent / match[1]
        if not other.is_file():
            raise waves.DataError(f"{path} includes {other}, which is missing")
        if kit:
            lines.append(f'.include "{other}"')
        elif other.resolve() in parents:
            raise waves.DataError(f"{path} includes {other} within itself")
        else:
            lines.append(expand(other, root, parents + (path.resolve(),)))
    return "\n".join(lines)


def subckt_span(text, name):
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(name)}(\s|$)", line, re.I)), None)
    if start is None:
        raise waves.DataError(f"no subcircuit {name}")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\s*\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise waves.DataError(f"subcircuit {name} has no .ends")
    return lines, start, end


def subckt_names(text):
    return {match[1].lower() for match in re.finditer(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}


def drop_subckts(text, names):
    # A cell that the netlist brings, such as the extracted core, replaces the
    # deck's own copy of it.
    kept = []
    skipping = False
    for line in text.splitlines():
        fields = line.split()
        if not skipping and len(fields) >= 2 and fields[0].lower() == ".subckt" \
                and fields[1].lower() in names:
            skipping = True
        elif skipping and fields and fields[0].lower() == ".ends":
            skipping = False
            continue
        if not skipping:
            kept.append(line)
    if skipping:
        raise waves.DataError("a subcircuit that the netlist replaces has no .ends")
    return "\n".join(kept)


def write_deck(template, folder, header, netlist, parameters=(), name=None, edit=None):
    text = expand(template)
    if edit:
        text = edit(text)
    try:
        supplied = subckt_names(Path(netlist).read_text())
    except OSError as error:
        raise waves.DataError(f"cannot read {netlist}: {error.strerror}") from None
    text = drop_subckts(text, supplied)
    title, _, body = text.partition("\n")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {key}={value:.8g}" for key, value in dict(parameters).items()]
    deck = Path(folder) / (name or Path(template).name)
    deck.write_text("\n".join(lines) + "\n" + body + "\n")
    return deck


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def check_log(text, what):
    failure = FAILURE.search(text)
    if failure:
        # "Error on line N:" names its cause on the lines that follow
        lines = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n")
        message = lines[0].strip()
        if message.endswith(":"):
            message += " " + " ".join(line.strip() for line in lines[1:3] if line.strip())
        raise waves.DataError(f"{what}: {message}")


def simulate(deck):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as handle:
        done = subprocess.run(["nice", "-n", str(NICE), "ngspice", "-b", deck.name],
                              cwd=deck.parent, env=environment,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    check_log(text, deck.name)
    if done.returncode != 0:
        raise waves.DataError(f"{deck.name}: ngspice exit code {done.returncode}, see {log}")
    return text


def results(text, names, what):
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line)
        if match:
            found[match[1].lower()] = match[2]
    values = {}
    for name in names:
        if name not in found:
            raise waves.DataError(f"{what}: no value for {name}")
        if not waves.NUMBER.match(found[name]) or not math.isfinite(float(found[name])):
            raise waves.DataError(f"{what}: {name} is not a number '{found[name]}'")
        values[name] = float(found[name])
    return values


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + ZERO_CELSIUS) / CHARGE


def derive(line, charge, reference, comparator, sleep, awake, celsius):
    if not line["v_ng"] > line["v_75"]:
        raise waves.DataError(f"gate line at 75% ({line['v_75']:.4g} V) is not below "
                              f"its working voltage ({line['v_ng']:.4g} V)")
    slope = (line["v_ng"] - line["v_75"]) / (thermal_voltage(celsius) * math.log(1 / SLOPE_FRACTION))

    # A dead time and then a first-order rise, fitted at 10% and 63%
    tenth = math.log(10 / 9)
    tau_ref = (reference["rise_63"] - reference["rise_10"]) / (1 - tenth)
    t_start = reference["rise_10"] - tenth * tau_ref

    parameters = {
        "iref":    reference["i_ref"],
        "t_start": t_start,
        "tau_ref": tau_ref,
        "c_ng":    charge["q_line"] / line["v_ng"],
        "n_ng":    slope,
        "v_ng":    line["v_ng"],
        "k_out":   line["k_out"],
        "v_knee":  line["v_90"] / math.sqrt(math.log(10)),
        "f_bg":    line["f_bg"],
        "tau_bg":  comparator["t_bg"] / math.log(2),
        "i_sleep": sleep["i_sleep"],
        "i_awake": awake["i_awake"],
    }

    for name, value in parameters.items():
        if name not in ("t_start", "i_sleep") and not value > 0:
            raise waves.DataError(f"{name} is not positive: {value:.6g}")
    for name in ("t_start", "i_sleep"):
        if parameters[name] < 0:
            raise waves.DataError(f"{name} is negative: {parameters[name]:.6g}")
    if not 1 <= parameters["n_ng"] < 10:
        raise waves.DataError(f"slope factor out of range: {parameters['n_ng']:.6g}")
    if not 0 < parameters["f_bg"] < 1:
        raise waves.DataError(f"bias-good threshold out of range: {parameters['f_bg']:.6g}")
    if not parameters["i_awake"] > parameters["i_sleep"]:
        raise waves.DataError(f"awake current {parameters['i_awake']:.6g} A is not above "
                              f"the sleep current {parameters['i_sleep']:.6g} A")
    return parameters


# Awake supply current with all channels on, as the supply bench defines it:
# the VDD current of the macro with its synthesised sequencer, less the four
# output currents. That bench runs the kit cells from their own power-up for
# 30 us, too long here, so the figure is the sum of two shorter runs.
# model_awake.sp holds the analog macro, ab_power and the d_cosim sequencer,
# whose bridges draw nothing, and gives all of the figure but the sequencer's
# cells. model_seq.sp gives those cells' current in RUN, clocked at 1 MHz, on
# an ideal VSEQ. In the macro that current reaches VDD through ab_power's
# header.
def awake_current(macro, sequencer, vdd):
    if not macro["bgood_min"] > vdd / 2:
        raise waves.DataError("BGOOD is not high while the awake current is averaged")
    for name, pin in (("dum_min", "DUM_ON"), ("run_min", "RUN"), ("good_min", "BGOOD")):
        if not sequencer[name] > vdd / 2:
            raise waves.DataError(f"the sequencer's {pin} is not high while its current "
                                  f"is averaged")
    if not macro["i_macro"] > 0:
        raise waves.DataError(f"macro current awake is not positive: {macro['i_macro']:.6g} A")
    change = abs(macro["i_macro"] - macro["i_settle"]) / macro["i_macro"]
    if change > SETTLED:
        raise waves.DataError(f"macro current awake moved by {change * 100:.3g}% over its "
                              f"last 10 us, so it has not settled")
    if sequencer["i_seq"] < 0:
        raise waves.DataError(f"sequencer current is negative: {sequencer['i_seq']:.6g} A")
    return {"i_awake": macro["i_macro"] + sequencer["i_seq"]}


def step_voltage(line):
    # Gate voltage of a line current halfway between the bias-good threshold
    # and the full current, on the same exponential law as the model
    slope = (line["v_ng"] - line["v_75"]) / math.log(1 / SLOPE_FRACTION)
    return line["v_ng"] + slope * math.log((1 + line["f_bg"]) / 2)


def extract(folder, header, netlist, celsius, vdd):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    def run(name, parameters, names):
        deck = write_deck(BENCHES / f"{name}.sp", folder, header, netlist, parameters)
        return results(simulate(deck), names, deck.name)

    # The line's operating point feeds three of the runs, which follow it in
    # one lane. The lanes run side by side, since a model fault reruns this
    # bench at every corner.
    def line_runs():
        line = run("model_line", {},
                   ["i_line", "v_ng", "v_nc", "i_bg", "v_ibg", "k_out", "v_75", "f_bg", "v_90"])
        charge = run("model_charge", {"v_ng": line["v_ng"]}, ["q_line"])
        reference = run("model_ref", {"v_ng": line["v_ng"], "v_ibg": line["v_ibg"]},
                        ["i_ref", "rise_10", "rise_63"])
        comparator = run("model_bgood", {"v_step": step_voltage(line), "v_nc": line["v_nc"],
                                         "i_bg": line["i_bg"]}, ["t_bg"])
        return line, charge, reference, comparator

    with ThreadPoolExecutor(BLOCK_RUNS) as pool:
        lanes = [pool.submit(run, "model_seq", {}, ["i_seq", "dum_min", "run_min", "good_min"]),
                 pool.submit(run, "model_awake", {}, ["i_macro", "i_settle", "bgood_min"]),
                 pool.submit(line_runs),
                 pool.submit(run, "model_sleep", {}, ["i_sleep"])]
    # Failures are reported in lane order, the gate-level run first.
    sequencer, macro, line_lane, sleep = [lane.result() for lane in lanes]
    line, charge, reference, comparator = line_lane
    awake = awake_current(macro, sequencer, vdd)
    return derive(line, charge, reference, comparator, sleep, awake, celsius)


def figures(parameters):
    return {printed: parameters[name] * scale for name, printed, scale in PARAMETERS}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def corner_files():
    files = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise waves.DataError(f"{variable} is not set")
        if not Path(value).is_file():
            raise waves.DataError(f"{variable} names no file: {value}")
        files.append(Path(value).resolve())
    return files


def temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    if not waves.NUMBER.match(text.strip()):
        raise waves.DataError(f"SIGNOFF_TEMP is not a temperature: '{text}'")
    return float(text)


def main():
    folder, vdd = waves.environment()
    header, netlist = corner_files()
    return figures(extract(Path(folder).resolve(), header, netlist, temperature(), vdd))


if __name__ == "__main__":
    sys.exit(waves.run(main))
