"""Charge per event of the conv bench, both ranges."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# windows and currents of bench/conv.sp
RANGE1 = {"start": 20e-6, "stop": 95e-6, "current": 10e-9, "nominal": 100e-15}
RANGE2 = {"start": 96e-6, "stop": 180e-6, "current": 1e-6, "nominal": 10e-12}


def errors(data, window, threshold):
    time = evmeas.column(data, "time")
    phase = evmeas.column(data, "v(xdut.ph)")
    event = evmeas.column(data, "v(xdut.ev)")
    edges = evmeas.rising_edges(time, event, threshold, window["start"], window["stop"])
    period_list = evmeas.periods(edges, discard=1, need=5)
    # the pair must alternate: phase flips once per event
    flips = evmeas.rising_edges(time, phase, threshold, window["start"], window["stop"])
    flips += evmeas.rising_edges(time, [-v for v in phase], -threshold, window["start"], window["stop"])
    if abs(len(flips) - len(edges)) > 1:
        raise evmeas.MeasureError(f"{len(edges)} events but {len(flips)} phase changes")
    return evmeas.charge_errors_pct(period_list, window["current"], window["nominal"])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = evmeas.read_wrdata(os.path.join(folder, "conv.dat"))
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    # the controller must never show an unknown output once reset has acted
    time = evmeas.column(data, "time")
    unknown = evmeas.column(data, "v(xdut.xflag)")
    vddd = evmeas.environment("SIGNOFF_VDDD")
    if any(v > 0.5 * vddd for t, v in zip(time, unknown) if t > RANGE1["start"]):
        raise evmeas.MeasureError("the controller showed an unknown output")
    first = errors(data, RANGE1, threshold)
    second = errors(data, RANGE2, threshold)
    evmeas.report("q1_err_pct", evmeas.worst_abs(first))
    evmeas.report("q2_err_pct", evmeas.worst_abs(second))
    evmeas.report("q_err_pct", abs(evmeas.worst_abs(first + second)))


if __name__ == "__main__":
    evmeas.main_guard(main)
