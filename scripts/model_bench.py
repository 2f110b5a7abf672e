#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  model wake-up against transistors, duty-cycle supply
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_params
import post_wake
import waves

ROOT = model_params.ROOT
BENCHES = model_params.BENCHES
WRAPPER = ROOT / "model" / "annexbias_model.spice"
OSDI = ROOT / "build" / "model" / "annexbias_model.osdi"
LIMITS = ROOT / "signoff" / "annexbias.limits.toml"
CONFIGURATION = ROOT / "signoff" / "annexbias.toml"
KIT_INIT = Path("ihp-sg13g2/libs.tech/ngspice/.spiceinit")
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

ANALOG = "annexbias_analog"
COLUMNS = ["sleep", "bg"] + [f"iout{channel}" for channel in range(post_wake.CHANNELS)]

WAKE_RATE = 100
DUTY_POINTS = [1, 2, 5, 10, 20, 50, 100]
DUTY_HEADER = "duty_pct,wake_hz,avg_supply_ua"
DUTY_COLUMNS = COLUMNS + ["ivdd"]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def ports(text, name):
    lines, start, end = model_params.subckt_span(text, name)
    block = re.sub(r"\n\s*\+", " ", "\n".join(lines[start:end]))
    return [port.upper() for port in block.split("\n", 1)[0].split()[2:]]


def with_model(text, wrapper=WRAPPER):
    # The transistor level of the analog macro is cut out and the model's
    # subcircuit of the same name and ports is put in its place.
    model = model_params.expand(wrapper)
    if ports(model, ANALOG) != ports(text, ANALOG):
        raise waves.DataError(f"the model's ports {' '.join(ports(model, ANALOG))} differ from "
                              f"{' '.join(ports(text, ANALOG))}")
    lines, start, end = model_params.subckt_span(text, ANALOG)
    return "\n".join(lines[:start] + [model] + lines[end + 1:])


