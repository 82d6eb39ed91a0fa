"""Range choice and reported rate of whole-converter runs with the clock running and FORCE low."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# reported charge per event on EVT, by RANGE (0 for range 1)
CHARGE = {0: 100e-15, 1: 10e-12}

# input schedules of bench/autorange_up.sp and bench/autorange_step.sp:
# (start, current, range expected by the end of the stretch)
SCHEDULES = {
    "up": [(0.0, 0.9e-6, 1)],
    "step": [(0.0, 1e-6, 1), (62e-6, 30e-9, 0), (250e-6, 1e-6, 1)],
}


def stretches(schedule, release, end):
    bounds = [max(start, release) for start, _, _ in schedule] + [end]
    return [(bounds[k], bounds[k + 1], current, expected)
            for k, (_, current, expected) in enumerate(schedule)]


def level_at(time, value, at):
    for k in range(1, len(time)):
        if time[k] >= at:
            return value[k]
    raise evmeas.MeasureError(f"no sample after {at:.4g} s")


def judge(time, evt, rng, threshold, stretch):
    start, stop, current, expected = stretch
    # RANGE leaves with EVT, so it is read inside the one-clock pulse
    edges = evmeas.rising_edges(time, evt, threshold, start, stop)
    ranged = [(t, int(level_at(time, rng, t + 50e-9) > threshold)) for t in edges]
    if int(level_at(time, rng, stop - 1e-9) > threshold) != expected:
        raise evmeas.MeasureError(f"RANGE is not {expected} at {stop:.4g} s")
    own = [t for t, r in ranged if r == expected]
    if len(own) < 3:
        raise evmeas.MeasureError(f"{len(own)} events in range {expected + 1} "
                                  f"between {start:.4g} and {stop:.4g} s, 3 needed")

    # the interval up to the first event in the new range is its first period, not judged
    rate = (len(own) - 1) / (own[-1] - own[0])
    period = CHARGE[expected] / current
    gaps = [b - a for a, b in zip(own, own[1:])]
    return {
        "first_us": (own[0] - start) * 1e6,
        "err_pct": 100.0 * (rate * CHARGE[expected] / current - 1.0),
        "gap_ratio": max(gaps) / period,
    }


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in SCHEDULES:
        raise evmeas.MeasureError(f"usage: autorange_post.py {'|'.join(SCHEDULES)}")
    name = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, f"autorange_{name}.dat"), 1)
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDDD")
    time = evmeas.column(data, "time")
    evt = evmeas.column(data, "v(evt)")
    rng = evmeas.column(data, "v(range)")

    figures = []
    for k, stretch in enumerate(stretches(SCHEDULES[name], *segments[0]), start=1):
        for key, value in judge(time, evt, rng, threshold, stretch).items():
            figures.append((f"s{k}_{key}", value))
    evmeas.report_all(figures)


if __name__ == "__main__":
    evmeas.main_guard(main)
