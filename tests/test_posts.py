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


def write_conv(path, range1_period, range2_period, unknown=0.0):
    range1 = [22e-6 + k * range1_period for k in range(7)]
    range2 = [100e-6 + k * range2_period for k in range(7)]
    starts = range1 + range2
    event = pulses(starts)
    phase_level = 0.0
    lines = [" time v(xdut.ev) v(xdut.ph) v(xdut.xflag)"]
    last = 0.0
    for t, level in event:
        if level > 0 and last == 0:
            phase_level = 3.3 - phase_level
        last = level
        lines.append(f" {t:.9e} {level} {phase_level} {unknown if t > 3e-6 else 0.0}")
    path.write_text("\n".join(lines) + "\n")


def test_conv_known_answer(tmp_path):
    # 10.5 us at 10 nA is +5 %, 9.8 us at 1 uA is -2 %
    write_conv(tmp_path / "conv.dat", 10.5e-6, 9.8e-6)
    code, figures = run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q1_err_pct"] - 5.0) < 0.2
    assert abs(figures["q2_err_pct"] + 2.0) < 0.2
    assert abs(figures["q_err_pct"] - 5.0) < 0.2


def test_conv_worst_in_either_range(tmp_path):
    write_conv(tmp_path / "conv.dat", 10.1e-6, 9.0e-6)
    code, figures = run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q_err_pct"] - 10.0) < 0.2
    write_conv(tmp_path / "conv.dat", 9.0e-6, 10.1e-6)
    code, figures = run("conv_post.py", tmp_path)
    assert abs(figures["q_err_pct"] - 10.0) < 0.2


def test_conv_unknown_output_fails(tmp_path):
    write_conv(tmp_path / "conv.dat", 10e-6, 10e-6, unknown=1.2)
    code, _ = run("conv_post.py", tmp_path)
    assert code != 0


def test_conv_missing_and_garbled(tmp_path):
    code, _ = run("conv_post.py", tmp_path)
    assert code != 0
    (tmp_path / "conv.dat").write_text(" time v(xdut.ev)\n 0 0\n 1e-9 abc\n 2e-9 0\n")
    code, _ = run("conv_post.py", tmp_path)
    assert code != 0


def test_conv_too_few_events(tmp_path):
    write_conv(tmp_path / "conv.dat", 10e-6, 40e-6)
    code, _ = run("conv_post.py", tmp_path)
    assert code != 0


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
