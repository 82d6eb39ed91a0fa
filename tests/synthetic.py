"""Waveforms of an idealised converter run, written as ngspice wrdata files."""
import math

VREFL = 1.0
VREFH = 2.0
CAPACITOR = {1: 100e-15, 2: 1e-12}
MIRROR = {1: 1.0, 2: 0.1}


class Segment:
    def __init__(self, current, number, duration, charge=None, ramp=1.0, widths=None, kick=0.0,
                 kick_time=0.3e-6):
        self.current = current
        self.number = number
        self.duration = duration
        # input charge per event, or a list of it event by event
        self.charge = charge if charge is not None else CAPACITOR[number] / MIRROR[number]
        self.ramp = ramp
        self.widths = widths
        # OUT moves by kick over about a microsecond after the release, as the sensor settles
        self.kick = kick
        self.kick_time = kick_time


def event_times(segment, release):
    times = []
    t = release
    index = 0
    while True:
        charge = segment.charge[min(index, len(segment.charge) - 1)] \
            if isinstance(segment.charge, list) else segment.charge
        t += charge / segment.current
        if t >= release + segment.duration:
            return times
        times.append(t)
        index += 1


def converter(segments, vdd=3.3, vddd=1.2, step=100e-9, first_fall=3e-6, hold=1e-6,
              unknown_at=None, extra=None):
    """Returns the column names and rows. extra maps a column name to a function of time."""
    marks = set()
    pieces = []
    t = first_fall
    for segment in segments:
        release = t + hold
        events = event_times(segment, release)
        end = release + segment.duration
        pieces.append((t, release, end, segment, events))
        marks.update([t, t + 1e-9, release - 1e-9, release, end])
        for k, e in enumerate(events):
            width = segment.widths[k % len(segment.widths)] if segment.widths else 20e-9
            marks.update([e - 1e-9, e + 1e-9, e + width, e + width + 2e-9])
        t = end
    stop = t
    grid = {round(i * step, 15) for i in range(int(stop / step) + 1)}
    times = sorted(grid | {round(m, 15) for m in marks if 0 <= m <= stop})

    def state(time):
        if time < first_fall:
            return 1.0, VREFH, 0.0
        for fall, release, end, segment, events in pieces:
            if fall <= time <= end:
                break
        start_level = VREFH if segment.number == 1 else VREFL
        if time < release:
            return 0.0, start_level, 0.0
        level = 0.0
        last = release
        for k, e in enumerate(events):
            width = segment.widths[k % len(segment.widths)] if segment.widths else 20e-9
            if e - 1e-9 <= time:
                last = e
            if e - 1e-9 <= time <= e + width + 2e-9:
                if time < e + 1e-9:
                    level = vdd * (time - e + 1e-9) / 2e-9
                elif time <= e + width:
                    level = vdd
                else:
                    level = vdd * (1.0 - (time - e - width) / 2e-9)
        rate = segment.ramp * segment.current * MIRROR[segment.number] / CAPACITOR[segment.number]
        sign = -1.0 if segment.number == 1 else 1.0
        out = start_level + sign * rate * (time - last)
        if last == release:
            out += sign * segment.kick * (1.0 - math.exp(-(time - release) / segment.kick_time))
        return 1.0, out, level

    names = ["time", "v(xdut.ev)", "v(xdut.out)", "v(rst_n)", "v(xdut.xflag)"] + list(extra or {})
    rows = []
    for time in times:
        reset_high, out, event = state(time)
        reset_level = vddd if reset_high else 0.0
        flag = vddd if unknown_at is not None and time >= unknown_at else 0.0
        row = [time, event, out, reset_level, flag]
        row += [function(time) for function in (extra or {}).values()]
        rows.append(row)
    return names, rows


def write(path, names, rows, drop=None):
    keep = [i for i, name in enumerate(names) if name != drop]
    lines = [" " + " ".join(names[i] for i in keep)]
    lines += [" " + " ".join(f"{row[i]:.12e}" for i in keep) for row in rows]
    path.write_text("\n".join(lines) + "\n")


class Pulses:
    """Pulses whose rising edges cross half height exactly at the given times."""

    def __init__(self, starts, high, width=20e-9, edge=2e-9):
        self.starts = sorted(starts)
        self.high = high
        self.width = width
        self.edge = edge

    def marks(self):
        for s in self.starts:
            yield from (s - self.edge / 2, s + self.edge / 2, s + self.width, s + self.width + self.edge)

    def __call__(self, time):
        for s in self.starts:
            if s - self.edge / 2 <= time <= s + self.width + self.edge:
                if time < s + self.edge / 2:
                    return self.high * (time - s + self.edge / 2) / self.edge
                if time <= s + self.width:
                    return self.high
                return self.high * (1.0 - (time - s - self.width) / self.edge)
        return 0.0


def steps(levels, edge=1e-9):
    """A level that starts at levels[0][1] and ramps to each later (time, level) over one edge."""
    def level(time):
        value = levels[0][1]
        for (start, new), (_, old) in zip(levels[1:], levels):
            if time >= start + edge:
                value = new
            elif time > start:
                value = old + (new - old) * (time - start) / edge
        return value
    level.marks = [t for t, _ in levels[1:]] + [t + edge for t, _ in levels[1:]]
    return level


def sample(stop, columns, marks=(), step=100e-9):
    """Rows of the named functions of time on a grid refined at the marks."""
    grid = {round(i * step, 15) for i in range(int(stop / step) + 1)}
    times = sorted(grid | {round(m, 15) for m in marks if 0 <= m <= stop})
    names = ["time"] + list(columns)
    rows = [[t] + [function(t) for function in columns.values()] for t in times]
    return names, rows
