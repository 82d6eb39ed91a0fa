import posts
import synthetic

VDDD = 1.2
RELEASE = 20e-6


def write(folder, name, events, changes, stop, unknown_at=None):
    """events: times of EVT pulses; changes: (time, level) of RANGE, starting at 0."""
    evt = synthetic.Pulses(events, VDDD, width=250e-9)
    rng = synthetic.steps([(0, 0.0)] + [(t, VDDD * level) for t, level in changes])
    reset = synthetic.steps([(0, VDDD), (3e-6, 0.0), (RELEASE, VDDD)])
    columns = {"v(evt)": evt, "v(range)": rng, "v(rst_n)": reset,
               "v(xdut.xflag)": lambda t: VDDD if unknown_at is not None and t >= unknown_at else 0.0}
    marks = list(evt.marks()) + rng.marks + reset.marks
    names, rows = synthetic.sample(stop, columns, marks)
    synthetic.write(folder / f"autorange_{name}.dat", names, rows)


def train(first, period, count):
    return [first + k * period for k in range(count)]


def test_up_known_answer(tmp_path):
    # range-1 events until the switch at 21 us, then 0.9 uA into 10 pC a period
    events = train(20.2e-6, 0.25e-6, 3) + train(32.1e-6, 10e-12 / 0.9e-6, 4)
    write(tmp_path, "up", events, [(21e-6, 1)], 70e-6)
    code, figures = posts.run("autorange_post.py", tmp_path, args=["up"])
    assert code == 0, figures
    assert abs(figures["s1_err_pct"]) < 0.01
    assert abs(figures["s1_first_us"] - 12.1) < 0.01
    assert abs(figures["s1_gap_ratio"] - 1.0) < 0.001


def test_up_factor_of_two(tmp_path):
    events = train(32.1e-6, 2 * 10e-12 / 0.9e-6, 3)
    write(tmp_path, "up", events, [(21e-6, 1)], 90e-6)
    code, figures = posts.run("autorange_post.py", tmp_path, args=["up"])
    assert code == 0
    assert abs(figures["s1_err_pct"] + 50.0) < 0.01


def test_gap_ratio_worst_in_both_orders(tmp_path):
    period = 10e-12 / 0.9e-6
    for gaps in ([period, 1.5 * period, period], [period, period, 1.5 * period]):
        events = [30e-6]
        for gap in gaps:
            events.append(events[-1] + gap)
        write(tmp_path, "up", events, [(21e-6, 1)], 70e-6)
        code, figures = posts.run("autorange_post.py", tmp_path, args=["up"])
        assert code == 0
        assert abs(figures["s1_gap_ratio"] - 1.5) < 0.001


def test_step_both_ways(tmp_path):
    # down at 30 nA 156 us after the last range-2 event, back up at 250 us
    range2 = train(30.5e-6, 10e-6, 4)
    range1 = train(220e-6, 100e-15 / 30e-9, 9)
    again = train(260.6e-6, 10e-6, 4)
    changes = [(20.4e-6, 1), (216.8e-6, 0), (250.6e-6, 1)]
    write(tmp_path, "step", range2 + range1 + again, changes, 296e-6)
    code, figures = posts.run("autorange_post.py", tmp_path, args=["step"])
    assert code == 0, figures
    for k in (1, 2, 3):
        assert abs(figures[f"s{k}_err_pct"]) < 0.01
    assert abs(figures["s2_first_us"] - 158.0) < 0.01


def test_range_reported_wrong_is_caught(tmp_path):
    # RANGE still high at 30 nA would scale range-1 events by 100
    range2 = train(30.5e-6, 10e-6, 4)
    range1 = train(220e-6, 100e-15 / 30e-9, 9)
    again = train(260.6e-6, 10e-6, 4)
    write(tmp_path, "step", range2 + range1 + again, [(20.4e-6, 1)], 296e-6)
    code, figures = posts.run("autorange_post.py", tmp_path, args=["step"])
    assert code != 0 and figures == {}


def test_no_switch_missing_unknown_and_bad_name_fail(tmp_path):
    events = train(20.2e-6, 0.25e-6, 100)
    write(tmp_path, "up", events, [], 70e-6)
    code, figures = posts.run("autorange_post.py", tmp_path, args=["up"])
    assert code != 0 and figures == {}

    code, figures = posts.run("autorange_post.py", tmp_path / "none", args=["up"])
    assert code != 0 and figures == {}

    events = train(32.1e-6, 10e-12 / 0.9e-6, 4)
    write(tmp_path, "up", events, [(21e-6, 1)], 70e-6, unknown_at=50e-6)
    code, figures = posts.run("autorange_post.py", tmp_path, args=["up"])
    assert code != 0 and figures == {}

    code, figures = posts.run("autorange_post.py", tmp_path, args=["sideways"])
    assert code != 0 and figures == {}
