from model import autorange, converter

CLOCK_PERIOD = autorange.CLOCK_PERIOD
PHASES = [0.0, 0.25, 0.5, 0.75]
FORCE_CLOCKS = 8
BISECTIONS = 24


def _start(range_bit):
    # range 2 is entered by FORCE for a few clocks, after which the range register holds it
    if range_bit:
        return [(0.0, True, 1), (FORCE_CLOCKS * CLOCK_PERIOD, False, 1)]
    return []


def _settled(range_bit):
    return FORCE_CLOCKS * CLOCK_PERIOD if range_bit else 0.0


def changes(params, current, range_bit, events, phase):
    # range changes, after the start, while the converter makes this many events
    period = converter.period(params, current, 2 if range_bit else 1)
    stop = _settled(range_bit) + (events + 1) * period + 2 * CLOCK_PERIOD
    run = autorange.run(params, current, stop, clock_phase=phase * CLOCK_PERIOD,
                        force=_start(range_bit), max_step=1e-6)
    begin = _settled(range_bit)
    made = [time for time, _ in run.events if time > begin]
    found = [(time, new) for time, new in run.range_changes if time > begin]
    if found:
        return found
    if len(made) < events:
        raise RuntimeError(f"{len(made)} events at {current:.4g} A, {events} expected")
    return []


def _switches(params, current, range_bit, phase, events):
    return bool(changes(params, current, range_bit, events, phase))


def threshold(params, range_bit, phase, low, high, events):
    # bisection on the current at which the range leaves range_bit within the given events;
    # the up-switch happens above its threshold and the down-switch below
    leaves_high = not range_bit
    if _switches(params, high, range_bit, phase, events) != leaves_high or \
            _switches(params, low, range_bit, phase, events) == leaves_high:
        raise RuntimeError(f"no switching threshold between {low:.4g} A and {high:.4g} A")
    for _ in range(BISECTIONS):
        middle = (low * high) ** 0.5
        if _switches(params, middle, range_bit, phase, events) == leaves_high:
            high = middle
        else:
            low = middle
    return (low * high) ** 0.5


def thresholds(params):
    # up over eight range-1 events, down over three range-2 events, at each clock phase
    up = [threshold(params, 0, phase, 40e-9, 160e-9, 8) for phase in PHASES]
    down = [threshold(params, 1, phase, 20e-9, 120e-9, 3) for phase in PHASES]
    return up, down


def hysteresis_pct(up, down):
    # the narrowest and the widest band over the clock phases
    narrow = 100.0 * (min(up) - max(down)) / min(up)
    wide = 100.0 * (max(up) - min(down)) / max(up)
    return narrow, wide


def changes_inside(params, up, down, events=100):
    # a steady input 5% inside each threshold, at every clock phase
    total = 0
    for phase in PHASES:
        total += len(changes(params, 0.95 * min(up), 0, events, phase))
        total += len(changes(params, 1.05 * max(down), 1, events, phase))
    return total
