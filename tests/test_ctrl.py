import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
WRAPPER = ROOT / "spice" / "ctrl_cosim.sv"
BENCHES = ROOT / "tests" / "rtl"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def run_bench(tmp_path, top, sources):
    image = tmp_path / f"{top}.vvp"
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-s", top, "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=60,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    run = subprocess.run(
        [tool("vvp"), "-n", str(image)],
        capture_output=True, text=True, timeout=60,
    )
    lines = run.stdout.strip().splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    assert run.returncode == 0, run.stdout + run.stderr
    assert lines, "the bench printed nothing"

    summary = SUMMARY.match(lines[-1])
    assert summary, f"last line is not a summary: {lines[-1]!r}"
    passed, failed = map(int, summary.groups())
    assert failed == 0
    assert passed == sum(line.startswith("PASS") for line in lines)
    return passed


def test_controller_bench(tmp_path):
    passed = run_bench(tmp_path, "ctrl_tb", [*RTL, BENCHES / "ctrl_tb.sv"])
    assert passed >= 100


def test_cosim_wrapper_flags_unknown_outputs(tmp_path):
    passed = run_bench(tmp_path, "ctrl_cosim_tb", [*RTL, WRAPPER, BENCHES / "ctrl_cosim_tb.sv"])
    assert passed == 5
