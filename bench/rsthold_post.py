"""Charge per event after a reset held for 100 us with 10 nA flowing."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# bench/rsthold.sp
CURRENT = 10e-9
NOMINAL = 100e-15
HOLD = 100e-6


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "rsthold.dat"), 2)
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    held = segments[1][0] - segments[0][1]
    if held < 0.99 * HOLD:
        raise evmeas.MeasureError(f"reset held {held * 1e6:.3g} us, {HOLD * 1e6:.3g} us expected")

    # the time from the release to the first event is no whole period; every period after
    # that event counts, from the first on
    edges = evmeas.rising_edges(time, event, threshold, *segments[1])
    errors = evmeas.charge_errors_pct(evmeas.periods(edges, discard=0, need=5), CURRENT, NOMINAL)
    evmeas.report_all([("q_err_pct", abs(evmeas.worst_abs(errors)))])


if __name__ == "__main__":
    evmeas.main_guard(main)
