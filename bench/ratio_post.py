"""Ratio of the range gains, event rate over input current, at 10 nA and 1 uA."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# segments of bench/ratio.sp in run order
CURRENTS = [10e-9, 1e-6]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "ratio.dat"), len(CURRENTS))
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    gains = [evmeas.segment_rate(time, event, threshold, segment) / current
             for segment, current in zip(segments, CURRENTS)]
    evmeas.report_all([("gain_ratio", gains[0] / gains[1])])


if __name__ == "__main__":
    evmeas.main_guard(main)
