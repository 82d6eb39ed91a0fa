"""Overrange flag at 20 uA in range 2, and the charge per event once the input falls to 5 uA."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# bench/ovr.sp
CHANGE = 26e-6
CURRENT = 5e-6
NOMINAL = 10e-12


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "ovr.dat"), 1)
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    logic_threshold = 0.5 * evmeas.environment("SIGNOFF_VDDD")
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    flag = evmeas.column(data, "v(ovr)")
    release, end = segments[0]
    if not release < CHANGE < end:
        raise evmeas.MeasureError("the input change does not fall between the release and the end")

    seen = any(v > logic_threshold for t, v in zip(time, flag) if t > release)
    # the time from the change to the first event is no whole period; every period after
    # that event counts, from the first on
    edges = evmeas.rising_edges(time, event, threshold, CHANGE, end)
    errors = evmeas.charge_errors_pct(evmeas.periods(edges, discard=0, need=5), CURRENT, NOMINAL)
    evmeas.report_all([("ovr_seen", 1.0 if seen else 0.0), ("q_err_pct", abs(evmeas.worst_abs(errors)))])


if __name__ == "__main__":
    evmeas.main_guard(main)
