import math
from dataclasses import dataclass, field

from model import converter
from model.rules import Controller

CLOCK_PERIOD = 250e-9
PICOSECOND = 1e-12
CLOCK_PS = 250000
HALF_CLOCK_PS = CLOCK_PS // 2


@dataclass
class Run:
    events: list = field(default_factory=list)          # (EV rise, range tag)
    range_changes: list = field(default_factory=list)   # (time, new RSEL)
    losses: list = field(default_factory=list)          # (time, input charge lost at a range change)
    pulses: list = field(default_factory=list)          # (EV rise, EV fall), fall None while stuck at the end
    clocks: list = field(default_factory=list)          # (edge, RSEL, EVT, RANGE, OVR, RESTORE) after each edge
    force: list = field(default_factory=list)           # (time, FORCE, FRANGE) as applied
    clock_phase_ps: int = 0

    @property
    def reports(self):
        return [(edge, tag) for edge, _, evt, tag, _, _ in self.clocks if evt]


def _picoseconds(time):
    return int(round(time / PICOSECOND))


def _off_edges(time_ps, phase_ps):
    # an EV edge on a clock edge is a race in the RTL as well, so it is moved 1 ps later
    if (time_ps - phase_ps) % HALF_CLOCK_PS == 0:
        return time_ps + 1
    return time_ps


def _integration(params, current, range_bit):
    # charging rate of the active capacitor and the charge at which it crosses
    if range_bit:
        if current <= 0:
            return 0.0, math.inf
        k = converter.mirror_ratio(params, current)
        return current / k, converter.charge_range2(params, current)
    return current + params.ileak, converter.charge_range1(params)


def _input_charge(params, current, range_bit, charge):
    if range_bit and current > 0:
        return charge * converter.mirror_ratio(params, current)
    return charge


def run(params, current, t_stop, clock_phase=0.0, width=25e-9, force=(), max_step=10e-9):
    """Closed loop of the converter and the controller from the release of RST_N at t = 0.

    current is a function of time or a constant, in amperes. The first rising clock edge is at
    clock_phase, then every 250 ns. force lists (time, FORCE, FRANGE) changes; one at t = 0 sets
    the state out of reset. Times are kept to 1 ps.
    """
    source = current if callable(current) else (lambda time, value=float(current): value)
    phase_ps = _picoseconds(clock_phase)
    if not 0 <= phase_ps < CLOCK_PS:
        raise ValueError("clock_phase must lie within one clock period")
    stop_ps = _picoseconds(t_stop)
    width_ps = _picoseconds(width)
    step_ps = max(1, _picoseconds(max_step))
    if width_ps <= 0:
        raise ValueError("the EV width must be positive")

    changes = sorted((_picoseconds(time), bool(level), int(select)) for time, level, select in force)
    controller = Controller()
    while changes and changes[0][0] <= 0:
        _, controller.force, controller.frange = changes.pop(0)
    result = Run(clock_phase_ps=phase_ps)
    result.force.append((0.0, controller.force, controller.frange))

    now = 0
    charge = 0.0
    rise_pending = None
    last_rise = None
    fall = None              # None: no pulse yet or EV stuck high
    stuck = False
    held_until = 0
    next_edge = phase_ps
    last_edge = phase_ps - CLOCK_PS
    count = 0
    tags = []
    active = controller.range

    def change_range(time, new_range):
        nonlocal charge, stuck, fall, active
        lost = _input_charge(params, source(time * PICOSECOND), active, charge)
        result.losses.append((time * PICOSECOND, lost))
        result.range_changes.append((time * PICOSECOND, new_range))
        charge = 0.0
        active = new_range
        # OUT goes to the new range's start level, which clears an EV that stuck
        if stuck:
            stuck = False
            fall = _off_edges(time + width_ps, phase_ps)
            result.pulses[-1] = (result.pulses[-1][0], fall * PICOSECOND)

    while now < stop_ps:
        target = min(next_edge, now + step_ps, stop_ps)
        if rise_pending is not None:
            target = min(target, rise_pending)
        if changes:
            target = min(target, changes[0][0])

        # integrate, or find the crossing within this step
        if rise_pending is None and not stuck and now >= held_until:
            middle = 0.5 * (now + target) * PICOSECOND
            rate, threshold = _integration(params, source(middle), active)
            gained = rate * (target - now) * PICOSECOND
            if rate > 0 and charge + gained >= threshold:
                crossing = now + max(0, math.ceil((threshold - charge) / rate / PICOSECOND))
                if fall is not None and crossing < fall:
                    # the twin crossed before EV cleared, so EV stays high until a restore
                    stuck = True
                    fall = None
                    result.pulses[-1] = (result.pulses[-1][0], None)
                else:
                    rise_pending = _off_edges(crossing + _picoseconds(params.tbreak), phase_ps)
                    if fall is not None and rise_pending <= fall:
                        rise_pending = _off_edges(fall + 1, phase_ps)
                charge = threshold
                now = max(now, min(crossing, target))
                continue
            charge += gained
        now = target

        # EV rises: the twin capacitor takes over from its start level
        if rise_pending is not None and now == rise_pending:
            rise_pending = None
            early = now < last_edge + HALF_CLOCK_PS
            tag = controller.tag(early)
            tags.append(tag)
            count += 1
            last_rise = now
            fall = _off_edges(now + width_ps, phase_ps)
            result.pulses.append((now * PICOSECOND, fall * PICOSECOND))
            result.events.append((now * PICOSECOND, tag))
            charge = 0.0

        while changes and changes[0][0] == now:
            _, controller.force, controller.frange = changes.pop(0)
            result.force.append((now * PICOSECOND, controller.force, controller.frange))
            if controller.range != active:
                change_range(now, controller.range)

        if now == next_edge:
            ev_level = last_rise is not None and (stuck or now < fall)
            controller.clock(ev_level, count, tags)
            tags = []
            last_edge = now
            next_edge += CLOCK_PS
            result.clocks.append((now * PICOSECOND, controller.range, controller.evt,
                                  controller.evt_range, controller.ovr, controller.restore))
            if controller.range != active:
                change_range(now, controller.range)
            if controller.restore:
                # the active capacitor is precharged for this clock and swapped back in
                charge = 0.0
                held_until = next_edge
                if stuck:
                    stuck = False
                    fall = _off_edges(now + width_ps, phase_ps)
                    result.pulses[-1] = (result.pulses[-1][0], fall * PICOSECOND)
    return result
