"""Nonlinearity of the event rate after a one-point gain fit in each range, and the top-rate shortfall."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import evmeas

C1 = 100e-15

# segments of bench/lin.sp in run order: figure suffix, current, range, how the rate is read
POINTS = [
    ("80n", 80e-9, 1, "periods"),
    ("30n", 30e-9, 1, "periods"),
    ("10n", 10e-9, 1, "both"),
    ("3n", 3e-9, 1, "ramp"),
    ("1n", 1e-9, 1, "ramp"),
    ("100n", 0.1e-6, 2, "periods"),
    ("300n", 0.3e-6, 2, "periods"),
    ("1u", 1e-6, 2, "periods"),
    ("3u", 3e-6, 2, "periods"),
    ("10u", 10e-6, 2, "periods"),
]
FIT = {1: "10n", 2: "1u"}

# after a release the regulated common gate slews its gate back from the range-1 level for
# about 3 us, so range-2 periods are counted from the first event after 5 us
SETTLE = {1: 0.0, 2: 5e-6}


# S and IIN settle for about 3 us after a release, so no ramp window opens before then
RAMP_SETTLE = 3e-6


def ramp_window(current):
    # a 0.2 V span of OUT at the nominal slope, from 0.1 V below its start level or 3 us, whichever is later
    start = max(RAMP_SETTLE, 0.1 * C1 / current)
    return start, start + 0.2 * C1 / current


def readings(data, segments, threshold):
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    out = evmeas.column(data, "v(xdut.out)")
    from_periods = {}
    from_ramp = {}
    for (name, current, number, method), segment in zip(POINTS, segments):
        if method in ("periods", "both"):
            from_periods[name] = evmeas.segment_rate(time, event, threshold, segment,
                                                     settle=SETTLE[number])
        if method in ("ramp", "both"):
            start, stop = ramp_window(current)
            from_ramp[name] = evmeas.falling_ramp(time, out, event, threshold, segment, start, stop)

    reference = FIT[1]
    rate = dict(from_periods)
    for name, slope in from_ramp.items():
        rate.setdefault(name, evmeas.ramp_reading(slope, from_ramp[reference], from_periods[reference]))
    return rate, from_ramp[reference] / from_periods[reference]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    data, segments = evmeas.converter_run(os.path.join(folder, "lin.dat"), len(POINTS))
    threshold = 0.5 * evmeas.environment("SIGNOFF_VDD")
    rate, ramp_scale = readings(data, segments, threshold)

    gain = {name: rate[name] / current for name, current, _, _ in POINTS}
    errors = [(name, 100.0 * (gain[name] / gain[FIT[number]] - 1.0)) for name, _, number, _ in POINTS]
    shortfall = 100.0 * (1.0 - gain["10u"] / gain["100n"])

    figures = [(f"err_{name}_pct", error) for name, error in errors]
    figures.append(("ramp_scale_v", ramp_scale))
    figures.append(("nonlin_pct", abs(evmeas.worst_abs([error for _, error in errors]))))
    figures.append(("shortfall_10u_pct", shortfall))
    evmeas.report_all(figures)


if __name__ == "__main__":
    evmeas.main_guard(main)
