import os
import pathlib
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import logic

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic"

# RSEL, EVT, RANGE, OVR, RESTORE at each clock
MODEL = [
    ("0", "0", "0", "0", "0"),
    ("0", "1", "0", "0", "0"),
    ("1", "0", "0", "0", "0"),
    ("1", "1", "1", "0", "0"),
]


def replace(clocks, index, column, value):
    rows = [list(row) for row in clocks]
    rows[index][column] = value
    return [tuple(row) for row in rows]


def test_parse_a_whole_log():
    assert logic.parse_replay((CASES / "replay_good.log").read_text()) == MODEL


def test_agreeing_log_gives_no_failure():
    assert logic.compare(MODEL, logic.parse_replay((CASES / "replay_good.log").read_text())) == {}


def test_swapped_range_tag_in_both_orders():
    swapped = replace(MODEL, 3, 2, "0")
    assert set(logic.compare(MODEL, swapped)) == {"range_tags"}
    assert set(logic.compare(swapped, MODEL)) == {"range_tags"}


def test_missing_evt_in_both_orders():
    missing = replace(MODEL, 1, 1, "0")
    assert "evt" in logic.compare(MODEL, missing)
    assert "evt" in logic.compare(missing, MODEL)


def test_late_range_change_and_ovr_caught():
    late = replace(replace(MODEL, 2, 0, "0"), 3, 3, "1")
    assert {"range_changes", "ovr"} <= set(logic.compare(MODEL, late))


def test_unknown_output_is_a_mismatch():
    assert "range_changes" in logic.compare(MODEL, replace(MODEL, 2, 0, "x"))


def test_truncated_garbled_or_short_log_fails():
    for name in ("replay_truncated.log", "replay_garbled.log", "replay_short.log"):
        with pytest.raises(logic.BenchError):
            logic.parse_replay((CASES / name).read_text())
    with pytest.raises(logic.BenchError):
        logic.parse_replay("")
    with pytest.raises(logic.BenchError):
        logic.parse_replay("C 0 0 0 0 0 0\nC 2 0 0 0 0 0\nEND 2\n")


def test_reset_log():
    figures = logic.parse_reset((CASES / "reset_two.log").read_text(), cases=2)
    assert figures == {"x_outputs": 0, "reset_errors": 0, "reset_cases": 2}
    with pytest.raises(logic.BenchError):
        logic.parse_reset((CASES / "reset_two.log").read_text())
    with pytest.raises(logic.BenchError):
        logic.parse_reset((CASES / "reset_truncated.log").read_text(), cases=2)
    with pytest.raises(logic.BenchError):
        logic.parse_reset("R 12 0 0 0\nsegmentation fault\nEND 1\n", cases=1)


def test_missing_simulator_fails(monkeypatch):
    monkeypatch.setattr(logic.shutil, "which", lambda name: None)
    with pytest.raises(logic.BenchError):
        logic.tools()


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken_tb.sv"
    broken.write_text("module broken_tb; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.build(tmp_path, "broken_tb", broken)


def test_overlapping_pulses_are_refused(tmp_path):
    run = logic.autorange.Run(pulses=[(1e-6, 1.1e-6), (1.05e-6, 1.2e-6)])
    with pytest.raises(logic.BenchError):
        logic.write_train(tmp_path / "train.txt", run, 10)


def test_the_bench_runs_clean(tmp_path):
    figures = logic.run(tmp_path)
    assert figures["failures"] == 0
    assert figures["x_outputs"] == 0
    assert figures["reset_cases"] == logic.RESET_CASES
    assert figures["trains"] >= 20
