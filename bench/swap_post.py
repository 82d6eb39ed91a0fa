"""Time for S to come back within 1 mV of its level before each swap, in both ranges."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# bench/swapwave.sp: range 1 at 100 nA, range 2 at 10 uA, each window clear of its release and
# of the next reset, which opens at 25 us
WINDOWS = {"r1": (22e-6, 25e-6), "r2": (31e-6, 34e-6)}
BAND = 1e-3
BEFORE = (60e-9, 10e-9)
HORIZON = 800e-9


def recovery(time, s, edge, stop):
    # the last excursion beyond the band, measured from the swap's EV edge
    level = evmeas.average(time, s, edge - BEFORE[0], edge - BEFORE[1])
    outside = [t for t, v in zip(time, s) if edge <= t <= stop and abs(v - level) > BAND]
    if not outside:
        return 0.0
    if max(outside) >= stop - 1e-12:
        raise evmeas.MeasureError(f"S is not back within 1 mV by {stop - edge:.3g} s after the swap at {edge:.4g} s")
    return max(outside) - edge


def worst_recovery(time, s, event, threshold, window):
    start, stop = window
    edges = evmeas.rising_edges(time, event, threshold, start, stop)
    if len(edges) < 2:
        raise evmeas.MeasureError(f"{len(edges)} swaps between {start} and {stop}, expected at least 2")
    times = []
    # a swap counts only where its next swap, the window's end and the data's end leave room
    for edge, following in zip(edges, edges[1:] + [stop + HORIZON]):
        horizon = min(edge + HORIZON, following - BEFORE[0])
        if horizon <= edge or horizon > min(stop, time[-1]) or edge - BEFORE[0] < time[0]:
            continue
        times.append(recovery(time, s, edge, horizon))
    if not times:
        raise evmeas.MeasureError(f"no swap between {start} and {stop} leaves room to measure")
    return max(times)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = evmeas.read_wrdata(os.path.join(folder, "swapwave.dat"))
    time = evmeas.column(data, "time")
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    s = evmeas.column(data, "v(xdut.s)")
    event = evmeas.column(data, "v(xdut.ev)")
    figures = [(f"recovery_{name}_ns", 1e9 * worst_recovery(time, s, event, threshold, window))
               for name, window in WINDOWS.items()]
    evmeas.report_all(figures)


if __name__ == "__main__":
    evmeas.main_guard(main)
