import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(__file__))
from posts import run

BENCH = os.path.join(os.path.dirname(__file__), "..", "bench")


def pulses(starts, width=50e-9, high=3.3, step=10e-9):
    edges = sorted(starts)
    rows = []
    t = 0.0
    stop = edges[-1] + 1e-6
    count = 0
    while t < stop:
        level = high if any(s <= t < s + width for s in edges) else 0.0
        rows.append((t, level))
        count += 1
        t = count * step
    return rows


def write_supply(path, idd1, idd2):
    lines = [" time v(xdut.ev) i(vdda)"]
    starts = [22e-6 + 10e-6 * k for k in range(4)] + [60e-6 + 10e-6 * k for k in range(4)]
    for t, level in pulses(starts, step=20e-9):
        current = idd1 if t < 56e-6 else idd2
        lines.append(f" {t:.9e} {level} {-current}")
    path.write_text("\n".join(lines) + "\n")


def test_supply_known_answer_and_copy(tmp_path):
    # range 2 draws its mirrored copy of 0.1 uA on top of 30 uA
    write_supply(tmp_path / "supply.dat", 25e-6, 30.1e-6)
    code, figures = run("supply_post.py", tmp_path)
    assert code == 0
    assert abs(figures["idd1_ua"] - 25.0) < 0.01
    assert abs(figures["idd2_ua"] - 30.0) < 0.01
    assert abs(figures["idd_ua"] - 30.0) < 0.01
    write_supply(tmp_path / "supply.dat", 32e-6, 20.1e-6)
    code, figures = run("supply_post.py", tmp_path)
    assert abs(figures["idd_ua"] - 32.0) < 0.01


def test_supply_missing(tmp_path):
    code, _ = run("supply_post.py", tmp_path)
    assert code != 0
    write_supply(tmp_path / "supply.dat", 25e-6, 30e-6)
    env_code, _ = subprocess.run([sys.executable, os.path.join(BENCH, "supply_post.py")],
                                 env={k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF")}
                                 | {"SIGNOFF_DIR": str(tmp_path)},
                                 capture_output=True).returncode, None
    assert env_code != 0
