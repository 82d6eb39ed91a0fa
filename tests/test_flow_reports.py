import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import flow_bench  # noqa: E402


def work_folder(tmp_path, finish=None, metrics=None, drc="", route=None):
    reports = tmp_path / "reports" / flow_bench.DESIGN
    logs = tmp_path / "logs" / flow_bench.DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish if finish is not None else (CASES / "finish.rpt").read_text())
    (logs / "6_report.json").write_text(metrics if metrics is not None else (CASES / "metrics.json").read_text())
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(route if route is not None else (CASES / "route.log").read_text())
    return tmp_path


def swap_paths(text, title):
    # the same report with the two paths of one section in the other order
    head, rest = text.split(title, 1)
    body, tail = rest.split("\n==========", 1)
    lines = body.split("\nStartpoint:")
    first, second = lines[1], lines[2]
    body = lines[0] + "\nStartpoint:" + second.rstrip("\n") + "\n\n\nStartpoint:" + first.rstrip("\n") + "\n\n"
    return head + title + body + "\n==========" + tail


def test_known_answer(tmp_path):
    drc = (CASES / "route_drc.rpt").read_text()
    figures = flow_bench.figures(work_folder(tmp_path, drc=drc))
    # two routing markers, and the last antenna check's one net and one pin
    assert figures["violations"] == 4
    assert figures["setup_slack_ns"] == pytest.approx(38.9947)
    assert figures["hold_slack_ns"] == pytest.approx(0.0854638)


def test_clean_route(tmp_path):
    route = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"
    assert flow_bench.figures(work_folder(tmp_path, route=route))["violations"] == 0


def test_negative_slack(tmp_path):
    finish = (CASES / "finish.rpt").read_text().replace("38.99   slack (MET)", "-1.25   slack (VIOLATED)")
    metrics = (CASES / "metrics.json").read_text().replace("38.9947", "-1.2512")
    figures = flow_bench.figures(work_folder(tmp_path, finish=finish, metrics=metrics))
    assert figures["setup_slack_ns"] == pytest.approx(-1.2512)
    assert figures["hold_slack_ns"] == pytest.approx(0.0854638)


@pytest.mark.parametrize("title", ["finish report_checks -path_delay max", "finish report_checks -path_delay min"])
def test_worst_in_either_order(tmp_path, title):
    text = (CASES / "finish.rpt").read_text()
    swapped = swap_paths(text, title)
    assert swapped != text
    for number, finish in enumerate((text, swapped)):
        figures = flow_bench.figures(work_folder(tmp_path / str(number), finish=finish))
        assert figures["setup_slack_ns"] == pytest.approx(38.9947)
        assert figures["hold_slack_ns"] == pytest.approx(0.0854638)


def test_worst_at_other_corner_fails(tmp_path):
    # the metrics' worst setup slack is below every slow path: it lies at the fast corner
    metrics = (CASES / "metrics.json").read_text().replace("38.9947", "12.5")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.figures(work_folder(tmp_path, metrics=metrics))


def test_hold_at_wrong_corner_fails(tmp_path):
    finish = (CASES / "finish.rpt").read_text().replace("Corner: fast", "Corner: slow")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.figures(work_folder(tmp_path, finish=finish))


def test_missing_report_fails(tmp_path):
    folder = work_folder(tmp_path)
    (folder / "reports" / flow_bench.DESIGN / "6_finish.rpt").unlink()
    with pytest.raises(flow_bench.ReportError):
        flow_bench.figures(folder)


def test_missing_section_fails(tmp_path):
    finish = (CASES / "finish.rpt").read_text().replace("report_checks -path_delay min", "report_checks")
    with pytest.raises(flow_bench.ReportError):
        flow_bench.figures(work_folder(tmp_path, finish=finish))


@pytest.mark.parametrize("old, new", [("49.42   slack (MET)", "49.4x   slack (MET)"),
                                      ("38.99   slack (MET)", "")])
def test_garbled_slack_fails(tmp_path, old, new):
    finish = (CASES / "finish.rpt").read_text().replace(old, new)
    with pytest.raises(flow_bench.ReportError):
        flow_bench.figures(work_folder(tmp_path, finish=finish))


@pytest.mark.parametrize("metrics", ["{\"finish__timing__setup__ws\": 38.9947", "{}", "[]"])
def test_garbled_metrics_fail(tmp_path, metrics):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.figures(work_folder(tmp_path, metrics=metrics))


def test_garbled_drc_report_fails(tmp_path):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.figures(work_folder(tmp_path, drc="markers: 3\n"))


def test_missing_antenna_check_fails(tmp_path):
    with pytest.raises(flow_bench.ReportError):
        flow_bench.figures(work_folder(tmp_path, route="[INFO DRT-0198] Complete detail routing.\n"))


def test_failed_flow_exits_nonzero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), FLOW_HOME=str(tmp_path / "noflow"))
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_bench.py")], env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode != 0
    assert "=" not in run.stdout
