"""Charge per event of the conv bench, both ranges."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# segments of bench/conv.sp in run order: input current and nominal input charge per event
SEGMENTS = [(10e-9, 100e-15), (1e-6, 10e-12)]


def errors(time, event, phase, segment, threshold, current, nominal):
    # the time from the release to the first event is no whole period; the two measured
    # periods fall on the two capacitors of the pair
    edges = evmeas.rising_edges(time, event, threshold, *segment)
    period_list = evmeas.periods(edges, discard=0, need=2)

    # the pair must alternate: phase flips once per event
    flips = evmeas.rising_edges(time, phase, threshold, *segment)
    flips += evmeas.falling_edges(time, phase, threshold, *segment)
    if abs(len(flips) - len(edges)) > 1:
        raise evmeas.MeasureError(f"{len(edges)} events but {len(flips)} phase changes")
    return evmeas.charge_errors_pct(period_list, current, nominal)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "conv.dat"), len(SEGMENTS))
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    phase = evmeas.column(data, "v(xdut.ph)")
    results = [errors(time, event, phase, segment, threshold, current, nominal)
               for segment, (current, nominal) in zip(segments, SEGMENTS)]
    first, second = results
    evmeas.report_all([
        ("q1_err_pct", evmeas.worst_abs(first)),
        ("q2_err_pct", evmeas.worst_abs(second)),
        ("q_err_pct", abs(evmeas.worst_abs(first + second))),
        ("q1_worst_pct", abs(evmeas.worst_abs(first))),
    ])


if __name__ == "__main__":
    evmeas.main_guard(main)
