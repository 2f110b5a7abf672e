# ------------------------------------------------------------------------------
# conftest.py  shared helpers for the measurement tests
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

VDD = 1.2


def timebase(end, step=10e-9):
    return np.linspace(0, end, int(round(end / step)) + 1)


def write_wrdata(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")


def garble(path, row):
    # Spoils one number of a written row, so that it no longer parses.
    lines = path.read_text().splitlines()
    lines[row] = lines[row].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def pulse(time, level, edges, start_high=False, edge=20e-9):
    # Each edge toggles the level, crossing its midpoint exactly at the
    # given time.
    points_t, points_v = [time[0]], [level if start_high else 0.0]
    high = start_high
    for at in edges:
        points_t += [at - edge / 2, at + edge / 2]
        points_v += [points_v[-1], 0.0 if high else level]
        high = not high
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return np.interp(time, points_t, points_v)


def run_post(script, folder, vdd=VDD, args=()):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = str(vdd)
    return subprocess.run([sys.executable, str(ROOT / "scripts" / script), *args],
                          env=environment, cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def assert_fails(result, reason):
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1
    assert reason in result.stderr
