import posts
import synthetic

VDD = 3.3
VDDD = 1.2
RELEASE = 59e-6


def ramp(start, level, rise=4.5e-6):
    def value(time):
        if time <= start:
            return 0.0
        return level * min(1.0, (time - start) / rise)
    value.marks = [start, start + rise]
    return value


def write(folder, periods, first=10e-6, vddd_start=50.5e-6, hold_drop=None, iin_step=2e-3,
          unknown_at=None, stop=143e-6):
    after = [RELEASE + first]
    for period in periods:
        after.append(after[-1] + period)
    events = synthetic.Pulses([t for t in after if t < stop], VDD)
    reset = synthetic.steps([(0, VDDD), (58e-6, 0.0), (RELEASE, VDDD)])
    vdda = ramp(0.5e-6, VDD)
    vddd = ramp(vddd_start, VDDD)

    def hold(time):
        if hold_drop is not None and hold_drop <= time <= hold_drop + 1e-6:
            return 0.5 * VDD
        return VDD if 0.5e-6 < time < 56e-6 else 0.0

    columns = {"v(xdut.ev)": events, "v(rst_n)": reset,
               "v(xdut.xflag)": lambda t: VDDD if unknown_at is not None and t >= unknown_at else 0.0,
               "v(vdda)": vdda, "v(vddd)": vddd, "v(xdut.rst)": hold,
               "v(iin)": lambda t: 1.0 + (iin_step if 20e-6 <= t <= 30e-6 else 0.0),
               "v(vrefl)": lambda t: 1.0}
    marks = list(events.marks()) + reset.marks + vdda.marks + vddd.marks + [20e-6, 30e-6]
    names, rows = synthetic.sample(stop, columns, marks)
    synthetic.write(folder / "pwrup.dat", names, rows)


def test_known_answer(tmp_path):
    write(tmp_path, [11e-6, 10e-6, 9.7e-6, 10e-6, 10e-6], first=20e-6)
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q_err_pct"] - 10.0) < 0.01
    assert abs(figures["iin_mv"] - 2.0) < 0.01


def test_worst_in_both_orders(tmp_path):
    write(tmp_path, [10.6e-6, 10e-6, 9.2e-6, 10e-6, 10e-6])
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert abs(figures["q_err_pct"] - 8.0) < 0.01
    write(tmp_path, [9.4e-6, 10e-6, 10.8e-6, 10e-6, 10e-6], iin_step=-3e-3)
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert abs(figures["q_err_pct"] - 8.0) < 0.01
    assert abs(figures["iin_mv"] - 3.0) < 0.01


def test_factor_of_two(tmp_path):
    write(tmp_path, [20e-6] * 5, stop=190e-6)
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q_err_pct"] - 100.0) < 0.01


def test_hold_lost_while_vddd_absent_fails(tmp_path):
    write(tmp_path, [10e-6] * 5, hold_drop=30e-6)
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_vddd_with_vdda_fails(tmp_path):
    # supplies together: the run does not show the power-on hold at all
    write(tmp_path, [10e-6] * 5, vddd_start=0.5e-6)
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_too_few_missing_unknown_and_garbled_fail(tmp_path):
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, [10e-6] * 4, stop=120e-6)
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, [10e-6] * 5, unknown_at=100e-6)
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert code != 0 and figures == {}
    (tmp_path / "pwrup.dat").write_text(" time v(xdut.ev) v(rst_n)\n 0 0 1.2\n 1e-9 0\n")
    code, figures = posts.run("pwrup_post.py", tmp_path)
    assert code != 0 and figures == {}
