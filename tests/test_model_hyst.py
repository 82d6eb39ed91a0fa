import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import hysteresis, rebuild, sweep
from model.params import Params


def test_thresholds_of_nominal_gains():
    # up: four periods within 20 clocks, to within one clock of the synchroniser, so 100 fC over
    # 5 to 5.25 clocks less the break; down: 10 pC over 625 clocks (64 nA)
    params = Params.nominal()
    up, down = hysteresis.thresholds(params)
    for current in up:
        assert 100e-15 / (5.25 * 250e-9 - 8e-9) * 0.99 < current < 100e-15 / (5 * 250e-9 - 8e-9)
    for current in down:
        assert current == pytest.approx(10e-12 / (625 * 250e-9), rel=0.01)


def test_down_threshold_follows_the_mirror_ratio():
    # a ratio of 8 at 64 nA moves the down-switch to 8 pC over 625 clocks
    params = Params.nominal()
    params.mirror = [[50e-9, 8.0], [10e-6, 8.0]]
    down = hysteresis.threshold(params, 1, 0.0, 20e-9, 120e-9, 3)
    assert down == pytest.approx(8e-12 / (625 * 250e-9), rel=0.01)


def test_hysteresis_known_answer_in_both_orders():
    assert hysteresis.hysteresis_pct([80e-9, 78e-9], [64e-9, 62e-9]) == pytest.approx((100 * 14 / 78, 100 * 18 / 80))
    assert hysteresis.hysteresis_pct([78e-9, 80e-9], [62e-9, 64e-9]) == pytest.approx((100 * 14 / 78, 100 * 18 / 80))


def test_no_changes_inside_the_band():
    params = Params.nominal()
    up, down = hysteresis.thresholds(params)
    assert hysteresis.changes_inside(params, up, down, events=20) == 0


def test_changes_outside_the_band_are_counted():
    # 10% above the up threshold the converter leaves range 1
    params = Params.nominal()
    assert hysteresis.changes(params, 1.1 * 80.5e-9, 0, 20, 0.0)
    assert hysteresis.changes(params, 0.9 * 64e-9, 1, 3, 0.0)
    assert not hysteresis.changes(params, 1.1 * 64e-9, 1, 3, 0.0)


def test_sweep_reading_after_the_fit():
    params = Params.nominal()
    gains = sweep.calibration(params)
    # fit points read exactly, and 10 uA reads low by the break and the OTA lag
    assert sweep.point(params, gains, 10e-9)["error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert sweep.point(params, gains, 1e-6)["error_pct"] == pytest.approx(0.0, abs=1e-3)
    top = sweep.point(params, gains, 10e-6)
    assert top["range"] == 2 and -1.5 < top["error_pct"] < -1.0
    assert sweep.point(params, gains, 100e-12)["range"] == 1


def test_rebuild_of_a_steady_train():
    # one event every 1 us in range 2 with a gain of 1 pC reads 1 uA; the period across the
    # range change is dropped
    reports = [(i * 1e-6, 1) for i in range(60)] + [(60e-6 + i * 10e-6, 0) for i in range(10)]
    readings = rebuild.rebuild(reports, [(59.5e-6, 0)], {0: 100e-15, 1: 1e-12}, window=20e-6)
    range2 = [value for _, _, tag, value in readings if tag == 1]
    range1 = [value for _, _, tag, value in readings if tag == 0]
    assert range2 and all(value == pytest.approx(1e-6) for value in range2)
    assert range1 and all(value == pytest.approx(10e-9) for value in range1)


def test_rebuild_fails_on_falling_times():
    with pytest.raises(ValueError):
        rebuild.rebuild([(0.0, 0), (2e-6, 0), (1e-6, 0)], [], {0: 100e-15, 1: 1e-12})


def test_rebuild_exponential_mean():
    # the mean of 5 uA exp(-t / 200 us) over its first 200 us is 5 uA (1 - 1/e)
    assert rebuild.mean_current(0.0, 200e-6) == pytest.approx(5e-6 * (1 - 0.36787944), rel=1e-6)
