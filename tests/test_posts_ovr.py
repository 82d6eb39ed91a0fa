import posts
import synthetic

VDD = 3.3
VDDD = 1.2
CHANGE = 26e-6
STOP = 41e-6


def write(folder, periods, flag=(23e-6, 36e-6), first=1e-6, vdd=VDD, vddd=VDDD):
    # events at 20 uA until the change, then a first event and the given periods
    events = [20e-6 + 0.5e-6 * k for k in range(1, 8)]
    after = [CHANGE + first]
    for period in periods:
        after.append(after[-1] + period)
    pulses = synthetic.Pulses(events + [t for t in after if t < STOP], vdd)
    reset = synthetic.steps([(0, vddd), (3e-6, 0.0), (20e-6, vddd)])
    ovr = synthetic.steps([(0, 0.0), (flag[0], vddd), (flag[1], 0.0)]) if flag else (lambda t: 0.0)
    columns = {"v(xdut.ev)": pulses, "v(ovr)": ovr, "v(rst_n)": reset, "v(xdut.xflag)": lambda t: 0.0}
    marks = list(pulses.marks()) + reset.marks + (ovr.marks if flag else [])
    names, rows = synthetic.sample(STOP, columns, marks, step=50e-9)
    synthetic.write(folder / "ovr.dat", names, rows)


def test_known_answer(tmp_path):
    write(tmp_path, [2.1e-6, 2e-6, 1.9e-6, 2.3e-6, 2e-6])
    code, figures = posts.run("ovr_post.py", tmp_path)
    assert code == 0
    assert figures["ovr_seen"] == 1.0
    assert abs(figures["q_err_pct"] - 15.0) < 0.01


def test_worst_in_both_orders(tmp_path):
    write(tmp_path, [1.8e-6, 2.3e-6, 2e-6, 2e-6, 2e-6], flag=None)
    code, figures = posts.run("ovr_post.py", tmp_path)
    assert code == 0
    assert figures["ovr_seen"] == 0.0
    assert abs(figures["q_err_pct"] - 15.0) < 0.01
    write(tmp_path, [2.3e-6, 1.6e-6, 2e-6, 2e-6, 2e-6], flag=None)
    code, figures = posts.run("ovr_post.py", tmp_path)
    assert abs(figures["q_err_pct"] - 20.0) < 0.01


def test_flag_before_release_is_not_seen(tmp_path):
    write(tmp_path, [2e-6] * 5, flag=(1e-6, 2e-6))
    code, figures = posts.run("ovr_post.py", tmp_path)
    assert code == 0
    assert figures["ovr_seen"] == 0.0
    assert abs(figures["q_err_pct"]) < 0.01


def test_flag_threshold_follows_vddd(tmp_path):
    # a 1.08 V flag seen against a 3.3 V digital supply would stay below half of it
    write(tmp_path, [2e-6] * 5, vddd=1.08)
    code, figures = posts.run("ovr_post.py", tmp_path, vddd="1.08")
    assert figures["ovr_seen"] == 1.0
    code, figures = posts.run("ovr_post.py", tmp_path, vddd="3.3")
    assert code != 0 or figures["ovr_seen"] == 0.0


def test_no_recovery_fails(tmp_path):
    write(tmp_path, [2e-6] * 4)
    code, figures = posts.run("ovr_post.py", tmp_path)
    assert code != 0 and figures == {}
    code, figures = posts.run("ovr_post.py", tmp_path / "none")
    assert code != 0 and figures == {}
