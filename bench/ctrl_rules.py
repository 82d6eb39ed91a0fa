"""Runs the controller's self-checking Icarus bench and prints its failures."""
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import command  # noqa: E402

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


class BenchError(Exception):
    pass


def parse(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the bench printed nothing")
    summary = SUMMARY.match(lines[-1])
    if not summary:
        raise BenchError(f"last line is not a summary: {lines[-1]!r}")
    passed, failed = (int(group) for group in summary.groups())
    passes = sum(line.startswith("PASS") for line in lines)
    fails = [line for line in lines if line.startswith("FAIL")]
    if passes != passed or len(fails) != failed:
        raise BenchError(f"summary says {passed} passed and {failed} failed, "
                         f"the log shows {passes} and {len(fails)}")
    low_input = [line for line in fails if "overrange" in line.lower()]
    return {"checks": passed + failed, "failures": failed, "overrange_failures": len(low_input)}


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = folder / "ctrl_tb.vvp"
    sources = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tests" / "rtl" / "ctrl_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-s", "ctrl_tb", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    if build.returncode:
        raise BenchError("iverilog failed: " + build.stderr.strip())
    simulation = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "ctrl_tb.log").write_text(simulation.stdout + simulation.stderr)
    figures = parse(simulation.stdout)
    if simulation.returncode and figures["failures"] == 0:
        raise BenchError(f"vvp exited with {simulation.returncode}")
    return figures


def main():
    return command.serve(run, (BenchError, subprocess.TimeoutExpired), "controller bench")


if __name__ == "__main__":
    sys.exit(main())
