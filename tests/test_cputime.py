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
    for bench, corner, text in [("conv", "tt", "ngspice cpu seconds: 00:01:00"),
                                ("disc", "ss_hot", "no line")]:
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    rows = dict(cputime.collect(tmp_path))
    assert rows["conv/tt"] == 60
    assert rows["disc/ss_hot"] is None
    assert cputime.main(tmp_path) == 1
    assert "no cpu time" in capsys.readouterr().out
    assert cputime.main(tmp_path / "none") == 1
