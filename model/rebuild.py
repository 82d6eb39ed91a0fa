import math
import sys

from model import autorange
from model.params import Params, ParamsError
from model.sweep import calibration

START = 5e-6
TAU = 200e-6
DURATION = 1.6e-3
CLOCK_PHASE = 0.1e-6
WINDOW = 50e-6


def current(time):
    return START * math.exp(-time / TAU)


def mean_current(start, stop):
    # the exact average of the exponential over one period
    return START * TAU * (math.exp(-start / TAU) - math.exp(-stop / TAU)) / (stop - start)


def rebuild(reports, changes, gains, window=WINDOW):
    # the host sees each event as an EVT pulse at a clock edge with its RANGE. It counts the
    # events of one range until they span the window, and reads that range's input charge per
    # event times the count over the span; a span with a range change inside is dropped, because
    # the charge of its first period partly left with the old capacitor
    change_times = [time for time, _ in changes]
    readings = []
    first = 0
    for last in range(1, len(reports)):
        start, tag = reports[first]
        stop, last_tag = reports[last]
        if stop <= reports[last - 1][0]:
            raise ValueError("report times do not rise")
        if last_tag != tag or any(start < time <= stop for time in change_times):
            first = last
            continue
        if stop - start >= window:
            readings.append((start, stop, tag, (last - first) * gains[tag] / (stop - start)))
            first = last
    return readings


def main(path):
    params = Params.load(path)
    gains = calibration(params)
    run = autorange.run(params, current, DURATION, clock_phase=CLOCK_PHASE, max_step=50e-9)
    readings = rebuild(run.reports, run.range_changes, gains)
    if not readings:
        raise RuntimeError("no readings rebuilt")
    errors = [(start, stop, tag, 100.0 * (value / mean_current(start, stop) - 1.0))
              for start, stop, tag, value in readings]
    print(f"parameters: {path} ({params.corner}, {params.source})")
    print(f"input: {START:.3g} A x exp(-t / {TAU:.3g} s) for {DURATION:.3g} s, from reset")
    print(f"events: {len(run.events)}, readings over at least {WINDOW * 1e6:.0f} us of events, range changes: "
          + ", ".join(f"{time * 1e6:.2f} us to range {new + 1}" for time, new in run.range_changes))
    print(f"charge lost at range changes: " + ", ".join(f"{charge:.3e} C" for _, charge in run.losses))
    for bit in (0, 1):
        chosen = [error for _, _, tag, error in errors if tag == bit]
        if chosen:
            worst = max(chosen, key=abs)
            print(f"range {bit + 1}: {len(chosen)} readings, worst error {worst:+.3f}%")
    worst = max(errors, key=lambda row: abs(row[3]))
    print(f"rebuild_error_pct = {abs(worst[3]):.3f} at {0.5 * (worst[0] + worst[1]) * 1e6:.2f} us"
          f" (range {worst[2] + 1})")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1]))
    except (ParamsError, RuntimeError, ValueError) as error:
        print(f"rebuild failed: {error}", file=sys.stderr)
        sys.exit(1)
