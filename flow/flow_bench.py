"""Runs the stock OpenROAD flow on the controller and prints its violations and worst slacks."""
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import command  # noqa: E402
DESIGN = pathlib.Path("ihp-sg13g2") / "ctrl" / "base"
OUTPUTS = ("ph", "rsel", "hold", "restore", "evt", "evt_range", "ovr")

SECTION_RULE = re.compile(r"^=+$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
ANTENNA = re.compile(r"Found (\d+) (net|pin) violations")


class ReportError(Exception):
    pass


def sections(text):
    # the flow's reports are titled blocks: a rule, a title, a rule of dashes, then the body
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if SECTION_RULE.match(lines[index].strip()) and index + 2 < len(lines) \
                and lines[index + 2].startswith("---"):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not SECTION_RULE.match(lines[index].strip()):
                body.append(lines[index])
                index += 1
            found[title] = "\n".join(body)
        else:
            index += 1
    return found


def section(found, stage, title):
    key = f"{stage} {title}"
    if key not in found:
        raise ReportError(f"no section '{key}'")
    return found[key]


def path_slacks(body):
    # (corner, slack) for every path of a report_checks body
    paths = []
    starts = 0
    corner = None
    for line in body.splitlines():
        text = line.strip()
        if text.startswith("Startpoint:"):
            starts += 1
            corner = None
        match = CORNER.match(text)
        if match:
            corner = match.group(1)
        if "slack" in text:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"unparsed slack line: {text!r}")
            if corner is None:
                raise ReportError(f"slack without a corner: {text!r}")
            paths.append((corner, float(match.group(1))))
            corner = None
    if not paths:
        raise ReportError("no path with a slack")
    if len(paths) != starts:
        raise ReportError(f"{starts} paths but {len(paths)} slacks")
    return paths


def corner_slack(text, metrics, stage, kind, corner):
    # The flow reports one path per group, the worst over both corners, so a group whose worst
    # path lies at the other corner hides this corner's figure. The figure is therefore accepted
    # only where the flow's worst slack over both corners is this corner's, and is then taken
    # from the metrics, which are not rounded to 10 ps.
    delay = "max" if kind == "setup" else "min"
    paths = path_slacks(section(sections(text), stage, f"report_checks -path_delay {delay}"))
    mine = [slack for name, slack in paths if name == corner]
    if not mine:
        raise ReportError(f"no {kind} path at the {corner} corner")
    figure = min(mine)
    key = f"{stage}__timing__{kind}__ws"
    overall = metrics.get(key)
    if isinstance(overall, bool) or not isinstance(overall, (int, float)):
        raise ReportError(f"no number under {key} in the flow's metrics")
    # the text report rounds to 10 ps
    if abs(overall - figure) > 0.0051:
        raise ReportError(f"worst {kind} slack {overall} lies outside the {corner} corner's "
                          f"reported paths (worst there {figure})")
    return overall


def drc_violations(text):
    # the detailed router's report lists one 'violation type' block per marker, and nothing when clean
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(line.strip().startswith("violation type:") for line in lines)
    if lines and count == 0:
        raise ReportError(f"unrecognised routing report line: {lines[0].strip()!r}")
    return count


def antenna_violations(text):
    counts = {}
    for match in ANTENNA.finditer(text):
        counts[match.group(2)] = int(match.group(1))
    if set(counts) != {"net", "pin"}:
        raise ReportError("the antenna check gave no net and pin counts")
    return counts["net"] + counts["pin"]


def read_text(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    final = read_text(reports / "6_finish.rpt")
    try:
        metrics = json.loads(read_text(logs / "6_report.json"))
    except ValueError as error:
        raise ReportError(f"6_report.json is not JSON: {error}")
    if not isinstance(metrics, dict):
        raise ReportError("6_report.json holds no table of metrics")
    violations = drc_violations(read_text(reports / "5_route_drc.rpt"))
    violations += antenna_violations(read_text(logs / "5_2_route.log"))
    return {
        "violations": violations,
        "setup_slack_ns": corner_slack(final, metrics, "finish", "setup", "slow"),
        "hold_slack_ns": corner_slack(final, metrics, "finish", "hold", "fast"),
    }


def output_delay(work):
    results = work / "results" / DESIGN
    script = ROOT / "flow" / "output_delay.tcl"
    environment = dict(os.environ, RESULTS=str(results), ORCIF_ROOT=str(ROOT))
    run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, env=environment, timeout=600)
    (work / "output_delay.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise ReportError(f"OpenSTA exited with {run.returncode}")
    delays = {}
    for line in run.stdout.splitlines():
        match = re.match(r"^output (\S+) (-?\d+(?:\.\d+)?)$", line.strip())
        if match:
            delays[match.group(1)] = float(match.group(2))
    missing = set(OUTPUTS) - set(delays)
    if missing:
        raise ReportError(f"no path delay for {', '.join(sorted(missing))}")
    return max(delays.values())


def run_flow(folder):
    work = folder / "flow"
    with open(folder / "flow.log", "w") as log:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), str(work)],
                             stdout=log, stderr=subprocess.STDOUT, timeout=3600)
    if run.returncode:
        raise ReportError(f"the flow exited with {run.returncode} (flow.log)")
    result = figures(work)
    result["out_delay_ns"] = output_delay(work)
    return result


def main():
    return command.serve(run_flow, (ReportError, subprocess.TimeoutExpired, OSError), "flow bench")


if __name__ == "__main__":
    sys.exit(main())
