import posts
import synthetic

VDD = 3.3
VDDD = 1.2
RELEASES = (20e-6, 61e-6)
ENDS = (60e-6, 110e-6)


def write(folder, range1, range2, phase_flips=True, unknown_at=None):
    # range1 and range2: release to first event, then the periods that follow
    events = []
    for release, end, times in zip(RELEASES, ENDS, (range1, range2)):
        t = release
        for gap in times:
            t += gap
            if t < end:
                events.append(t)
    pulses = synthetic.Pulses(events, VDD)

    def phase(time):
        if not phase_flips:
            return 0.0
        count = 0
        for release, end in zip(RELEASES, ENDS):
            if release <= time <= end:
                count = sum(1 for e in events if release <= e <= time)
        return VDD if count % 2 else 0.0

    reset = synthetic.steps([(0, VDDD), (3e-6, 0.0), (RELEASES[0], VDDD), (ENDS[0], 0.0), (RELEASES[1], VDDD)])
    columns = {"v(xdut.ev)": pulses, "v(xdut.ph)": phase, "v(rst_n)": reset,
               "v(xdut.xflag)": lambda t: VDDD if unknown_at is not None and t >= unknown_at else 0.0}
    names, rows = synthetic.sample(ENDS[1], columns, list(pulses.marks()) + reset.marks, step=50e-9)
    synthetic.write(folder / "conv.dat", names, rows)


def test_known_answer(tmp_path):
    # 10.5 us at 10 nA is +5 %, 9.8 us at 1 uA is -2 %
    write(tmp_path, [10e-6, 10.5e-6, 10e-6], [10e-6, 9.8e-6, 10e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q1_err_pct"] - 5.0) < 0.05
    assert abs(figures["q2_err_pct"] + 2.0) < 0.05
    assert abs(figures["q_err_pct"] - 5.0) < 0.05


def test_first_event_not_a_period(tmp_path):
    # the release-to-first-event time is far from a period and must not count
    write(tmp_path, [18e-6, 10e-6, 10e-6], [5e-6, 10e-6, 10e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q_err_pct"]) < 0.05


def test_worst_in_either_range_both_orders(tmp_path):
    write(tmp_path, [10e-6, 10.1e-6, 10e-6], [10e-6, 10e-6, 9.0e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q_err_pct"] - 10.0) < 0.05
    write(tmp_path, [10e-6, 9.0e-6, 10e-6], [10e-6, 10.1e-6, 10e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert abs(figures["q_err_pct"] - 10.0) < 0.05


def test_factor_of_two(tmp_path):
    write(tmp_path, [10e-6, 5e-6, 5e-6, 5e-6], [10e-6, 10e-6, 10e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q1_err_pct"] + 50.0) < 0.05


def test_pair_not_alternating_fails(tmp_path):
    write(tmp_path, [10e-6, 10e-6, 10e-6], [10e-6, 10e-6, 10e-6], phase_flips=False)
    code, _ = posts.run("conv_post.py", tmp_path)
    assert code != 0


def test_unknown_output_fails(tmp_path):
    write(tmp_path, [10e-6, 10e-6, 10e-6], [10e-6, 10e-6, 10e-6], unknown_at=30e-6)
    code, _ = posts.run("conv_post.py", tmp_path)
    assert code != 0


def test_too_few_events_fails(tmp_path):
    write(tmp_path, [10e-6, 10e-6, 10e-6], [10e-6, 20e-6, 20e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_missing_and_garbled(tmp_path):
    code, _ = posts.run("conv_post.py", tmp_path)
    assert code != 0
    (tmp_path / "conv.dat").write_text(" time v(xdut.ev)\n 0 0\n 1e-9 abc\n 2e-9 0\n")
    code, _ = posts.run("conv_post.py", tmp_path)
    assert code != 0


def test_range1_worst_magnitude_both_orders(tmp_path):
    # periods of 10.2 us and 9.7 us at 10 nA: +2 % and -3 %, so the worst magnitude is 3 %
    write(tmp_path, [10e-6, 10.2e-6, 9.7e-6], [10e-6, 10e-6, 10e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q1_worst_pct"] - 3.0) < 0.05
    write(tmp_path, [10e-6, 9.7e-6, 10.2e-6], [10e-6, 10e-6, 10e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q1_worst_pct"] - 3.0) < 0.05


def test_range1_worst_ignores_range2(tmp_path):
    # a 9 % range-2 error must not reach the range-1 figure, and 0.5 % must not read as 1 %
    write(tmp_path, [10e-6, 10.05e-6, 10e-6], [10e-6, 9.1e-6, 10e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code == 0
    assert abs(figures["q1_worst_pct"] - 0.5) < 0.02
    assert abs(figures["q_err_pct"] - 9.0) < 0.05


def test_range1_worst_missing_without_events(tmp_path):
    write(tmp_path, [10e-6, 20e-6, 20e-6], [10e-6, 10e-6, 10e-6])
    code, figures = posts.run("conv_post.py", tmp_path)
    assert code != 0 and "q1_worst_pct" not in figures
