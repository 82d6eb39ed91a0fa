import posts
import synthetic
from synthetic import Segment

# durations of bench/floor.sp after each release
DURATIONS = [37.5e-6, 107e-6, 107e-6]


def write(folder, ramp_100p, ramp_10p, charge=None, ramp_10n=0.99, **options):
    segments = [Segment(10e-9, 1, DURATIONS[0], charge=charge, ramp=ramp_10n),
                Segment(100e-12, 1, DURATIONS[1], ramp=ramp_100p),
                Segment(10e-12, 1, DURATIONS[2], ramp=ramp_10p)]
    names, rows = synthetic.converter(segments, **options)
    synthetic.write(folder / "floor.dat", names, rows)


def test_known_answer(tmp_path):
    # against the 10 nA ramp, 100 pA reads 5 % high and 10 pA 40 % low
    write(tmp_path, 0.99 * 1.05, 0.99 * 0.6)
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code == 0
    assert abs(figures["err_100p_pct"] - 5.0) < 0.05
    assert abs(figures["err_10p_pct"] - 40.0) < 0.05
    assert abs(figures["ramp_scale_v"] - 0.99) < 1e-4


def test_fit_from_periods_cancels_in_the_scale(tmp_path):
    # 102 fC events at 10 nA move the fit and the ramp scale alike
    write(tmp_path, 0.99 * 2.0, 0.99, charge=102e-15)
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code == 0
    assert abs(figures["err_100p_pct"] - 100.0) < 0.1
    assert abs(figures["err_10p_pct"]) < 0.05
    assert abs(figures["ramp_scale_v"] - 0.99 * 1.02) < 1e-4


def test_leakage_against_the_input(tmp_path):
    # a 10 pA ramp running the wrong way reads below zero, which is an error above 100 %
    write(tmp_path, 0.99, -0.5 * 0.99)
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code == 0
    assert abs(figures["err_10p_pct"] - 150.0) < 0.2


def test_rising_reference_ramp_fails(tmp_path):
    write(tmp_path, 0.99, 0.99, ramp_10n=-0.99)
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_no_events_at_10n_fails(tmp_path):
    write(tmp_path, 0.99, 0.99, charge=200e-15)
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_missing_garbled_and_unknown(tmp_path):
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, 0.99, 0.99)
    text = (tmp_path / "floor.dat").read_text().splitlines()
    (tmp_path / "floor.dat").write_text("\n".join(text[:50]) + "\n")
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code != 0 and figures == {}
    text[200] = text[200] + " 1.0"
    (tmp_path / "floor.dat").write_text("\n".join(text) + "\n")
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, 0.99, 0.99, unknown_at=100e-6)
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code != 0 and figures == {}


def test_reference_ramp_clear_of_the_release(tmp_path):
    # a 50 mV settling step after the 10 nA release biases a ramp read 1 us to 3 us after it by about 1 %
    segments = [Segment(10e-9, 1, DURATIONS[0], ramp=0.99, kick=0.05),
                Segment(100e-12, 1, DURATIONS[1], ramp=0.99 * 1.05),
                Segment(10e-12, 1, DURATIONS[2], ramp=0.99 * 0.6)]
    names, rows = synthetic.converter(segments)
    synthetic.write(tmp_path / "floor.dat", names, rows)
    code, figures = posts.run("floor_post.py", tmp_path)
    assert code == 0
    assert abs(figures["err_100p_pct"] - 5.0) < 0.05
    assert abs(figures["err_10p_pct"] - 40.0) < 0.05
