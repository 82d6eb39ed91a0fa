import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import evmeas


def square(period, count, high=3.3, step=1e-9):
    per_period = round(period / step)
    time = [i * step for i in range(per_period * count)]
    value = [high if per_period // 4 <= i % per_period < per_period // 2 else 0.0
             for i in range(per_period * count)]
    return time, value


def test_rising_edges_known_period():
    time, value = square(1e-6, 8, step=5e-9)
    edges = evmeas.rising_edges(time, value, 1.65)
    gaps = [b - a for a, b in zip(edges, edges[1:])]
    assert len(edges) == 8
    assert all(abs(g - 1e-6) < 1e-9 for g in gaps)


def test_rising_edges_not_falling():
    time = [0, 1, 2, 3, 4]
    value = [3.3, 3.3, 0, 0, 3.3]
    edges = evmeas.rising_edges(time, value, 1.65)
    assert edges == pytest.approx([3.5])


def test_rising_edges_window():
    time, value = square(1e-6, 8, step=5e-9)
    assert len(evmeas.rising_edges(time, value, 1.65, start=2e-6, stop=5e-6)) == 3


def test_charge_error_known_answer():
    # 10 nA for 10.5 us is 105 fC against 100 fC: +5 %
    errors = evmeas.charge_errors_pct([10.5e-6, 9.0e-6], 10e-9, 100e-15)
    assert errors == pytest.approx([5.0, -10.0])
    # a factor of 2 in the period shows as 100 %
    assert evmeas.charge_errors_pct([20e-6], 10e-9, 100e-15) == pytest.approx([100.0])


def test_worst_abs_both_orders():
    assert evmeas.worst_abs([1.0, -3.0, 2.0]) == -3.0
    assert evmeas.worst_abs([-3.0, 1.0, 2.0]) == -3.0
    assert evmeas.worst_abs([2.0, 4.0, -3.0]) == 4.0
    assert evmeas.worst_abs([-3.0, 4.0, 2.0]) == 4.0


def test_periods_discards_first_and_needs_enough():
    edges = [0.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]
    assert evmeas.periods(edges, discard=1, need=5) == [1.0] * 5
    with pytest.raises(evmeas.MeasureError):
        evmeas.periods(edges[:5], discard=1, need=5)


def test_slope_sign_and_value():
    time = [i * 1e-6 for i in range(101)]
    falling = [2.0 - 1e3 * t for t in time]
    assert evmeas.slope(time, falling, 0, 100e-6) == pytest.approx(-1e3)
    assert evmeas.slope(time, [-v for v in falling], 0, 100e-6) == pytest.approx(1e3)
    with pytest.raises(evmeas.MeasureError):
        evmeas.slope(time, falling, 200e-6, 300e-6)


def test_average_known_answer():
    time = [0.0, 1.0, 2.0, 3.0]
    value = [1.0, 3.0, 3.0, 1.0]
    assert evmeas.average(time, value, 0.0, 3.0) == pytest.approx(7.0 / 3.0)
    with pytest.raises(evmeas.MeasureError):
        evmeas.average(time, value, 0.0, 5.0)


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a)\n 0 1\n 1 2\n 2 3\n")
    data = evmeas.read_wrdata(str(path))
    assert evmeas.column(data, "V(A)") == [1.0, 2.0, 3.0]
    with pytest.raises(evmeas.MeasureError):
        evmeas.column(data, "v(b)")


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a)\n 0 1\n 1 x\n 2 3\n")
    with pytest.raises(evmeas.MeasureError):
        evmeas.read_wrdata(str(path))
    path.write_text(" time v(a)\n 0 1\n 1\n 2 3\n")
    with pytest.raises(evmeas.MeasureError):
        evmeas.read_wrdata(str(path))


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(evmeas.MeasureError):
        evmeas.read_wrdata(str(tmp_path / "none.dat"))
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(evmeas.MeasureError):
        evmeas.read_wrdata(str(tmp_path / "empty.dat"))


def test_report_refuses_nan(capsys):
    evmeas.report("x", 1.5)
    assert capsys.readouterr().out.strip() == "x = 1.5"
    with pytest.raises(evmeas.MeasureError):
        evmeas.report("x", float("nan"))
