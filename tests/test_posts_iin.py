import posts
import synthetic

VDD = 3.3
VDDD = 1.2
RELEASE = 20e-6
UP = 46e-6
WINDOWS = [(26e-6, 45e-6), (180e-6, 200e-6), (218e-6, 226e-6), (232e-6, 236e-6)]
STOP = 236.5e-6


def write(folder, offsets=(0.5e-3, -2e-3, 1e-3, 3e-3), drift=0.0, up=UP, windows=WINDOWS,
          drop=None):
    def iin(time):
        for (start, stop), offset in zip(windows, offsets):
            if start - 1e-6 <= time <= stop + 1e-6:
                position = min(max(time, start), stop)
                return 1.0 + offset + drift * (position - start) / (stop - start)
        # far off between the windows, so a window read in the wrong place shows
        return 1.3

    levels = [(0, 0.0)]
    for start, stop in windows:
        levels += [(start, 1.0), (stop, 0.0)]
    window = synthetic.steps(levels)
    steer = synthetic.steps([(0, 0.0), (up, VDD)])
    reset = synthetic.steps([(0, VDDD), (3e-6, 0.0), (RELEASE, VDDD)])
    columns = {"v(iin)": iin, "v(vrefl)": lambda t: 1.0, "v(xdut.t23)": steer,
               "v(window)": window, "v(rst_n)": reset, "v(xdut.xflag)": lambda t: 0.0}
    if drop:
        del columns[drop]
    marks = window.marks + steer.marks + reset.marks
    marks += [t + d for start, stop in windows for t in (start, stop) for d in (-1e-6, 1e-6)]
    names, rows = synthetic.sample(STOP, columns, marks, step=200e-9)
    synthetic.write(folder / "iin.dat", names, rows)


def test_known_answer(tmp_path):
    write(tmp_path)
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code == 0
    assert abs(figures["r1_10n_mv"] - 0.5) < 0.01
    assert abs(figures["r2_64n_mv"] + 2.0) < 0.01
    assert abs(figures["r2_1u_mv"] - 1.0) < 0.01
    assert abs(figures["r2_10u_mv"] - 3.0) < 0.01
    assert abs(figures["offset_mv"] - 3.0) < 0.01
    assert abs(figures["drift_mv"]) < 0.01


def test_worst_in_both_orders(tmp_path):
    write(tmp_path, offsets=(0.5e-3, -7e-3, 1e-3, 4e-3))
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code == 0 and abs(figures["offset_mv"] - 7.0) < 0.01
    write(tmp_path, offsets=(-6e-3, 2e-3, 1e-3, -4e-3))
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code == 0 and abs(figures["offset_mv"] - 6.0) < 0.01


def test_settling_drift(tmp_path):
    # a linear drift of 0.8 mV across each window moves the halves apart by 0.4 mV
    write(tmp_path, drift=0.8e-3)
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code == 0
    assert abs(figures["drift_mv"] - 0.4) < 0.01
    assert abs(figures["r2_10u_mv"] - 3.4) < 0.01
    write(tmp_path, drift=-1.2e-3)
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_failures(tmp_path):
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, drop="v(iin)")
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code != 0 and figures == {}
    # T2 closes after the first range-2 window has opened
    write(tmp_path, up=185e-6)
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code != 0 and figures == {}
    # T2 closed in the range-1 window
    write(tmp_path, up=30e-6)
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, windows=WINDOWS[:3])
    code, figures = posts.run("iin_post.py", tmp_path)
    assert code != 0 and figures == {}