def run_wake(template, folder, header, netlist, parameters=None, data="wake.txt",
             columns=COLUMNS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    edit = with_model if parameters is not None else None
    deck = model_params.write_deck(template, folder, header, netlist, parameters or {},
                                   edit=edit)
    (folder / data).unlink(missing_ok=True)
    model_params.simulate(deck)
    return waves.read_wrdata(folder / data, columns)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def wake_figures(data, vdd, what):
    result = post_wake.measure(data, vdd)
    if not result["woke"]:
        raise waves.DataError(f"{what}: an output never settled after a release of sleep")
    if not result["bg_rose"]:
        raise waves.DataError(f"{what}: bias-good never rose after a release of sleep")
    return result


def compare(model, transistor):
    if transistor["t_wake_us"] <= 0:
        raise waves.DataError("transistor wake-up time is not positive")
    error = abs(model["t_wake_us"] - transistor["t_wake_us"]) / transistor["t_wake_us"] * 100
    return {
        "t_wake_model_us":      model["t_wake_us"],
        "t_wake_transistor_us": transistor["t_wake_us"],
        "wake_err_pct":         error,
        "t_bg_model_us":        model["t_bg_us"],
        "t_bg_transistor_us":   transistor["t_bg_us"],
    }


def cycle_wake_times(data, vdd):
    # Wake-up time of every release of sleep, worst channel, None for a cycle
    # in which an output never came up
    cycles = []
    for event, end in post_wake.releases(data, vdd):
        times = post_wake.channel_settling(data, event, end)
        cycles.append(None if None in times else max(times) * 1e6)
    return cycles


def cycle_charges(data, vdd):
    # Each full cycle from a release of sleep to the next, with its awake and
    # sleep spans, their settled supply currents and the charge drawn
    if "ivdd" not in data:
        raise waves.DataError("the record holds no supply current")
    time, current = data["time"], data["ivdd"]
    entries, releases = waves.edges(time, data["sleep"], vdd / 2)
    cycles = []
    for start, end in zip(releases, releases[1:]):
        inside = [entry for entry in entries if start < entry < end]
        if len(inside) != 1:
            raise waves.DataError(f"{len(inside)} entries into sleep between the releases "
                                  f"at {start * 1e6:.6g} and {end * 1e6:.6g} us")
        entry = inside[0]
        cycle = {
            "t_awake": entry - start,
            "t_sleep": end - entry,
            "i_awake": waves.final_value(time, current, start, entry),
            "i_sleep": waves.final_value(time, current, entry, end),
            "charge":  waves.integral(time, current, start, end),
        }
        if not math.isfinite(cycle["charge"]):
            raise waves.DataError(f"cycle at {start * 1e6:.6g} us: charge is not a number")
        if cycle["i_sleep"] < 0 or not cycle["i_awake"] > cycle["i_sleep"]:
            raise waves.DataError(f"cycle at {start * 1e6:.6g} us: awake current "
                                  f"{cycle['i_awake']:.6g} A and sleep current "
                                  f"{cycle['i_sleep']:.6g} A are not ordered")
        cycles.append(cycle)
    if not cycles:
        raise waves.DataError("no full sleep and wake cycle in the record")
    return cycles


def wake_charge(cycle):
    # Charge of the wake and sleep-entry transients above the settled currents
    return (cycle["charge"] - cycle["i_awake"] * cycle["t_awake"]
            - cycle["i_sleep"] * cycle["t_sleep"])


def average_current(cycle, duty_pct, rate=WAKE_RATE):
    # One wake in each period. The simulated cycle's charge is kept and its
    # awake and sleep spans are stretched to the duty's at their settled
    # currents, so the transients count once a period. At 100% the macro
    # never sleeps or wakes.
    if not 0 < duty_pct <= 100:
        raise waves.DataError(f"duty cycle {duty_pct}% is not in (0, 100]")
    if duty_pct == 100:
        return cycle["i_awake"]
    period = 1 / rate
    awake = period * duty_pct / 100
    asleep = period - awake
    if awake < cycle["t_awake"] or asleep < cycle["t_sleep"]:
        raise waves.DataError(f"{duty_pct}% at {rate:g} Hz is shorter than the simulated "
                              f"cycle's {cycle['t_awake'] * 1e6:.6g} us awake and "
                              f"{cycle['t_sleep'] * 1e6:.6g} us asleep")
    total = (cycle["charge"] + cycle["i_awake"] * (awake - cycle["t_awake"])
             + cycle["i_sleep"] * (asleep - cycle["t_sleep"]))
    return total / period


def duty_table(cycles, points=DUTY_POINTS, rate=WAKE_RATE):
    # Mean over the simulated cycles at each duty cycle
    return [(duty_pct, rate, float(np.mean([average_current(cycle, duty_pct, rate)
                                            for cycle in cycles])))
            for duty_pct in points]


def write_duty(path, table):
    lines = [DUTY_HEADER]
    lines += [f"{duty_pct:g},{rate:g},{current * 1e6:.6g}" for duty_pct, rate, current in table]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model bench
# ------------------------------------------------------------------------------

def bench():
    folder, vdd = waves.environment()
    folder = Path(folder).resolve()
    header, netlist = model_params.corner_files()

    # The transistors' wake needs no parameter, so it runs beside the extraction.
    with ThreadPoolExecutor(1) as pool:
        transistor = pool.submit(run_wake, BENCHES / "wake.sp", folder / "transistor_wake",
                                 header, netlist)
        parameters = model_params.extract(folder, header, netlist, model_params.temperature(),
                                          vdd)
        model = run_wake(BENCHES / "wake.sp", folder / "model_wake", header, netlist, parameters)
    transistor = transistor.result()

    figures = compare(wake_figures(model, vdd, "model"),
                      wake_figures(transistor, vdd, "transistors"))
    return figures | model_params.figures(parameters)


# ------------------------------------------------------------------------------
# Duty-cycle record
# ------------------------------------------------------------------------------

def corner(name):
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle).get("corner", [])}
    if name not in corners:
        raise waves.DataError(f"no corner {name} in {LIMITS.name}: {', '.join(corners)}")
    return corners[name]


