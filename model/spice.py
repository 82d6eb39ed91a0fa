import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set; run this through signoff")
    return value


def expand(path, folder, seen=()):
    # .include of a project file is read in, with $ROOT resolved, so that the deck stands alone
    # in its run folder; d_cosim's model file is linked there, because ngspice lowers the case
    # of a path in sim_args
    path = Path(path)
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}")
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).split("\n"):
        match = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if match and match[1].startswith(str(ROOT)):
            lines.append(expand(match[1], folder, (*seen, path)))
            continue
        cosim = re.search(r'sim_args=\["([^"]+)"\]', line)
        if cosim:
            target = Path(cosim[1])
            if not target.exists():
                raise SimulationError(f"{target} is missing; run make rtl")
            link = Path(folder) / "ctrl.vvp"
            if link.is_symlink() or link.exists():
                link.unlink()
            link.symlink_to(target)
            line = line.replace(cosim[1], "./ctrl.vvp")
        lines.append(line)
    return "\n".join(lines)


def deck(template, folder, fields=None):
    # the template's title line, the corner's models and parameters, the cells of the bench,
    # then the rest of the template
    title, _, body = expand(template, folder).partition("\n")
    for name, value in (fields or {}).items():
        body = body.replace("@" + name + "@", value)
    left = re.findall(r"@\w+@", body)
    if left:
        raise SimulationError(f"{template}: no value for {sorted(set(left))}")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}\n.end\n"


def run(name, template, fields=None):
    # each run has its own folder under the bench's, holding run.sp and run.log as the decks of
    # plain benches do, so the CI's CPU count finds it; any error line, a missing CPU line or a
    # non-zero exit fails the run
    folder = Path(environment("SIGNOFF_DIR")) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(template, folder, fields))
    log = folder / "run.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    problems = [line for line in output.split("\n")
                if re.match(r"\s*(error|fatal)\b", line, re.I) or "timestep too small" in line.lower()
                or re.search(r"measure\s+\S+\s+failed|simulation interrupted|singular matrix", line, re.I)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed: {reason.strip()} (see {log})")
    cpu = re.search(r"ngspice cpu seconds: (\S+)", output)
    if not cpu:
        raise SimulationError(f"{name}: the run printed no CPU time (see {log})")
    return folder, output, cpu_seconds(cpu[1])


def cpu_seconds(text):
    # ps prints [[dd-]hh:]mm:ss
    days, _, clock = text.rpartition("-")
    parts = [float(part) for part in clock.split(":")]
    seconds = 0.0
    for part in parts:
        seconds = seconds * 60 + part
    return seconds + (float(days) * 86400 if days else 0.0)


def values(output, names):
    # 'name = number' lines that the deck prints
    found = {}
    for name in names:
        matches = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*(\S+)", output)
        if not matches:
            raise SimulationError(f"the run printed no {name}")
        try:
            found[name] = float(matches[-1])
        except ValueError:
            raise SimulationError(f"{name} = {matches[-1]!r} is not a number")
    return found
