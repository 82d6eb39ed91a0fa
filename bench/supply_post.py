"""VDDA current over whole events, the mirrored copy taken out in range 2."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# windows and currents of bench/supply.sp
RANGE1 = {"start": 20e-6, "stop": 55e-6, "current": 10e-9, "copy": 0.0}
RANGE2 = {"start": 56e-6, "stop": 100e-6, "current": 1e-6, "copy": 0.1e-6}


def idd(data, window, threshold):
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    # ngspice gives a source's current flowing into its positive node
    supply = [-i for i in evmeas.column(data, "i(vdda)")]
    edges = evmeas.rising_edges(time, event, threshold, window["start"], window["stop"])
    if len(edges) < 3:
        raise evmeas.MeasureError(f"{len(edges)} events in the window, 3 needed")
    # whole events only, from the second edge to the last
    return evmeas.average(time, supply, edges[1], edges[-1]) - window["copy"]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data = evmeas.read_wrdata(os.path.join(folder, "supply.dat"))
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    first = idd(data, RANGE1, threshold)
    second = idd(data, RANGE2, threshold)
    evmeas.report("idd1_ua", first * 1e6)
    evmeas.report("idd2_ua", second * 1e6)
    evmeas.report("idd_ua", max(first, second) * 1e6)


if __name__ == "__main__":
    evmeas.main_guard(main)
