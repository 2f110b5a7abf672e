# ------------------------------------------------------------------------------
# waves.py  wrdata reader and transient measurements
# ------------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np

FINAL_WINDOW = 5e-6
MIN_ROWS = 10

# Edges of one stimulus closer than this are one event, because the bench
# raises several pins from the same source time.
EVENT_MERGE = 100e-9

NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


class DataError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_wrdata(path, columns=(), min_rows=MIN_ROWS, scale="time"):
    # The first column is the analysis's scale: time, or a DC sweep's own
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None

    lines = [line for line in lines if line.strip()]
    if not lines:
        raise DataError(f"{path} is empty")

    names = lines[0].split()
    if names[0] != scale:
        raise DataError(f"{path}: first column is '{names[0]}', not {scale}")
    if len(set(names)) != len(names):
        raise DataError(f"{path}: repeated column name in header")
    missing = [name for name in columns if name not in names]
    if missing:
        raise DataError(f"{path}: missing column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path} line {number}: {len(fields)} values, "
                            f"expected {len(names)}")
        for field in fields:
            if not NUMBER.match(field):
                raise DataError(f"{path} line {number}: not a number '{field}'")
        rows.append([float(field) for field in fields])

    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: value out of range")

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        raise DataError(f"{path} line {row}: {scale} does not increase")

    return {name: table[:, index] for index, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def edges(time, values, threshold):
    above = values > threshold
    change = np.nonzero(above[1:] != above[:-1])[0]
    rising, falling = [], []
    for index in change:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossing = t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)
        (rising if above[index + 1] else falling).append(float(crossing))
    return rising, falling


def merge_events(times, tolerance=EVENT_MERGE):
    events = []
    for time in sorted(times):
        if not events or time - events[-1] > tolerance:
            events.append(time)
    return events


def event_of(time, events, tolerance=EVENT_MERGE):
    for event in events:
        if event <= time <= event + tolerance:
            return event
    raise DataError(f"edge at {time:.6g} s belongs to no event")


def intervals(time, events):
    bounds = [float(time[0])] + list(events) + [float(time[-1])]
    return list(zip(bounds[:-1], bounds[1:]))


def span_after(edge, events, spans):
    return spans[events.index(event_of(edge, events)) + 1]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def segment(time, values, start, end):
    # The end is held at the last sample before it, because a sample after an
    # event already belongs to the next interval.
    inside = (time > start) & (time < end)
    first = np.interp(start, time, values)
    last = values[max(int(np.searchsorted(time, end, side="right")) - 1, 0)]
    t = np.concatenate(([start], time[inside], [end]))
    v = np.concatenate(([first], values[inside], [last]))
    return t, v


def integral(time, values, start, end):
    t, v = segment(time, values, start, end)
    return float(np.sum((v[1:] + v[:-1]) / 2 * np.diff(t)))


def final_value(time, values, start, end, window=FINAL_WINDOW):
    if end - start < window * (1 - 1e-9):
        raise DataError(f"interval {start * 1e6:.6g} to {end * 1e6:.6g} us "
                        f"is shorter than the {window * 1e6:.6g} us final window")
    return integral(time, values, end - window, end) / window


def settling_time(time, values, event, end, final, band):
    t, v = segment(time, values, event, end)
    deviation = v - final
    outside = np.nonzero(np.abs(deviation) > band)[0]
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if last == len(t) - 1:
        return end - event
    edge = math.copysign(band, deviation[last])
    fraction = (deviation[last] - edge) / (deviation[last] - deviation[last + 1])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - event)


def peak_disturbance(time, values, start, end, final):
    if final == 0:
        raise DataError("peak disturbance against a final value of zero")
    t, v = segment(time, values, start, end)
    return float(np.max(np.abs(v - final)) / abs(final) * 100)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def environment():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    text = os.environ.get("SIGNOFF_VDD", "")
    if not NUMBER.match(text.strip()) or float(text) <= 0:
        raise DataError(f"SIGNOFF_VDD is not a supply voltage: '{text}'")
    return folder, float(text)


def report(figures):
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.6g}")


def run(measure):
    try:
        report(measure())
    except DataError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        return 1
    return 0
