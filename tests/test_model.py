import json
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import converter
from model.params import Params, ParamsError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_range1_rate_known_answer():
    # 100 fF through 1 V at 10 nA is 10 us, plus 8 ns of break
    params = Params.nominal()
    assert converter.period(params, 10e-9, 1) == pytest.approx(10.008e-6, rel=1e-9)
    assert converter.rate(params, 10e-9, 1) == pytest.approx(1 / 10.008e-6, rel=1e-9)


def test_range1_injection_adds_charge():
    params = Params.nominal()
    params.qinj1 = 1e-15
    assert converter.period(params, 10e-9, 1) == pytest.approx(10.108e-6, rel=1e-9)


def test_leakage_sign():
    # a positive leakage adds to the input and shortens the period
    params = Params.nominal()
    params.ileak = 1e-9
    assert converter.period(params, 10e-9, 1) == pytest.approx(100e-15 / 11e-9 + 8e-9, rel=1e-9)
    params.ileak = -1e-9
    assert converter.period(params, 10e-9, 1) == pytest.approx(100e-15 / 9e-9 + 8e-9, rel=1e-9)


def test_no_events_without_net_input():
    params = Params.nominal()
    params.ileak = -2e-12
    assert converter.period(params, 1e-12, 1) == math.inf
    assert converter.rate(params, 1e-12, 1) == 0.0


def test_range2_rate_with_mirror_ratio():
    # 1 uA through 10:1 is 100 nA on 1 pF; the OTA lag adds 100 nA / 150 uS to the swing
    params = Params.nominal()
    charge = 1e-12 * (1.0 + 100e-9 / 150e-6)
    assert converter.period(params, 1e-6, 2) == pytest.approx(charge * 10 / 1e-6 + 8e-9, rel=1e-9)


def test_range2_follows_the_ratio_table():
    params = Params.nominal()
    params.mirror = [[64e-9, 8.0], [10e-6, 12.0]]
    assert converter.mirror_ratio(params, 64e-9) == pytest.approx(8.0)
    assert converter.mirror_ratio(params, 10e-6) == pytest.approx(12.0)
    # halfway in log current
    assert converter.mirror_ratio(params, math.sqrt(64e-9 * 10e-6)) == pytest.approx(10.0)
    assert converter.mirror_ratio(params, 1e-9) == pytest.approx(8.0)
    assert converter.mirror_ratio(params, 1e-3) == pytest.approx(12.0)
    low = converter.period(params, 64e-9, 2)
    params.mirror = [[64e-9, 10.0], [10e-6, 12.0]]
    assert converter.period(params, 64e-9, 2) / low == pytest.approx(1.25, rel=1e-3)


def test_unknown_range_fails():
    with pytest.raises(ValueError):
        converter.rate(Params.nominal(), 1e-6, 3)


def test_ramp_reads_low_by_finite_gain():
    # (1 + 10 pF / 100 fF) / 1e4 = 1.01%
    params = Params.nominal()
    assert converter.ramp_rate(params, 1e-9) == pytest.approx(1e4 * (1 - 0.0101), rel=1e-9)


def test_jitter_estimate_scales_with_noise_gain():
    params = Params.nominal()
    params.noise_v = 10e-6
    # 10 uV x 101 at OUT over 0.1 V/us
    assert converter.jitter(params, 10e-9, 1) == pytest.approx(10.1e-9, rel=1e-9)
    # range 2: 10 uV over 0.1 V/us
    assert converter.jitter(params, 1e-6, 2) == pytest.approx(0.1e-9, rel=1e-9)


def test_save_and_load(tmp_path):
    params = Params.nominal()
    params.ileak = -3e-12
    path = tmp_path / "params.json"
    params.save(path)
    assert Params.load(path) == params


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError):
        Params.load(tmp_path / "absent.json")


def test_garbled_file_fails():
    with pytest.raises(ParamsError):
        Params.load(os.path.join(CASES, "params_garbled.json"))


def test_short_record_fails(tmp_path):
    record = json.loads(json.dumps(Params.nominal().__dict__))
    del record["tbreak"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(record))
    with pytest.raises(ParamsError, match="tbreak"):
        Params.load(path)


def test_bad_values_fail(tmp_path):
    for name, value in (("c1", -1e-15), ("gm1", "fast"), ("ileak", float("nan")), ("mirror", [[1e-6, 10.0], [1e-7, 10.0]])):
        record = json.loads(json.dumps(Params.nominal().__dict__))
        record[name] = value
        path = tmp_path / "bad.json"
        path.write_text(json.dumps(record))
        with pytest.raises(ParamsError):
            Params.load(path)
