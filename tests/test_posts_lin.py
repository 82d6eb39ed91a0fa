import os
import sys

import posts
import synthetic
from synthetic import Segment

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import evmeas  # noqa: E402

# durations of bench/lin.sp after each release
DURATIONS = [4.7e-6, 12.5e-6, 37.5e-6, 11.5e-6, 32e-6, 380e-6, 135e-6, 47e-6, 20e-6, 10e-6]
CURRENTS = [80e-9, 30e-9, 10e-9, 3e-9, 1e-9, 0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6]


def sweep(charge=None, ramp=None, widths=None):
    # charge per event and ramp factor by point, nominal where not given
    charge = charge or {}
    ramp = ramp or {}
    segments = []
    for k, (current, duration) in enumerate(zip(CURRENTS, DURATIONS)):
        number = 1 if k < 5 else 2
        segments.append(Segment(current, number, duration, charge=charge.get(k),
                                ramp=ramp.get(k, 0.99), widths=widths))
    return segments


def run(folder):
    return posts.run("lin_post.py", folder)


def write(folder, segments, **options):
    names, rows = synthetic.converter(segments, **options)
    synthetic.write(folder / "lin.dat", names, rows)


def test_known_answer(tmp_path):
    # ramps: 1 nA reads 3 % high and 3 nA 1.5 % low against the 10 nA ramp
    # periods: 101 fC at 30 nA, 98 fC at 80 nA, 10.1 pC at 0.3 uA, 10.2 pC at 10 uA
    charge = {1: 101e-15, 0: 98e-15, 6: 10.1e-12, 9: 10.2e-12}
    ramp = {4: 0.99 * 1.03, 3: 0.99 * 0.985}
    write(tmp_path, sweep(charge, ramp))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["err_1n_pct"] - 3.0) < 0.02
    assert abs(figures["err_3n_pct"] + 1.5) < 0.02
    assert abs(figures["err_10n_pct"]) < 1e-6
    assert abs(figures["err_30n_pct"] - 100 * (1 / 1.01 - 1)) < 0.02
    assert abs(figures["err_80n_pct"] - 100 * (1 / 0.98 - 1)) < 0.02
    assert abs(figures["err_100n_pct"]) < 0.02
    assert abs(figures["err_300n_pct"] - 100 * (1 / 1.01 - 1)) < 0.02
    assert abs(figures["err_1u_pct"]) < 1e-6
    assert abs(figures["err_10u_pct"] - 100 * (1 / 1.02 - 1)) < 0.02
    assert abs(figures["ramp_scale_v"] - 0.99) < 1e-4
    assert abs(figures["nonlin_pct"] - 3.0) < 0.02
    assert abs(figures["shortfall_10u_pct"] - 100 * (1 - 1 / 1.02)) < 0.02


def test_ramp_scaled_by_periods(tmp_path):
    # a 10 nA event of 102 fC moves the range-1 fit but not a ramp point against the ramp at 10 nA
    write(tmp_path, sweep({2: 102e-15}))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["err_1n_pct"]) < 0.02
    assert abs(figures["err_30n_pct"] - 2.0) < 0.02
    assert abs(figures["ramp_scale_v"] - 0.99 * 1.02) < 1e-4


def test_reference_ramp_read_after_settling(tmp_path):
    # OUT of the 10 nA reference settles by 28 mV with a 0.6 us time constant after its release,
    # which moves the slope from 1 to 3 us by about 2 %; the ramp points must not follow it
    segments = sweep()
    segments[2] = Segment(CURRENTS[2], 1, DURATIONS[2], ramp=0.99, kick=0.028, kick_time=0.6e-6)
    names, rows = synthetic.converter(segments)
    synthetic.write(tmp_path / "lin.dat", names, rows)

    time = [row[0] for row in rows]
    out = [row[2] for row in rows]
    release = 3e-6 + 1e-6 + sum(DURATIONS[:2]) + 2e-6
    early = -evmeas.slope(time, out, release + 1e-6, release + 3e-6)
    assert abs(early / (0.99 * 0.1e6) - 1.02) < 0.003

    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["err_1n_pct"]) < 0.2
    assert abs(figures["err_3n_pct"]) < 0.2
    assert abs(figures["ramp_scale_v"] - 0.99) < 0.002


def test_worst_in_either_range_and_sign(tmp_path):
    write(tmp_path, sweep({1: 101e-15, 8: 10.5e-12}))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["nonlin_pct"] - 100 * (1 - 1 / 1.05)) < 0.02
    write(tmp_path, sweep({1: 95e-15, 8: 10.1e-12}))
    code, figures = run(tmp_path)
    assert abs(figures["nonlin_pct"] - 100 * (1 / 0.95 - 1)) < 0.02


def test_shortfall_sign(tmp_path):
    # 10 uA above the slope from 100 nA gives a negative shortfall
    write(tmp_path, sweep({5: 10.2e-12}))
    code, figures = run(tmp_path)
    assert code == 0
    assert abs(figures["shortfall_10u_pct"] - 100 * (1 - 1.02)) < 0.02


def test_rising_edges_not_falling(tmp_path):
    # event widths growing by 100 ns would move every period taken from falling edges
    widths = [20e-9 + 100e-9 * k for k in range(8)]
    write(tmp_path, sweep(widths=widths))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["nonlin_pct"] < 0.02


def test_rising_range1_ramp_fails(tmp_path):
    write(tmp_path, sweep(ramp={2: -0.99}))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_too_few_events_fail(tmp_path):
    write(tmp_path, sweep({5: 13e-12}))
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_unknown_controller_output_fails(tmp_path):
    write(tmp_path, sweep(), unknown_at=300e-6)
    code, figures = run(tmp_path)
    assert code != 0
    assert figures == {}


def test_missing_garbled_and_short(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
    names, rows = synthetic.converter(sweep())
    synthetic.write(tmp_path / "lin.dat", names, rows, drop="v(xdut.out)")
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
    text = (tmp_path / "lin.dat").read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    (tmp_path / "lin.dat").write_text("\n".join(text) + "\n")
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
    # a run cut after eight segments
    write(tmp_path, sweep()[:8])
    code, figures = run(tmp_path)
    assert code != 0 and figures == {}