def write_header(path, entry):
    with open(CONFIGURATION, "rb") as handle:
        options = tomllib.load(handle).get("spice", {}).get("options", "")
    models = model_params.kit_root() / MODELS
    lines = [
        f"* {entry['name']} corner",
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
        f".lib {models}/cornerMOShv.lib mos_{entry['process']}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{entry['process']}",
        f".options {options}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    Path(path).write_text("\n".join(lines) + "\n")


def write_init(folder):
    if not OSDI.is_file():
        raise waves.DataError(f"{OSDI} is missing, run make model")
    text = (model_params.kit_root() / KIT_INIT).read_text()
    text += f"set num_threads=1\nosdi '{OSDI}'\n"
    (Path(folder) / ".spiceinit").write_text(text)


def duty(corner_name, folder, netlist):
    started = time.monotonic()
    folder = Path(folder).resolve()
    init = folder / "init"
    init.mkdir(parents=True, exist_ok=True)

    entry = corner(corner_name)
    header = folder / "header.spice"
    write_header(header, entry)
    write_init(init)
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise waves.DataError(f"cannot read {netlist}")

    table_path = folder / "duty.csv"
    table_path.unlink(missing_ok=True)
    parameters = model_params.extract(folder, header, netlist, float(entry["temp"]),
                                      float(entry["vdd"]))
    data = run_wake(BENCHES / "model_duty.sp", folder / "duty", header, netlist, parameters,
                    columns=DUTY_COLUMNS)
    wakes = cycle_wake_times(data, float(entry["vdd"]))
    cycles = cycle_charges(data, float(entry["vdd"]))

    print(f"{'cycle':>5}  {'t_wake_us':>10}  {'q_wake_pc':>10}")
    for number, wake in enumerate(wakes, start=1):
        line = f"{number:5d}  " + ("never woke" if wake is None else f"{wake:10.4f}")
        if number <= len(cycles):
            line += f"  {wake_charge(cycles[number - 1]) * 1e12:10.4f}"
        print(line)
    woke = [wake for wake in wakes if wake is not None]
    figures = {"cycles": len(wakes), "failed_cycles": len(wakes) - len(woke)}
    if woke:
        figures |= {"t_wake_min_us": min(woke), "t_wake_max_us": max(woke)}
    figures |= {
        "i_awake_ua":  float(np.mean([cycle["i_awake"] for cycle in cycles])) * 1e6,
        "i_sleep_na":  float(np.mean([cycle["i_sleep"] for cycle in cycles])) * 1e9,
        "q_wake_pc":   float(np.mean([wake_charge(cycle) for cycle in cycles])) * 1e12,
        "run_time_s":  time.monotonic() - started,
    }
    waves.report(figures)
    if len(woke) != len(wakes):
        raise waves.DataError(f"{len(wakes) - len(woke)} cycles never woke")

    table = duty_table(cycles)
    write_duty(table_path, table)
    print(f"{'duty_pct':>8}  {'wake_hz':>7}  {'avg_supply_ua':>13}")
    for duty_pct, rate, current in table:
        print(f"{duty_pct:8g}  {rate:7g}  {current * 1e6:13.6g}")
    return {}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="model wake-up against the transistors")
    parser.add_argument("--duty", action="store_true", help="long sleep and wake record on the model")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/model/duty")
    parser.add_argument("--netlist", default="build/model/duty/cells.spice")
    arguments = parser.parse_args()
    if arguments.duty:
        return waves.run(lambda: duty(arguments.corner, arguments.folder, arguments.netlist))
    return waves.run(bench)


if __name__ == "__main__":
    sys.exit(main())
