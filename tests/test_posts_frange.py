import posts
import synthetic

VDD = 3.3
VDDD = 1.2
RELEASE = 20e-6
UP = 22.1e-6
DOWN = 522.1e-6
STOP = 526.1e-6


def write(folder, first=139e-6, steady=(139e-6, 139e-6), bump_up=6e-3, bump_down=-3e-3,
          dip=-12e-3, up=UP, down=DOWN, range2_events=3, drop=None):
    range1 = [RELEASE + 1.39e-6]
    range2 = [up + first]
    for k in range(range2_events - 1):
        range2.append(range2[-1] + steady[k % len(steady)])
    after = [down + 1.39e-6 * (k + 1) for k in range(2)]
    events = synthetic.Pulses(range1 + range2 + after, VDD)

    def iin(time):
        deviation = 0.5e-3
        if up <= time < down:
            deviation += bump_up * (time - up) / (time - up + 5e-6)
        if down <= time <= down + 1e-6:
            deviation += bump_down * (1.0 - (time - down) / 1e-6)
        # S dips at every swap, just after its event
        for e in events.starts:
            if e + 5e-9 <= time <= e + 300e-9:
                deviation += dip
        return 1.0 + deviation

    frange = synthetic.steps([(0, 0.0), (up, VDDD), (down, 0.0)])
    reset = synthetic.steps([(0, VDDD), (3e-6, 0.0), (RELEASE, VDDD)])
    columns = {"v(xdut.ev)": events, "v(iin)": iin, "v(vrefl)": lambda t: 1.0,
               "v(frange)": frange, "v(rst_n)": reset, "v(xdut.xflag)": lambda t: 0.0}
    if drop:
        del columns[drop]
    marks = list(events.marks()) + frange.marks + reset.marks + [down + 1e-6]
    marks += [e + d for e in events.starts for d in (4e-9, 5e-9, 300e-9, 301e-9)]
    names, rows = synthetic.sample(STOP, columns, marks, step=200e-9)
    synthetic.write(folder / "frange.dat", names, rows)


def test_known_answer(tmp_path):
    # IIN settles toward 6.5 mV above VREFL in range 2; the swap dips stay out of both windows
    write(tmp_path, first=146e-6)
    code, figures = posts.run("frange_post.py", tmp_path)
    assert code == 0
    expected_up = 0.5 + 6.0 * 146 / 151
    assert abs(figures["iin_up_mv"] - expected_up) < 0.01
    assert abs(figures["iin_down_mv"] - 2.5) < 0.01
    assert abs(figures["iin_mv"] - expected_up) < 0.01
    assert abs(figures["first_err_pct"] - 100 * 7 / 139) < 0.01
    assert abs(figures["first_period_us"] - 146.0) < 0.01


def test_worst_window_in_both_orders(tmp_path):
    write(tmp_path, bump_up=1e-3, bump_down=-9e-3)
    code, figures = posts.run("frange_post.py", tmp_path)
    assert code == 0
    assert abs(figures["iin_mv"] - 8.5) < 0.01
    write(tmp_path, bump_up=-12e-3, bump_down=2e-3)
    code, figures = posts.run("frange_post.py", tmp_path)
    assert abs(figures["iin_mv"] - (12.0 * 139 / 144 - 0.5)) < 0.01


def test_first_period_short_and_same_capacitor(tmp_path):
    # the capacitors alternate 130 us and 148 us; the first runs on the 148 us one
    write(tmp_path, first=133.2e-6, steady=(130e-6, 148e-6))
    code, figures = posts.run("frange_post.py", tmp_path)
    assert code == 0
    assert abs(figures["steady_period_us"] - 148.0) < 0.01
    assert abs(figures["first_err_pct"] - 10.0) < 0.01


def test_failures(tmp_path):
    code, figures = posts.run("frange_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, range2_events=2)
    code, figures = posts.run("frange_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, drop="v(iin)")
    code, figures = posts.run("frange_post.py", tmp_path)
    assert code != 0 and figures == {}
    # FRANGE never comes back down
    write(tmp_path, down=STOP + 1e-6)
    code, figures = posts.run("frange_post.py", tmp_path)
    assert code != 0 and figures == {}
