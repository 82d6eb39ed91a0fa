import sys
from dataclasses import dataclass

from model import converter, spice
from model.params import Params

sys.path.insert(0, str(spice.ROOT / "bench"))
import evmeas  # noqa: E402

BLOCKS = spice.ROOT / "bench" / "model_blocks.sp"
SEGMENTS = spice.ROOT / "bench" / "model_conv.sp"

SWING = 1.0
SENSOR = 10e-12
FIRST_RELEASE = 20e-6
RESET_PULSE = 1e-6
EDGE = 10e-9
MAX_STEP = 200e-9

MIRROR_CURRENTS = [50e-9, 64e-9, 80e-9, 100e-9, 200e-9, 500e-9, 1e-6, 2e-6, 3e-6, 5e-6, 7e-6, 10e-6]


@dataclass
class Segment:
    name: str
    current: float
    range_number: int
    length: float
    role: str
    settle: float = 0.0
    start: float = 0.0


class ExtractionError(RuntimeError):
    pass


def place(segments):
    # a new range starts with a reset pulse, inside which the current and FRANGE change;
    # inside a range the current steps with no reset
    time = FIRST_RELEASE
    previous = None
    for segment in segments:
        if previous is not None and segment.range_number != previous.range_number:
            time += RESET_PULSE + 0.2e-6
        segment.start = time
        time += segment.length
        previous = segment
    return time


def sources(segments, stop):
    vddd = "{vddd}"
    current = [(0.0, segments[0].current)]
    frange = [(0.0, "0")]
    reset = [(0.0, vddd), (3e-6, vddd), (3.001e-6, "0"), (FIRST_RELEASE, "0"), (FIRST_RELEASE + 1e-9, vddd)]
    for previous, segment in zip(segments, segments[1:]):
        if segment.range_number != previous.range_number:
            hold = segment.start - RESET_PULSE - 0.2e-6
            change = hold + 0.2e-6
            reset += [(hold, vddd), (hold + 1e-9, "0"), (segment.start - 1e-9, "0"), (segment.start, vddd)]
            level = "0" if segment.range_number == 1 else vddd
            frange += [(change, frange[-1][1]), (change + 1e-9, level)]
        else:
            change = segment.start
        current += [(change, previous.current), (change + EDGE, segment.current)]
    current.append((stop, segments[-1].current))

    def pwl(points):
        return " ".join(f"{time:.9g} {value}" for time, value in points)
    return {"CURRENT": pwl(current), "FRANGE": pwl(frange), "RESET": pwl(reset)}


def run_blocks():
    fields = {"MIRROR_CURRENTS": " ".join(f"{current:g}" for current in MIRROR_CURRENTS)}
    _, output, cpu = spice.run("blocks", BLOCKS, fields)
    names = [f"mirror_{kind}_{n}" for n in range(len(MIRROR_CURRENTS)) for kind in ("in", "out")]
    names += ["bias_idisc", "ota_from_input", "ota_from_output", "cap_c1", "cap_c2", "inoise_total"]
    return read_blocks(spice.values(output, names)), cpu


def read_blocks(found):
    # the OTA output is held through 1 MOhm: with the input driven it reads Gm1 (R || Rout), with
    # the hold source driven it reads Rout / (R + Rout)
    hold = 1e6
    if not found["bias_idisc"] > 1e-7:
        raise ExtractionError(f"the bias gives {found['bias_idisc']:.3g} A to the discriminator: it has not started")
    share = found["ota_from_output"]
    if not 0 < share < 1:
        raise ExtractionError(f"OTA output share {share} is not between 0 and 1")
    rout = hold * share / (1 - share)
    gm1 = found["ota_from_input"] * (1 / hold + 1 / rout)

    mirror = []
    for n in range(len(MIRROR_CURRENTS)):
        current, out = found[f"mirror_in_{n}"], found[f"mirror_out_{n}"]
        if abs(current / MIRROR_CURRENTS[n] - 1) > 1e-3 or out <= 0:
            raise ExtractionError(f"mirror point {n}: {current} A in, {out} A out")
        mirror.append([current, current / out])
    blocks = {"gm1": gm1, "a0": gm1 * rout, "c1": found["cap_c1"], "c2": found["cap_c2"],
              "mirror": mirror, "noise_v": found["inoise_total"]}
    for name in ("gm1", "a0", "c1", "c2", "noise_v"):
        if not blocks[name] > 0:
            raise ExtractionError(f"{name} = {blocks[name]} from the block runs")
    return blocks


def run_segments(name, segments, step=MAX_STEP):
    stop = place(segments)
    fields = sources(segments, stop)
    fields["STOP"] = f"{stop:.9g}"
    fields["STEP"] = f"{step:.9g}"
    folder, _, cpu = spice.run(name, SEGMENTS, fields)
    return read_segments(folder / "conv.dat", segments), cpu


def read_segments(path, segments):
    # reset releases must fall where the schedule put them, and the controller must show no X
    groups = 1 + sum(a.range_number != b.range_number for a, b in zip(segments, segments[1:]))
    try:
        data, releases = evmeas.converter_run(path, groups)
    except evmeas.MeasureError as error:
        raise ExtractionError(str(error))
    starts = [segments[0].start] + [b.start for a, b in zip(segments, segments[1:])
                                    if a.range_number != b.range_number]
    for (release, _), start in zip(releases, starts):
        if abs(release - start) > 50e-9:
            raise ExtractionError(f"reset released at {release:.4g} s, expected {start:.4g} s")
    return data


