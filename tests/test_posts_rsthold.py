import posts
import synthetic

VDD = 3.3
VDDD = 1.2
RELEASE = 135e-6


def write(folder, periods, first=10e-6, hold_start=35e-6, unknown_at=None, stop=219e-6):
    before = [20e-6 + 10e-6]
    after = [RELEASE + first]
    for period in periods:
        after.append(after[-1] + period)
    events = synthetic.Pulses(before + [t for t in after if t < stop], VDD)
    reset = synthetic.steps([(0, VDDD), (3e-6, 0.0), (20e-6, VDDD), (hold_start, 0.0), (RELEASE, VDDD)])
    columns = {"v(xdut.ev)": events, "v(rst_n)": reset,
               "v(xdut.xflag)": lambda t: VDDD if unknown_at is not None and t >= unknown_at else 0.0}
    names, rows = synthetic.sample(stop, columns, list(events.marks()) + reset.marks)
    synthetic.write(folder / "rsthold.dat", names, rows)


def test_known_answer_first_interval_dropped(tmp_path):
    # the release-to-first-event interval is no period and is not counted, however long
    write(tmp_path, [11e-6, 10e-6, 9.7e-6, 10e-6, 10e-6], first=20e-6)
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q_err_pct"] - 10.0) < 0.01


def test_worst_in_both_orders(tmp_path):
    write(tmp_path, [10.6e-6, 10e-6, 9.2e-6, 10e-6, 10e-6])
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert abs(figures["q_err_pct"] - 8.0) < 0.01
    write(tmp_path, [9.4e-6, 10e-6, 10.8e-6, 10e-6, 10e-6])
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert abs(figures["q_err_pct"] - 8.0) < 0.01


def test_factor_of_two(tmp_path):
    write(tmp_path, [20e-6] * 5, stop=276e-6)
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q_err_pct"] - 100.0) < 0.01


def test_too_few_events_fail(tmp_path):
    # five events after the release, six needed
    write(tmp_path, [10e-6] * 4, stop=201e-6)
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_short_hold_missing_and_unknown_fail(tmp_path):
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, [10e-6] * 5, hold_start=76e-6)
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, [10e-6] * 5, unknown_at=166e-6)
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert code != 0 and figures == {}
    (tmp_path / "rsthold.dat").write_text(" time v(xdut.ev) v(rst_n) v(xdut.xflag)\n 0 0 1.2 0\n 1e-9 0 1.2\n")
    code, figures = posts.run("rsthold_post.py", tmp_path)
    assert code != 0 and figures == {}
