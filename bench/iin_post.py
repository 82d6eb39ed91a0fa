"""IIN against VREFL at one current in range 1 and three in range 2."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# read windows in the order of the deck: name and range
POINTS = [("r1_10n_mv", 1), ("r2_64n_mv", 2), ("r2_1u_mv", 2), ("r2_10u_mv", 2)]

# a range-2 window whose halves differ by more than this has not settled
SETTLED_MV = 0.5


def windows(time, marker):
    starts = evmeas.rising_edges(time, marker, 0.5)
    stops = evmeas.falling_edges(time, marker, 0.5)
    if len(starts) != len(POINTS) or len(stops) != len(POINTS):
        raise evmeas.MeasureError(f"{len(starts)} read windows opened and {len(stops)} closed, "
                                  f"{len(POINTS)} expected")
    pairs = list(zip(starts, stops))
    if any(stop <= start for start, stop in pairs):
        raise evmeas.MeasureError("a read window closes before it opens")
    return pairs


def check_range(time, steer, threshold, start, stop, expected):
    levels = [v for t, v in zip(time, steer) if start <= t <= stop]
    if not levels:
        raise evmeas.MeasureError(f"no points between {start} and {stop}")
    if expected == 2 and min(levels) < threshold:
        raise evmeas.MeasureError(f"T2 opens inside the range-2 window at {start:.4g} s")
    if expected == 1 and max(levels) > threshold:
        raise evmeas.MeasureError(f"T2 closes inside the range-1 window at {start:.4g} s")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "iin.dat"), 1)
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    time = evmeas.column(data, "time")
    iin = evmeas.column(data, "v(iin)")
    vrefl = evmeas.column(data, "v(vrefl)")
    steer = evmeas.column(data, "v(xdut.t23)")
    marker = evmeas.column(data, "v(window)")
    offset = [a - b for a, b in zip(iin, vrefl)]
    release = segments[0][0]

    figures = []
    drift = []
    for (name, expected), (start, stop) in zip(POINTS, windows(time, marker)):
        if start < release:
            raise evmeas.MeasureError(f"read window at {start:.4g} s opens before the release")
        check_range(time, steer, threshold, start, stop, expected)
        middle = 0.5 * (start + stop)
        if expected == 2:
            first = evmeas.average(time, offset, start, middle)
            second = evmeas.average(time, offset, middle, stop)
            drift.append(abs(second - first))
            if abs(second - first) > 1e-3 * SETTLED_MV:
                raise evmeas.MeasureError(f"{name}: IIN moved {1e3 * (second - first):.3g} mV "
                                          "across its window, the cg loop has not settled")
        figures.append((name, 1e3 * evmeas.average(time, offset, start, stop)))

    worst = evmeas.worst_abs([value for _, value in figures])
    evmeas.report_all(figures + [("drift_mv", 1e3 * max(drift)), ("offset_mv", abs(worst))])


if __name__ == "__main__":
    evmeas.main_guard(main)
