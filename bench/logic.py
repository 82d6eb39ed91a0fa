"""Replays event trains of the converter model into rtl/ctrl.sv under Icarus and compares what the
controller does with the model's rules; then runs the reset test."""
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import command  # noqa: E402
from model import autorange  # noqa: E402
from model.params import Params  # noqa: E402

REPLAY = ROOT / "tests" / "rtl" / "replay_tb.sv"
RESET = ROOT / "tests" / "rtl" / "reset_tb.sv"
CLOCK_LINE = re.compile(r"^C (\d+) ([01xz]) ([01xz]) ([01xz]) ([01xz]) ([01xz])$")
END_LINE = re.compile(r"^END (\d+)$")
RESET_LINE = re.compile(r"^R (\d+) (\d+) (\d+) (\d+)$")
ITEMS = ("evt", "range_tags", "range_changes", "ovr", "restore")
# twelve states at four reset offsets, and the first reset from the unknown start
RESET_CASES = 49


class BenchError(Exception):
    pass


# trains

def step(*levels):
    # (start time, current) pairs, each level held until the next
    def current(time):
        value = levels[0][1]
        for start, level in levels:
            if time >= start:
                value = level
        return value
    return current


def exponential(start, stop, tau):
    return lambda time: stop + (start - stop) * math.exp(-time / tau)


def range1_rate(params, frequency):
    # current that gives range-1 events at this rate
    return params.c1 * params.swing / (1.0 / frequency - params.tbreak)


def scenarios(params):
    trains = []

    def add(name, current, stop, phase, force=(), width=25e-9):
        trains.append((name, current, stop, phase, force, width))

    # steady currents across both ranges
    add("steady_100p", 100e-12, 2.1e-3, 11e-9)
    add("steady_3n", 3e-9, 150e-6, 53e-9)
    add("steady_60n", 60e-9, 30e-6, 97e-9)
    add("steady_200n", 200e-9, 160e-6, 203e-9)
    add("steady_1u", 1e-6, 60e-6, 149e-9)
    add("steady_8u", 8e-6, 30e-6, 61e-9)

    # four periods of about 20 clocks, where the up rule decides by one clock
    add("near_up_80n", 80.5e-9, 40e-6, 71e-9)
    add("near_up_78n", 78e-9, 60e-6, 139e-9)

    # range-1 event rates from 4 to 20 MHz, each switching up
    for index, frequency in enumerate((4e6, 7.5e6, 8e6, 8.5e6, 16e6, 20e6)):
        add(f"rate_{frequency / 1e6:g}MHz", range1_rate(params, frequency), 12e-6, (23 + 41 * index) * 1e-9)

    # range changes both ways
    add("up_then_down", step((0, 30e-9), (20e-6, 1e-6), (60e-6, 20e-9)), 320e-6, 131e-9)
    add("down_then_up", step((0, 2e-6), (15e-6, 40e-9), (250e-6, 3e-6)), 300e-6, 7e-9)
    add("exponential_decay", exponential(5e-6, 10e-9, 60e-6), 600e-6, 177e-9)

    # overrange: a stuck loop, and fast range-2 events
    add("stuck_then_zero", step((0, 1e-3), (8e-6, 0.0)), 200e-6, 59e-9)
    add("stuck_then_1u", step((0, 1e-3), (8e-6, 1e-6)), 40e-6, 113e-9)
    add("fast_20u_then_5u", step((0, 20e-6), (15e-6, 5e-6)), 40e-6, 83e-9)
    add("fast_13u_then_zero", step((0, 13e-6), (15e-6, 0.0)), 200e-6, 229e-9)
    add("range2_10u", 10e-6, 40e-6, 191e-9)

    # FORCE and FRANGE
    add("forced_range2_20u", 20e-6, 20e-6, 43e-9, force=[(0, 1, 1)])
    add("forced_range1_then_released", 300e-9, 60e-6, 167e-9,
        force=[(0, 1, 0), (20.1e-6, 1, 1), (35.07e-6, 0, 1)])
    add("forced_range1_overrange", step((0, 50e-9), (10e-6, 1e-3), (12e-6, 50e-9)), 30e-6, 17e-9,
        force=[(0, 1, 0)])
    add("force_low_current_released", 20e-9, 400e-6, 101e-9, force=[(0, 1, 1), (30.03e-6, 0, 1)])

    # 40 MHz in a forced range 1 fills the event queue; short EV pulses keep the loop from sticking
    add("forced_range1_40MHz_queue", step((0, range1_rate(params, 40e6)), (3e-6, 0.0)), 40e-6, 31e-9,
        force=[(0, 1, 0)], width=10e-9)
    return trains


def write_train(path, run, clock_count):
    lines = [f"1 {clock_count} {run.clock_phase_ps} 0"]
    for time, level, select in run.force:
        lines.append(f"2 {round(time * 1e12)} {int(level)} {int(select)}")
    previous_fall = None
    for rise, fall in run.pulses:
        rise_ps = round(rise * 1e12)
        fall_ps = -1 if fall is None else round(fall * 1e12)
        if previous_fall == -1:
            raise BenchError(f"{path.name}: a pulse after one that never falls")
        if previous_fall is not None and rise_ps <= previous_fall:
            raise BenchError(f"{path.name}: EV pulses overlap at {rise_ps} ps")
        if 0 <= fall_ps <= rise_ps:
            raise BenchError(f"{path.name}: EV falls before it rises at {rise_ps} ps")
        previous_fall = fall_ps
        lines.append(f"3 {rise_ps} {fall_ps} 0")
    lines.append("9 0 0 0")
    path.write_text("\n".join(lines) + "\n")


