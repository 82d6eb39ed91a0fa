"""Power-on hold with VDDA up before VDDD, and the charge per event after the reset."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# bench/pwrup.sp
CURRENT = 10e-9
NOMINAL = 100e-15
DELAY = 50e-6


def supply_window(time, vdda, vddd, vdd, vddd_level):
    # from VDDA at 95% to the first rise of VDDD past 10%
    up = evmeas.rising_edges(time, vdda, 0.95 * vdd)
    if not up:
        raise evmeas.MeasureError("VDDA never reaches 95% of its level")
    late = evmeas.rising_edges(time, vddd, 0.1 * vddd_level)
    if not late:
        raise evmeas.MeasureError("VDDD never comes up")
    if late[0] - up[0] < 0.9 * DELAY:
        raise evmeas.MeasureError(f"VDDD came up {(late[0] - up[0]) * 1e6:.3g} us after VDDA, "
                                  f"{DELAY * 1e6:.3g} us expected")
    return up[0], late[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "pwrup.dat"), 1)
    vdd = evmeas.environment("SIGNOFF_VDD")
    vddd_level = evmeas.environment("SIGNOFF_VDDD")
    time = evmeas.column(data, "time")
    start, stop = supply_window(time, evmeas.column(data, "v(vdda)"),
                                evmeas.column(data, "v(vddd)"), vdd, vddd_level)
    if stop > segments[0][0]:
        raise evmeas.MeasureError("the reset was released before VDDD came up")

    # drv must be held in reset over the whole time VDDD is absent
    hold = [v for t, v in zip(time, evmeas.column(data, "v(xdut.rst)")) if start <= t <= stop]
    if len(hold) < 2:
        raise evmeas.MeasureError("no points while VDDD is absent")
    if min(hold) < 0.9 * vdd:
        raise evmeas.MeasureError(f"drv reset fell to {min(hold):.3g} V while VDDD was absent")
    iin = evmeas.peak_deviation(time, evmeas.column(data, "v(iin)"),
                                evmeas.column(data, "v(vrefl)"), start, stop)

    edges = evmeas.rising_edges(time, evmeas.column(data, "v(xdut.ev)"), 0.5 * vdd, *segments[0])
    errors = evmeas.charge_errors_pct(evmeas.periods(edges, discard=0, need=5), CURRENT, NOMINAL)
    evmeas.report_all([("q_err_pct", abs(evmeas.worst_abs(errors))), ("iin_mv", 1e3 * iin)])


if __name__ == "__main__":
    evmeas.main_guard(main)
