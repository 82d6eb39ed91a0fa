"""Range-1 readings at 100 pA and 10 pA from the integrator ramp, against the fit at 10 nA."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

# segments of bench/floor.sp in run order
REFERENCE = 10e-9
SMALL = [("100p", 100e-12), ("10p", 10e-12)]

# ramp windows after each release, once the sensor has settled to the OTA offset: 3 us to 6 us at
# 10 nA, before the first event, and 100 us for the small currents. The swap recovery lasts over
# a microsecond at ff_hot, so no window follows an event.
REFERENCE_WINDOW = (3e-6, 6e-6)
SMALL_WINDOW = (5e-6, 105e-6)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "floor.dat"), 1 + len(SMALL))
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    out = evmeas.column(data, "v(xdut.out)")

    reference_rate = evmeas.segment_rate(time, event, threshold, segments[0])
    reference_slope = evmeas.falling_ramp(time, out, event, threshold, segments[0], *REFERENCE_WINDOW)
    fit = reference_rate / REFERENCE

    figures = []
    for (name, current), segment in zip(SMALL, segments[1:]):
        slope = evmeas.falling_ramp(time, out, event, threshold, segment, *SMALL_WINDOW)
        reading = evmeas.ramp_reading(slope, reference_slope, reference_rate)
        figures.append((f"err_{name}_pct", abs(100.0 * (reading / (fit * current) - 1.0))))
    figures.append(("ramp_scale_v", reference_slope / reference_rate))
    evmeas.report_all(figures)


if __name__ == "__main__":
    evmeas.main_guard(main)
