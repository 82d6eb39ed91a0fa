import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import extract, spice
from model.extract import ExtractionError, Segment

CASES = os.path.join(os.path.dirname(__file__), "cases")
VDD = 3.3


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VDDD", "1.2")


def range1_train(period, delay, count=4, step=1e-9):
    # OUT falls from 2 V and crosses the 1 V threshold once a period; the swap gate of the active
    # member falls delay after the crossing, when OUT restarts, and EV rises 2 ns after that
    time, out, event, gate_a, gate_b = [], [], [], [], []
    for i in range(int(round(count * period / step)) + 1):
        t = i * step
        cycle = int((t - delay) // period)
        restart = cycle * period + delay
        since = t - restart
        out.append(2.0 - since / (period - delay))
        event.append(VDD if cycle >= 1 and 2e-9 <= since < 30e-9 else 0.0)
        broken = cycle >= 1 and since < 30e-9
        gate_a.append(0.0 if broken and cycle % 2 == 0 else VDD)
        gate_b.append(0.0 if broken and cycle % 2 == 1 else VDD)
        time.append(t)
    return {"time": time, "v(xdut.out)": out, "v(vrefl)": [1.0] * len(time),
            "v(xdut.ev)": event, "v(xdut.s1a)": gate_a, "v(xdut.s1b)": gate_b}


def test_break_delay_known_answer():
    data = range1_train(1e-6, 9e-9)
    segment = Segment("q1", 100e-9, 1, 4e-6, "charge", start=0.5e-6)
    delays = extract.break_delay(data, segment)
    assert len(delays) == 3
    assert delays == pytest.approx([9e-9] * 3, abs=1e-9)


def test_period_known_answer():
    data = range1_train(1.25e-6, 8e-9, count=5)
    point = Segment("80n", 80e-9, 1, 6e-6, "point", start=0.2e-6)
    assert extract.segment_period(data, point) == pytest.approx(1.25e-6, abs=2e-9)


def test_period_needs_its_events():
    data = range1_train(1.25e-6, 8e-9, count=3)
    point = Segment("80n", 80e-9, 1, 2e-6, "point", start=0.2e-6)
    with pytest.raises(ExtractionError):
        extract.segment_period(data, point)


def ramp(slope, start=0.0, stop=20e-6, level=1.5):
    time = [start + i * 0.1e-6 for i in range(int(round((stop - start) / 0.1e-6)) + 1)]
    return {"time": time, "v(xdut.out)": [level + slope * (t - start) for t in time],
            "v(xdut.ev)": [0.0] * len(time)}


def test_dark_leakage_sign():
    # OUT falling by 1 mV in 10 us on 100 fF is 10 pA into S, which adds to the input
    segment = Segment("dark", 0.0, 1, 20e-6, "dark", settle=5e-6)
    falling = extract.dark_leakage(ramp(-100.0), segment, 100e-15, 1e12)
    rising = extract.dark_leakage(ramp(100.0), segment, 100e-15, 1e12)
    assert falling == pytest.approx(10e-12, rel=1e-6)
    assert rising == pytest.approx(-10e-12, rel=1e-6)


def test_dark_leakage_takes_out_the_finite_gain():
    # (1 + 10 pF / 100 fF) / 1e4 = 1.01% low
    segment = Segment("dark", 0.0, 1, 20e-6, "dark", settle=5e-6)
    assert extract.dark_leakage(ramp(-100.0), segment, 100e-15, 1e4) == pytest.approx(10e-12 / 0.9899, rel=1e-6)


def block_values(**changes):
    found = {}
    for n, current in enumerate(extract.MIRROR_CURRENTS):
        found[f"mirror_in_{n}"] = current
        found[f"mirror_out_{n}"] = current / 10.0
    # Gm1 150 uS, Rout 100 MOhm, held through 1 MOhm
    rout = 100e6
    found["ota_from_input"] = 150e-6 / (1 / 1e6 + 1 / rout)
    found["ota_from_output"] = rout / (1e6 + rout)
    found.update(cap_c1=100e-15, cap_c2=1e-12, inoise_total=30e-6, bias_idisc=4e-6)
    found.update(changes)
    return found


def test_blocks_known_answer():
    blocks = extract.read_blocks(block_values())
    assert blocks["gm1"] == pytest.approx(150e-6, rel=1e-9)
    assert blocks["a0"] == pytest.approx(15000, rel=1e-9)
    assert all(ratio == pytest.approx(10.0) for _, ratio in blocks["mirror"])


def test_blocks_fail_on_bad_values():
    with pytest.raises(ExtractionError):
        extract.read_blocks(block_values(ota_from_output=1.2))
    with pytest.raises(ExtractionError):
        extract.read_blocks(block_values(mirror_out_3=0.0))
    with pytest.raises(ExtractionError):
        extract.read_blocks(block_values(cap_c2=-1e-12))
    with pytest.raises(ExtractionError, match="not started"):
        extract.read_blocks(block_values(bias_idisc=1e-12))


def test_schedule_places_resets_at_range_changes():
    segments = [Segment("a", 80e-9, 1, 3e-6, "point"), Segment("b", 50e-9, 1, 4e-6, "point"),
                Segment("c", 1e-6, 2, 10e-6, "point")]
    stop = extract.place(segments)
    assert segments[0].start == pytest.approx(20e-6)
    assert segments[1].start == pytest.approx(23e-6)
    assert segments[2].start == pytest.approx(28.2e-6)
    assert stop == pytest.approx(38.2e-6)
    fields = extract.sources(segments, stop)
    # current and FRANGE change 0.2 us into the reset pulse, and the pulse ends at the segment
    assert "2.3e-05 8e-08 2.301e-05 5e-08 2.72e-05 5e-08 2.721e-05 1e-06" in fields["CURRENT"]
    assert fields["FRANGE"].endswith("2.72e-05 0 2.7201e-05 {vddd}")
    assert fields["RESET"].endswith("2.7e-05 {vddd} 2.7001e-05 0 2.8199e-05 0 2.82e-05 {vddd}")


def test_printed_values():
    output = "ota_from_input = 1.5e+02\ncap_c1 = 9.99e-14\n"
    assert spice.values(output, ["ota_from_input", "cap_c1"]) == {"ota_from_input": 150.0, "cap_c1": 9.99e-14}
    with pytest.raises(spice.SimulationError):
        spice.values(output, ["inoise_total"])
    with pytest.raises(spice.SimulationError):
        spice.values("cap_c1 = nothing\n", ["cap_c1"])


def test_cpu_seconds():
    assert spice.cpu_seconds("01:02:03") == 3723
    assert spice.cpu_seconds("1-00:00:10") == 86410


def test_garbled_simulation_output_fails():
    segments = [Segment("a", 80e-9, 1, 3e-6, "point")]
    extract.place(segments)
    with pytest.raises(ExtractionError):
        extract.read_segments(os.path.join(CASES, "model_conv_garbled.dat"), segments)
    with pytest.raises(ExtractionError):
        extract.read_segments(os.path.join(CASES, "absent.dat"), segments)


def fake_ngspice(tmp_path, monkeypatch, text, code=0):
    tool = tmp_path / "tools"
    tool.mkdir()
    script = tool / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{text}\nEND\nexit {code}\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    template = tmp_path / "deck.sp"
    template.write_text("title\nr1 a 0 1k\n.control\nop\n.endc\n")
    return template


def test_run_reads_its_cpu_time(tmp_path, monkeypatch):
    template = fake_ngspice(tmp_path, monkeypatch, "x = 1\nngspice cpu seconds: 00:01:05")
    folder, output, cpu = spice.run("blocks", template)
    assert cpu == 65 and (folder / "run.sp").exists()


@pytest.mark.parametrize("text, code", [
    ("Error: no such vector v(out)\nngspice cpu seconds: 00:00:01", 0),
    ("doAnalyses: TRAN:  Timestep too small\nngspice cpu seconds: 00:00:01", 0),
    ("x = 1", 0),
    ("x = 1\nngspice cpu seconds: 00:00:01", 1),
])
def test_run_fails_on_a_broken_simulation(tmp_path, monkeypatch, text, code):
    template = fake_ngspice(tmp_path, monkeypatch, text, code)
    with pytest.raises(spice.SimulationError):
        spice.run("blocks", template)


def test_deck_needs_every_field(tmp_path, monkeypatch):
    template = fake_ngspice(tmp_path, monkeypatch, "")
    template.write_text("title\nisen a 0 pwl(@CURRENT@)\n")
    with pytest.raises(spice.SimulationError, match="CURRENT"):
        spice.deck(template, tmp_path)
    with pytest.raises(spice.SimulationError):
        spice.deck(tmp_path / "absent.sp", tmp_path)
