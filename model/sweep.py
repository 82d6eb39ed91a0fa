import math
import sys

from model import autorange, converter
from model.params import Params, ParamsError

DECADE_POINTS = 4
LOW, HIGH = 100e-12, 10e-6
FIT = {0: 10e-9, 1: 1e-6}
MEASURED_EVENTS = 8
CLOCK_PHASE = 0.1e-6
UP_CURRENT = 80e-9


def currents():
    decades = round(math.log10(HIGH / LOW))
    return [LOW * 10 ** (step / DECADE_POINTS) for step in range(decades * DECADE_POINTS + 1)]


def calibration(params):
    # one-point gain fit in each range, as the host does: input charge per event at the fit current
    return {bit: current / converter.rate(params, current, bit + 1) for bit, current in FIT.items()}


def point(params, gains, current):
    # auto-ranging from reset; the reading is taken over the last events, all in one range, after
    # the controller has settled, and the charge lost at range changes is summed
    # from reset the converter stays in range 1 below the up-switch current
    final = converter.period(params, current, 1 if current < UP_CURRENT else 2)
    stop = (MEASURED_EVENTS + 6) * final + 20e-6
    run = autorange.run(params, current, stop, clock_phase=CLOCK_PHASE, max_step=1e-6)
    tags = [tag for _, tag in run.events]
    if len(run.events) < MEASURED_EVENTS + 1:
        raise RuntimeError(f"{len(run.events)} events at {current:.4g} A")
    last = run.events[-(MEASURED_EVENTS + 1):]
    if len({tag for _, tag in last}) != 1:
        raise RuntimeError(f"the range still changes at {current:.4g} A")
    bit = last[-1][1]
    rate = MEASURED_EVENTS / (last[-1][0] - last[0][0])
    reading = rate * gains[bit]
    return {
        "current": current,
        "range": bit + 1,
        "rate": rate,
        "error_pct": 100.0 * (reading / current - 1.0),
        "changes": len(run.range_changes),
        "lost_c": sum(charge for _, charge in run.losses),
        "events": len(tags),
        "jitter_pct": 100.0 * converter.jitter(params, current, bit + 1) * rate,
    }


def main(path):
    params = Params.load(path)
    gains = calibration(params)
    rows = [point(params, gains, current) for current in currents()]
    print(f"parameters: {path} ({params.corner}, {params.source})")
    print("jitter_est_pct is an estimate of one crossing's time noise from the OTA's .noise run,"
          " as a share of the period; the switches' sampled noise is not in it")
    print("current_A  range  rate_Hz  error_pct  range_changes  lost_C  events  jitter_est_pct")
    for row in rows:
        print(f"{row['current']:.3e}  {row['range']}  {row['rate']:.5e}  {row['error_pct']:+.3f}"
              f"  {row['changes']}  {row['lost_c']:.3e}  {row['events']}  {row['jitter_pct']:.3f}")
    worst = max(rows, key=lambda row: abs(row["error_pct"]))
    print(f"worst_error_pct = {abs(worst['error_pct']):.3f} at {worst['current']:.3e} A")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1]))
    except (ParamsError, RuntimeError, IndexError) as error:
        print(f"sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
