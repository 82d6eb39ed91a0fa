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


def test_falling_edges_not_rising():
    time = [0, 1, 2, 3, 4]
    value = [0, 0, 3.3, 3.3, 0]
    assert evmeas.falling_edges(time, value, 1.65) == pytest.approx([3.5])
    assert evmeas.falling_edges(time, value, 1.65, stop=3.0) == []


def test_reset_segments_from_pulses():
    time = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9]
    reset_n = [1, 0, 0, 1, 1, 1, 0, 1, 1, 1]
    segments = evmeas.reset_segments(time, reset_n, 0.5)
    assert [pytest.approx(segment) for segment in segments] == [(2.5, 5.5), (6.5, 9.0)]
    assert evmeas.reset_segments(time, [1.0] * 10, 0.5) == []


def test_mean_rate():
    assert evmeas.mean_rate([9e-6, 11e-6]) == pytest.approx(1e5)
    with pytest.raises(evmeas.MeasureError):
        evmeas.mean_rate([])
    with pytest.raises(evmeas.MeasureError):
        evmeas.mean_rate([1e-6, -1e-6])


def test_ramp_reading_scales_by_reference():
    # the reference ramp reads 1 % low against its periods; a ramp of a third of
    # the reference slope then reads a third of the reference rate, 1 % higher
    reading = evmeas.ramp_reading(0.99e5 / 3, 0.99e5, 1e5)
    assert reading == pytest.approx(1e5 / 3)
    assert evmeas.ramp_reading(-0.99e3, 0.99e5, 1e5) == pytest.approx(-1e3)


def test_ramp_reading_refuses_garbled_reference():
    for slope, reference_slope, reference_rate in [(1.0, 0.0, 1e5), (1.0, -1e5, 1e5),
                                                   (1.0, 1e5, 0.0), (float("nan"), 1e5, 1e5),
                                                   (1.0, float("inf"), 1e5), (None, 1e5, 1e5)]:
        with pytest.raises(evmeas.MeasureError):
            evmeas.ramp_reading(slope, reference_slope, reference_rate)


def test_peak_deviation_both_signs():
    time = [0, 1, 2, 3, 4]
    reference = [1.0] * 5
    assert evmeas.peak_deviation(time, [1.0, 1.004, 0.993, 1.0, 1.02], reference, 0, 3) == pytest.approx(0.007)
    assert evmeas.peak_deviation(time, [1.0, 0.996, 1.007, 1.0, 1.02], reference, 0, 3) == pytest.approx(0.007)
    with pytest.raises(evmeas.MeasureError):
        evmeas.peak_deviation(time, reference, reference, 10, 20)


def test_check_known():
    time = [0, 1, 2, 3]
    evmeas.check_known(time, [1.2, 0, 0, 0], 0.6, 0.5)
    with pytest.raises(evmeas.MeasureError):
        evmeas.check_known(time, [1.2, 0, 0, 1.2], 0.6, 0.5)


def test_report_all_prints_nothing_on_a_bad_figure(capsys):
    with pytest.raises(evmeas.MeasureError):
        evmeas.report_all([("a", 1.0), ("b", float("inf"))])
    assert capsys.readouterr().out == ""
    evmeas.report_all([("a", 1.0), ("b", -2.0)])
    assert capsys.readouterr().out.split("\n")[:2] == ["a = 1", "b = -2"]


def sawtooth(period, count, step=10e-9, release=1e-6, high=3.3):
    # OUT falls from 2 V and restarts at each event; EV is 20 ns high from each event
    time = [i * step for i in range(int((release + period * count) / step))]
    out, event = [], []
    for t in time:
        phase = (t - release) % period if t >= release else 0.0
        out.append(2.0 - phase / period)
        event.append(high if t >= release + period and phase < 20e-9 else 0.0)
    return time, out, event


def test_segment_rate_drops_the_first_event():
    time, _, event = sawtooth(1e-6, 6)
    # events at 2, 3, 4 and 5 us after a release at 1 us: the rate comes from 2 to 4 us
    assert evmeas.segment_rate(time, event, 1.65, (1e-6, 7e-6)) == pytest.approx(1e6, rel=1e-3)
    with pytest.raises(evmeas.MeasureError):
        evmeas.segment_rate(time, event, 1.65, (1e-6, 3.5e-6))


def test_segment_rate_after_settling():
    # periods of 0.5 us until 3 us after the release at 1 us, 1 us after that
    times = [1.5e-6, 2.0e-6, 2.5e-6, 3.0e-6, 4.5e-6, 5.5e-6, 6.5e-6, 7.5e-6]
    step = 5e-9
    time = [i * step for i in range(int(8e-6 / step))]
    event = [3.3 if any(0 <= t - e < 20e-9 for e in times) else 0.0 for t in time]
    assert evmeas.segment_rate(time, event, 1.65, (1e-6, 8e-6)) == pytest.approx(2e6, rel=1e-2)
    assert evmeas.segment_rate(time, event, 1.65, (1e-6, 8e-6), settle=3e-6) == pytest.approx(1e6, rel=1e-2)
    with pytest.raises(evmeas.MeasureError):
        evmeas.segment_rate(time, event, 1.65, (1e-6, 8e-6), settle=5e-6)


def test_falling_ramp_sign_and_window():
    time, out, event = sawtooth(1e-6, 3)
    assert evmeas.falling_ramp(time, out, event, 1.65, (1e-6, 4e-6), 0.1e-6, 0.9e-6) == pytest.approx(1e6)
    with pytest.raises(evmeas.MeasureError):
        evmeas.falling_ramp(time, out, event, 1.65, (1e-6, 4e-6), 0.1e-6, 1.5e-6)
    with pytest.raises(evmeas.MeasureError):
        evmeas.falling_ramp(time, out, event, 1.65, (1e-6, 1.5e-6), 0.1e-6, 0.9e-6)
    rising = [4.0 - v for v in out]
    assert evmeas.falling_ramp(time, rising, event, 1.65, (1e-6, 4e-6), 0.1e-6, 0.9e-6) == pytest.approx(-1e6)


def test_converter_run(tmp_path, monkeypatch):
    path = tmp_path / "run.dat"
    rows = [" time v(rst_n) v(xdut.xflag)"]
    for i in range(100):
        t = i * 1e-6
        reset_n = 0.0 if 10 <= i < 12 or 50 <= i < 52 else 1.2
        rows.append(f" {t:.6e} {reset_n} {0.6 if 20 <= i < 22 else 0.0}")
    path.write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")
    _, segments = evmeas.converter_run(str(path), 2)
    assert [round(release * 1e6, 3) for release, _ in segments] == [11.5, 51.5]
    with pytest.raises(evmeas.MeasureError):
        evmeas.converter_run(str(path), 3)
    monkeypatch.setenv("SIGNOFF_VDDD", "1.0")
    with pytest.raises(evmeas.MeasureError):
        evmeas.converter_run(str(path), 2)