def expected(run):
    return [(rsel, evt, tag, ovr, restore) for _, rsel, evt, tag, ovr, restore in run.clocks]


# comparison

def parse_replay(text):
    lines = text.splitlines()
    clocks = []
    for line in lines:
        if not line.strip():
            continue
        match = CLOCK_LINE.match(line)
        if match:
            if int(match.group(1)) != len(clocks):
                raise BenchError(f"clock {match.group(1)} out of order")
            clocks.append(tuple(match.group(k) for k in range(2, 7)))
            continue
        end = END_LINE.match(line)
        if end:
            if int(end.group(1)) != len(clocks):
                raise BenchError(f"log ends after {len(clocks)} of {end.group(1)} clocks")
            return clocks
        raise BenchError(f"unparsed line: {line!r}")
    raise BenchError(f"log truncated after {len(clocks)} clocks")


def features(clocks):
    values = [tuple(str(value) for value in row) for row in clocks]
    found = {name: [] for name in ITEMS}
    previous = ("0", "0", "0", "0", "0")
    for index, (rsel, evt, tag, ovr, restore) in enumerate(values):
        if evt != "0":
            found["evt"].append(index)
            found["range_tags"].append(tag)
        if rsel != previous[0]:
            found["range_changes"].append((index, rsel))
        if ovr != previous[3]:
            found["ovr"].append((index, ovr))
        if restore != "0":
            found["restore"].append(index)
        previous = (rsel, evt, tag, ovr, restore)
    return found


def compare(model_clocks, logged_clocks):
    """Items on which the controller and the model differ, with the first difference of each."""
    if len(model_clocks) != len(logged_clocks):
        return {"clocks": f"model {len(model_clocks)}, log {len(logged_clocks)}"}
    model, logged = features(model_clocks), features(logged_clocks)
    differences = {}
    for name in ITEMS:
        if model[name] != logged[name]:
            first = next((k for k, (a, b) in enumerate(zip(model[name], logged[name])) if a != b),
                         min(len(model[name]), len(logged[name])))
            differences[name] = (f"{len(model[name])} in the model, {len(logged[name])} logged, "
                                 f"first difference at entry {first}")
    return differences


def parse_reset(text, cases=RESET_CASES):
    results = []
    for line in text.splitlines():
        if not line.strip():
            continue
        match = RESET_LINE.match(line)
        if match:
            results.append(tuple(int(group) for group in match.groups()))
            continue
        end = END_LINE.match(line)
        if end:
            if int(end.group(1)) != len(results) or len(results) != cases:
                raise BenchError(f"reset test ends after {len(results)} cases, "
                                 f"{end.group(1)} announced, {cases} expected")
            return {"x_outputs": sum(r[2] for r in results), "reset_errors": sum(r[3] for r in results),
                    "reset_cases": len(results)}
        raise BenchError(f"unparsed reset line: {line!r}")
    raise BenchError(f"reset log truncated after {len(results)} cases")


# tools

def tools():
    for name in ("iverilog", "vvp"):
        if shutil.which(name) is None:
            raise BenchError(f"{name} is not installed")


def build(folder, top, bench):
    image = folder / f"{top}.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [bench]
    result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
                            capture_output=True, text=True, timeout=120)
    if result.returncode:
        raise BenchError(f"iverilog failed on {bench.name}: " + (result.stderr or result.stdout).strip())
    return image


def simulate(image, log, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=600)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"vvp exited with {result.returncode}, see {log.name}")
    return result.stdout


def run(folder):
    tools()
    params = Params.nominal()
    trains = folder / "trains"
    trains.mkdir(parents=True, exist_ok=True)
    replay = build(folder, "replay_tb", REPLAY)

    failures = 0
    clocks = 0
    report = []
    for name, current, stop, phase, force, width in scenarios(params):
        model_run = autorange.run(params, current, stop, clock_phase=phase, force=force, width=width)
        train = trains / f"{name}.txt"
        write_train(train, model_run, len(model_run.clocks))
        logged = parse_replay(simulate(replay, trains / f"{name}.log", f"+train={train}"))
        differences = compare(expected(model_run), logged)
        failures += len(differences)
        clocks += len(logged)
        model_features = features(expected(model_run))
        report.append(f"{name}: {len(logged)} clocks, {len(model_run.events)} events, "
                      f"{len(model_features['evt'])} EVT, RSEL (clock, level) {model_features['range_changes']}, "
                      f"OVR {model_features['ovr']}, {len(model_features['restore'])} RESTORE")
        for item, text in differences.items():
            report.append(f"  MISMATCH {item}: {text}")

    reset_image = build(folder, "reset_tb", RESET)
    reset = parse_reset(simulate(reset_image, folder / "reset_tb.log"))
    failures += reset["reset_errors"]
    report.append(f"reset: {reset['reset_cases']} cases, {reset['x_outputs']} unknown outputs, "
                  f"{reset['reset_errors']} outputs unlike the model's reset state")
    (folder / "logic_report.txt").write_text("\n".join(report) + "\n")
    return {"failures": failures, "x_outputs": reset["x_outputs"], "trains": len(scenarios(params)),
            "clocks": clocks, "reset_cases": reset["reset_cases"]}


def main():
    return command.serve(run, (BenchError, subprocess.TimeoutExpired, OSError, ValueError), "logic bench")


if __name__ == "__main__":
    sys.exit(main())
