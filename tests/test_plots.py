import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN = ROOT / "tests" / "cases" / "plots" / "run"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402


def test_lin_known_answer():
    errors = plots.lin_errors(RUN, ["tt", "ss_hot"])
    names = [name for name, _, _ in plots.POINTS]
    assert errors["tt"][names.index("10u")] == pytest.approx(-1.11501)
    assert errors["tt"][names.index("1n")] == pytest.approx(0.983331)
    assert errors["ss_hot"][names.index("1n")] == pytest.approx(2.70)
    assert errors["ss_hot"][names.index("3u")] == pytest.approx(-0.5)


def test_missing_corner_fails():
    with pytest.raises(plots.PlotError):
        plots.lin_errors(RUN, ["tt", "ss_hot", "ff_hot"])


@pytest.mark.parametrize("old, new", [("err_3u_pct = -0.5\n", ""), ("err_3u_pct = -0.5", "err_3u_pct = -0.5x")])
def test_missing_or_garbled_point_fails(tmp_path, old, new):
    folder = tmp_path / "spec" / "lin" / "ss_hot"
    folder.mkdir(parents=True)
    text = (RUN / "spec" / "lin" / "ss_hot" / "post.log").read_text()
    assert old in text
    (folder / "post.log").write_text(text.replace(old, new))
    with pytest.raises(plots.PlotError):
        plots.lin_errors(tmp_path, ["ss_hot"])


def test_rising_edges():
    time = [0, 1, 2, 3, 4, 5, 6]
    signal = [0, 3.3, 3.3, 0, 0, 3.3, 0]
    assert plots.rising_edges(time, signal, 1.65) == [1, 5]
    assert plots.rising_edges(time, [3.3 - value for value in signal], 1.65) == [3, 6]


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "swapwave.dat"
    path.write_text(" time v(xdut.s)\n 1e-6 1.0\n 2e-6\n")
    with pytest.raises(plots.PlotError):
        plots.read_table(path)
