import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import ctrl_rules


def test_parse_counts():
    text = "PASS  a\nFAIL  overrange in range 2: back to range 1\nPASS  b\nFAIL  up rule\n2 passed, 2 failed\n"
    assert ctrl_rules.parse(text) == {"checks": 4, "failures": 2, "overrange_failures": 1}


def test_parse_clean():
    assert ctrl_rules.parse("PASS  a\nPASS  b\n2 passed, 0 failed\n")["failures"] == 0


def test_parse_summary_disagrees():
    with pytest.raises(ctrl_rules.BenchError):
        ctrl_rules.parse("PASS  a\nFAIL  b\n2 passed, 0 failed\n")


def test_parse_missing_or_garbled():
    with pytest.raises(ctrl_rules.BenchError):
        ctrl_rules.parse("")
    with pytest.raises(ctrl_rules.BenchError):
        ctrl_rules.parse("PASS  a\nsegmentation fault\n")


def test_run_the_bench(tmp_path):
    figures = ctrl_rules.run(tmp_path)
    assert figures["failures"] == 0
    assert figures["checks"] >= 100
