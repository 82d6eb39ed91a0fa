"""IIN excursion and the first range-2 period when the range is forced up and back down."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "frange.dat"), 1)
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    logic_threshold = 0.5 * evmeas.environment("SIGNOFF_VDDD")
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    iin = evmeas.column(data, "v(iin)")
    vrefl = evmeas.column(data, "v(vrefl)")
    frange = evmeas.column(data, "v(frange)")
    release, end = segments[0]

    ups = evmeas.rising_edges(time, frange, logic_threshold, release, end)
    downs = evmeas.falling_edges(time, frange, logic_threshold, release, end)
    if len(ups) != 1 or len(downs) != 1 or downs[0] < ups[0]:
        raise evmeas.MeasureError(f"FRANGE rose {len(ups)} and fell {len(downs)} times, once each expected")
    up, down = ups[0], downs[0]

    edges = evmeas.rising_edges(time, event, threshold, release, end)
    range2 = [t for t in edges if up < t < down]
    range1 = [t for t in edges if t > down]
    if len(range2) < 3:
        raise evmeas.MeasureError(f"{len(range2)} range-2 events before the down-switch, 3 needed")
    if not range1:
        raise evmeas.MeasureError("no range-1 event after the down-switch")

    # OUT restarts at the switch, so the first period runs from it; the third period
    # integrates on the same capacitor as the first
    first = range2[0] - up
    steady = range2[2] - range2[1]

    # each window ends at the next event, before its swap moves S as every ordinary swap does
    excursion_up = evmeas.peak_deviation(time, iin, vrefl, up, range2[0])
    excursion_down = evmeas.peak_deviation(time, iin, vrefl, down, range1[0])

    evmeas.report_all([
        ("iin_up_mv", 1e3 * excursion_up),
        ("iin_down_mv", 1e3 * excursion_down),
        ("iin_mv", 1e3 * max(excursion_up, excursion_down)),
        ("first_period_us", 1e6 * first),
        ("steady_period_us", 1e6 * steady),
        ("first_err_pct", abs(100.0 * (first / steady - 1.0))),
    ])


if __name__ == "__main__":
    evmeas.main_guard(main)
