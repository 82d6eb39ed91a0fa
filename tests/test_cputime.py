import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import cputime


def test_parse_minutes_and_hours():
    assert cputime.parse_times("ngspice cpu seconds: 00:02:05") == 125
    assert cputime.parse_times("x\nngspice cpu seconds: 01:00:00\n") == 3600
    assert cputime.parse_times("ngspice cpu seconds: 1-00:00:10") == 86410


def test_parse_missing():
    assert cputime.parse_times("Total elapsed time 3") is None


def test_collect_and_main(tmp_path, capsys):
    runs = [("spec/conv/tt", "ngspice cpu seconds: 00:01:00"),
            ("spec/disc/ss_hot", "no line"),
            ("faults/gate/run/spec/startup/tt", "ngspice cpu seconds: 00:00:12"),
            ("spec/lin/tt", None)]
    for path, text in runs:
        folder = tmp_path / path
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text("deck\n")
        if text is not None:
            (folder / "run.log").write_text(text)
    # a command bench leaves a log and no deck, and is no ngspice run
    (tmp_path / "spec" / "rules" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "rules" / "tt" / "run.log").write_text("114 passed, 0 failed\n")
    rows = dict(cputime.collect(tmp_path))
    assert rows == {"conv/tt": 60, "disc/ss_hot": None, "faults/gate/run/spec/startup/tt": 12, "lin/tt": None}
    assert cputime.main(tmp_path) == 1
    assert "no cpu time" in capsys.readouterr().out
    assert cputime.main(tmp_path / "none") == 1
