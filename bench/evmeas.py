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


def falling_edges(time, value, threshold, start=0.0, stop=math.inf):
    return rising_edges(time, [-v for v in value], -threshold, start, stop)


def reset_segments(time, reset_n, threshold):
    # one segment from each release of an active-low reset to its next assertion
    releases = rising_edges(time, reset_n, threshold)
    holds = falling_edges(time, reset_n, threshold)
    segments = []
    for release in releases:
        later = [t for t in holds if t > release]
        segments.append((release, later[0] if later else time[-1]))
    return segments


def periods(edges, discard=1, need=5):
    kept = edges[discard:]
    if len(kept) < need + 1:
        raise MeasureError(f"{len(edges)} events found, {need + 1 + discard} needed")
    return [b - a for a, b in zip(kept, kept[1:])][:need]


def charge_errors_pct(period_list, current, nominal):
    if current <= 0 or nominal <= 0:
        raise MeasureError("current and nominal charge must be positive")
    return [100.0 * (current * period / nominal - 1.0) for period in period_list]


def mean_rate(period_list):
    if not period_list or min(period_list) <= 0:
        raise MeasureError("no positive periods to take a rate from")
    return len(period_list) / sum(period_list)


def ramp_reading(ramp_slope, reference_slope, reference_rate):
    # a ramp reads low by the OTA's finite gain while periods do not, so every ramp is
    # scaled by the ratio of periods to ramp at one reference current
    for value in (ramp_slope, reference_slope, reference_rate):
        if value is None or not math.isfinite(value):
            raise MeasureError("ramp reading from a value that is not a finite number")
    if reference_slope <= 0 or reference_rate <= 0:
        raise MeasureError("the reference ramp and rate must both be positive")
    return reference_rate * ramp_slope / reference_slope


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


def peak_deviation(time, value, reference, start, stop):
    deviations = [abs(v - r) for t, v, r in zip(time, value, reference) if start <= t <= stop]
    if len(deviations) < 2:
        raise MeasureError(f"fewer than 2 points between {start} and {stop}")
    return max(deviations)


def check_known(time, flag, threshold, start):
    # the co-simulated controller raises its flag while any output is unknown
    late = [t for t, v in zip(time, flag) if t > start and v > threshold]
    if late:
        raise MeasureError(f"the controller showed an unknown output at {late[0]:.4g} s")


def converter_run(path, segment_count):
    data = read_wrdata(path)
    time = column(data, "time")
    threshold = 0.5 * environment("SIGNOFF_VDDD")
    segments = reset_segments(time, column(data, "v(rst_n)"), threshold)
    if len(segments) != segment_count:
        raise MeasureError(f"{len(segments)} reset releases, expected {segment_count}")
    check_known(time, column(data, "v(xdut.xflag)"), threshold, segments[0][0])
    return data, segments


def segment_rate(time, event, threshold, segment, need=2, settle=0.0):
    # the time from a release to its first event is no whole period, so periods start at that
    # event, or at the first event after the settling time
    release, end = segment
    edges = rising_edges(time, event, threshold, release + settle, end)
    return mean_rate(periods(edges, discard=0, need=need))


def falling_ramp(time, out, event, threshold, segment, start, stop):
    release, end = segment
    if release + stop > end:
        raise MeasureError(f"ramp window ends {release + stop - end:.3g} s after its segment")
    if rising_edges(time, event, threshold, release, release + stop):
        raise MeasureError("an event falls inside the ramp window")
    return -slope(time, out, release + start, release + stop)


def report(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def report_all(figures):
    # nothing is printed unless every figure is a finite number
    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
    for name, value in figures:
        report(name, value)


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
