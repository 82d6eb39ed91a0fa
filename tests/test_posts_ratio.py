import posts
import synthetic
from synthetic import Segment


def write(folder, charge1, charge2, widths=None, **options):
    segments = [Segment(10e-9, 1, 37.5e-6, charge=charge1, widths=widths),
                Segment(1e-6, 2, 47e-6, charge=charge2, widths=widths)]
    names, rows = synthetic.converter(segments, **options)
    synthetic.write(folder / "ratio.dat", names, rows)


def test_known_answer_both_ways(tmp_path):
    write(tmp_path, 102e-15, 10e-12)
    code, figures = posts.run("ratio_post.py", tmp_path)
    assert code == 0
    assert abs(figures["gain_ratio"] - 100 / 1.02) < 0.01
    write(tmp_path, 100e-15, 9.6e-12)
    code, figures = posts.run("ratio_post.py", tmp_path)
    assert abs(figures["gain_ratio"] - 96.0) < 0.01


def test_first_event_dropped_and_pair_averaged(tmp_path):
    # the release-to-first-event time is off by half, and the two capacitors differ by 4 %
    write(tmp_path, [150e-15, 98e-15, 102e-15, 98e-15], [5e-12, 10.2e-12, 9.8e-12, 10.2e-12])
    code, figures = posts.run("ratio_post.py", tmp_path)
    assert code == 0
    assert abs(figures["gain_ratio"] - 100.0) < 0.01


def test_rising_edges_not_falling(tmp_path):
    write(tmp_path, 100e-15, 10e-12, widths=[20e-9, 520e-9, 1020e-9, 1520e-9])
    code, figures = posts.run("ratio_post.py", tmp_path)
    assert code == 0
    assert abs(figures["gain_ratio"] - 100.0) < 0.01


def test_failures(tmp_path):
    code, figures = posts.run("ratio_post.py", tmp_path)
    assert code != 0 and figures == {}
    # two range-2 events in 47 us
    write(tmp_path, 100e-15, 20e-12)
    code, figures = posts.run("ratio_post.py", tmp_path)
    assert code != 0 and figures == {}
    write(tmp_path, 100e-15, 10e-12, unknown_at=60e-6)
    code, figures = posts.run("ratio_post.py", tmp_path)
    assert code != 0 and figures == {}
    names, rows = synthetic.converter([Segment(10e-9, 1, 37.5e-6), Segment(1e-6, 2, 47e-6)])
    synthetic.write(tmp_path / "ratio.dat", names, rows, drop="v(rst_n)")
    code, figures = posts.run("ratio_post.py", tmp_path)
    assert code != 0 and figures == {}
