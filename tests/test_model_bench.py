import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, ROOT)
import model_bench
from model import extract
from model.params import Params


def test_worst_in_both_orders():
    assert model_bench.worst([("2u", -2.5), ("3u", 1.0)]) == 2.5
    assert model_bench.worst([("3u", 1.0), ("2u", -2.5)]) == 2.5
    with pytest.raises(extract.ExtractionError):
        model_bench.worst([])


def test_compare_known_answer(monkeypatch):
    # a transistor period 2% longer than the model's gives a model rate 2% high
    from model import converter
    params = Params.nominal()
    periods = {segment.name: 1.02 * converter.period(params, segment.current, segment.range_number)
               for segment in model_bench.SCHEDULE if segment.role == "point"}
    monkeypatch.setattr(extract, "segment_period", lambda data, segment: periods[segment.name])
    errors = dict(model_bench.compare(params, None, model_bench.SCHEDULE))
    assert set(errors) == set(periods)
    assert all(error == pytest.approx(2.0) for error in errors.values())


def test_points_differ_from_the_charge_currents():
    charges = {segment.current for segment in model_bench.SCHEDULE if segment.role == "charge"}
    points = [segment.current for segment in model_bench.SCHEDULE if segment.role == "point"]
    assert len(points) == 5 and not charges & set(points)


@pytest.mark.parametrize("script", ["model_bench.py", "hyst_bench.py"])
def test_bench_fails_outside_signoff(script, tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", script)], cwd=tmp_path,
                          env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_" in done.stderr
