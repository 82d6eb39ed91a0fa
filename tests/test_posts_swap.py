import math

import posts
import synthetic

THRESHOLD_VDD = 3.3


def s_wave(edges, dips):
    # S dips at each swap and comes back exponentially; dips holds (depth, time constant)
    def s(time):
        value = 1.0
        for edge, (depth, tau) in zip(edges, dips):
            if time >= edge:
                value -= depth * math.exp(-(time - edge) / tau)
        return value
    return s


def write(folder, dips1, dips2, drop=None, step=2e-9):
    edges1 = [22.5e-6, 23.5e-6, 24.5e-6]
    edges2 = [31.5e-6, 32.5e-6, 33.5e-6]
    event = synthetic.Pulses(edges1 + edges2, THRESHOLD_VDD)
    s = s_wave(edges1 + edges2, dips1 + dips2)
    times = [21e-6 + k * step for k in range(int(13e-6 / step) + 1)]
    names = ["time", "v(xdut.s)", "v(xdut.out)", "v(xdut.ev)"]
    rows = [[t, s(t), 1.5, event(t)] for t in times]
    synthetic.write(folder / "swapwave.dat", names, rows, drop=drop)


def run(folder):
    return posts.run("swap_post.py", folder)


def test_known_answer(tmp_path):
    # 40 mV with 40 ns is back within 1 mV after 40 ns x ln 40 = 147.6 ns; 100 mV with 20 ns after 92.1 ns
    write(tmp_path, [(0.04, 40e-9)] * 3, [(0.1, 20e-9)] * 3)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["recovery_r1_ns"] - 40 * math.log(40)) < 3
    assert abs(figures["recovery_r2_ns"] - 20 * math.log(100)) < 3


def test_worst_swap_in_either_order(tmp_path):
    slow, fast = (0.04, 60e-9), (0.04, 20e-9)
    for dips in ([slow, fast, fast], [fast, slow, fast]):
        write(tmp_path, dips, [fast] * 3)
        code, figures = run(tmp_path)
        assert code == 0
        assert abs(figures["recovery_r1_ns"] - 60 * math.log(40)) < 3


def test_rise_counts_as_well_as_dip(tmp_path):
    write(tmp_path, [(0.04, 40e-9)] * 3, [(-0.04, 50e-9)] * 3)
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["recovery_r2_ns"] - 50 * math.log(40)) < 3


def test_no_recovery_fails(tmp_path):
    write(tmp_path, [(0.04, 40e-9)] * 3, [(0.1, 400e-9)] * 3)
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}


def test_missing_and_garbled(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, [(0.04, 40e-9)] * 3, [(0.1, 20e-9)] * 3, drop="v(xdut.s)")
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, [(0.04, 40e-9)] * 3, [(0.1, 20e-9)] * 3)
    text = (tmp_path / "swapwave.dat").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "swapwave.dat").write_text("\n".join(text) + "\n")
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
