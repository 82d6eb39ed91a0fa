"""Event and ramp measurements on ngspice wrdata files."""
import math
import os
import sys


class MeasureError(Exception):
    pass


def read_wrdata(path):
    # wrdata with wr_singlescale and wr_vecnames: one header line, then numbers
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no waveform")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(data, name):
    for key in data:
        if key.lower() == name.lower():
            return data[key]
    raise MeasureError(f"no vector {name} in the waveform")


def rising_edges(time, value, threshold, start=0.0, stop=math.inf):
    edges = []
    for i in range(1, len(time)):
        if time[i] <= start or time[i - 1] >= stop:
            continue
        if value[i - 1] < threshold <= value[i]:
            fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1])
            crossing = time[i - 1] + fraction * (time[i] - time[i - 1])
            if start <= crossing <= stop:
                edges.append(crossing)
    return edges


def periods(edges, discard=1, need=5):
    kept = edges[discard:]
    if len(kept) < need + 1:
        raise MeasureError(f"{len(edges)} events found, {need + 1 + discard} needed")
    return [b - a for a, b in zip(kept, kept[1:])][:need]


def charge_errors_pct(period_list, current, nominal):
    if current <= 0 or nominal <= 0:
        raise MeasureError("current and nominal charge must be positive")
    return [100.0 * (current * period / nominal - 1.0) for period in period_list]


def worst_abs(values):
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values, key=abs)


def slope(time, value, start, stop):
    # least-squares slope over a window
    points = [(t, v) for t, v in zip(time, value) if start <= t <= stop]
    if len(points) < 3:
        raise MeasureError(f"fewer than 3 points between {start} and {stop}")
    count = len(points)
    mean_t = sum(p[0] for p in points) / count
    mean_v = sum(p[1] for p in points) / count
    num = sum((t - mean_t) * (v - mean_v) for t, v in points)
    den = sum((t - mean_t) ** 2 for t, _ in points)
    if den == 0:
        raise MeasureError("window has no time span")
    return num / den


def average(time, value, start, stop):
    # trapezoidal mean over a window
    total = 0.0
    span = 0.0
    for i in range(1, len(time)):
        a, b = max(time[i - 1], start), min(time[i], stop)
        if b <= a:
            continue
        def at(x):
            fraction = (x - time[i - 1]) / (time[i] - time[i - 1])
            return value[i - 1] + fraction * (value[i] - value[i - 1])
        total += 0.5 * (at(a) + at(b)) * (b - a)
        span += b - a
    if span < 0.99 * (stop - start):
        raise MeasureError(f"waveform does not cover {start} to {stop}")
    return total / span


def report(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise MeasureError(f"{name} is not set")
    try:
        return float(value)
    except ValueError:
        raise MeasureError(f"{name} = {value!r} is not a number")