def segment_edges(data, segment):
    vdd = evmeas.environment("SIGNOFF_VDD")
    time = evmeas.column(data, "time")
    event = evmeas.column(data, "v(xdut.ev)")
    return evmeas.rising_edges(time, event, vdd / 2, segment.start + segment.settle,
                               segment.start + segment.length)


def segment_period(data, segment):
    # the first event after the step or the settling time ends a period of no whole length,
    # so the measured periods start there: two for a compared point, one for a charge
    need = 2 if segment.role == "point" else 1
    edges = segment_edges(data, segment)
    try:
        return sum(evmeas.periods(edges, discard=0, need=need)) / need
    except evmeas.MeasureError as error:
        raise ExtractionError(f"segment {segment.name}: {error}")


def break_delay(data, segment):
    # from OUT crossing the discriminator's threshold to the S-side swap gate falling to VDD/2,
    # for each event of the segment
    vdd = evmeas.environment("SIGNOFF_VDD")
    time = evmeas.column(data, "time")
    out = evmeas.column(data, "v(xdut.out)")
    if segment.range_number == 1:
        reference, gates = evmeas.column(data, "v(vrefl)"), ("v(xdut.s1a)", "v(xdut.s1b)")
        above = [r - o for o, r in zip(out, reference)]
    else:
        reference, gates = evmeas.column(data, "v(xdut.vth)"), ("v(xdut.s2a)", "v(xdut.s2b)")
        above = [o - r for o, r in zip(out, reference)]
    delays = []
    for edge in segment_edges(data, segment):
        crossings = evmeas.rising_edges(time, above, 0.0, edge - 50e-9, edge)
        if not crossings:
            raise ExtractionError(f"segment {segment.name}: no threshold crossing before the event at {edge:.4g} s")
        crossing = crossings[-1]
        breaks = [t for gate in gates
                  for t in evmeas.falling_edges(time, evmeas.column(data, gate), vdd / 2, crossing, crossing + 50e-9)]
        if not breaks:
            raise ExtractionError(f"segment {segment.name}: no swap break after the crossing at {crossing:.4g} s")
        delays.append(min(breaks) - crossing)
    if len(delays) < 2:
        raise ExtractionError(f"segment {segment.name}: {len(delays)} events, 2 needed")
    return delays


def dark_leakage(data, segment, c1, a0):
    # OUT falls while current flows into S; a positive leakage adds to the input. The ramp reads
    # low by the OTA's finite gain, which is taken out here
    time = evmeas.column(data, "time")
    out = evmeas.column(data, "v(xdut.out)")
    event = evmeas.column(data, "v(xdut.ev)")
    vdd = evmeas.environment("SIGNOFF_VDD")
    start, stop = segment.start + segment.settle, segment.start + segment.length
    if evmeas.rising_edges(time, event, vdd / 2, start, stop):
        raise ExtractionError("an event falls inside the dark ramp")
    try:
        slope = evmeas.slope(time, out, start, stop)
    except evmeas.MeasureError as error:
        raise ExtractionError(f"dark ramp: {error}")
    return -c1 * slope / (1 - (1 + SENSOR / c1) / a0)


def parameters(blocks, data, charge1, charge2, corner, source, dark=None):
    # tbreak is the mean of both ranges' events; the charge per event of each range then
    # follows from its period, and qinj is what it holds beyond C x 1 V. Without a dark ramp
    # Ileak stays 0
    ileak = dark_leakage(data, dark, blocks["c1"], blocks["a0"]) if dark else 0.0
    delays = break_delay(data, charge1) + break_delay(data, charge2)
    tbreak = sum(delays) / len(delays)

    probe = Params(c1=blocks["c1"], c2=blocks["c2"], mirror=blocks["mirror"], tbreak=tbreak,
                   gm1=blocks["gm1"], qinj1=0.0, qinj2=0.0, ileak=ileak, a0=blocks["a0"], cs=SENSOR,
                   swing=SWING, noise_v=blocks["noise_v"], corner=corner, source=source)
    period1 = segment_period(data, charge1)
    period2 = segment_period(data, charge2)
    q1 = (charge1.current + ileak) * (period1 - tbreak)
    k2 = converter.mirror_ratio(probe, charge2.current)
    q2 = charge2.current / k2 * (period2 - tbreak)
    probe.qinj1 = q1 - converter.charge_range1(probe)
    probe.qinj2 = q2 - converter.charge_range2(probe, charge2.current)
    probe.check()
    return probe


def report_parameters(params):
    return [
        ("c1_ff", params.c1 * 1e15),
        ("c2_pf", params.c2 * 1e12),
        ("qinj1_fc", params.qinj1 * 1e15),
        ("qinj2_fc", params.qinj2 * 1e15),
        ("tbreak_ns", params.tbreak * 1e9),
        ("gm1_us", params.gm1 * 1e6),
        ("a0", params.a0),
        ("ileak_pa", params.ileak * 1e12),
        ("k_64n", converter.mirror_ratio(params, 64e-9)),
        ("k_1u", converter.mirror_ratio(params, 1e-6)),
        ("k_10u", converter.mirror_ratio(params, 10e-6)),
        ("noise_uv", params.noise_v * 1e6),
        ("jitter_est_10n_ns", converter.jitter(params, 10e-9, 1) * 1e9),
        ("jitter_est_1u_ns", converter.jitter(params, 1e-6, 2) * 1e9),
    ]

