import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import autorange, converter
from model.params import Params

PARAMS = Params.nominal()


def spacings(run, tag=None):
    times = [time for time, event_tag in run.events if tag is None or event_tag == tag]
    return [b - a for a, b in zip(times, times[1:])]


def test_range1_events_at_the_converter_period():
    run = autorange.run(PARAMS, 10e-9, 45e-6, clock_phase=37e-9)
    assert len(run.events) == 4 and not run.range_changes
    for spacing in spacings(run):
        assert spacing == pytest.approx(converter.period(PARAMS, 10e-9, 1), abs=2e-12)


def test_up_switch_then_range2_events_at_the_converter_period():
    run = autorange.run(PARAMS, 1e-6, 40e-6, clock_phase=149e-9)
    assert [new for _, new in run.range_changes] == [1]
    range2 = spacings(run, tag=1)
    assert range2
    for spacing in range2:
        assert spacing == pytest.approx(converter.period(PARAMS, 1e-6, 2), abs=2e-12)


def test_charge_integrated_before_a_range_change_is_lost():
    # forced range 1 at 10 nA, FRANGE to range 2 half a period after the first event
    period1 = converter.period(PARAMS, 10e-9, 1)
    first = autorange.run(PARAMS, 10e-9, 12e-6, force=[(0, 1, 0)]).events[0][0]
    change = first + 0.5 * period1
    run = autorange.run(PARAMS, 10e-9, first + 3 * period1, force=[(0, 1, 0), (change, 1, 1), (change + 1e-6, 1, 0)])
    lost = [charge for time, charge in run.losses if time == pytest.approx(change, abs=1e-12)]
    assert lost and lost[0] == pytest.approx(10e-9 * (0.5 * period1 - PARAMS.tbreak), rel=0.01)

    # back in range 1 the next event takes a whole period from the change, not the rest of one
    back = change + 1e-6
    after = [time for time, _ in run.events if time > back]
    assert after[0] - back == pytest.approx(period1, abs=2e-12)


def test_up_switch_loses_at_most_one_range1_event():
    run = autorange.run(PARAMS, 200e-9, 20e-6, clock_phase=203e-9)
    assert len(run.losses) == 1
    assert 0 <= run.losses[0][1] <= converter.charge_range1(PARAMS)


def test_events_before_the_up_edge_keep_range1():
    run = autorange.run(PARAMS, 2.38e-6, 8e-6, clock_phase=23e-9)
    switch = run.range_changes[0][0]
    early = [tag for time, tag in run.events if time < switch + 125e-9]
    assert early and set(early) == {0}
    assert [tag for _, tag in run.reports[:len(early)]] == early


def test_stuck_loop_in_range2_restores_and_sets_ovr():
    run = autorange.run(PARAMS, 1e-3, 8e-6, clock_phase=59e-9, force=[(0, 1, 1)])
    assert any(row[5] for row in run.clocks)
    assert any(row[4] for row in run.clocks)


def test_fast_range2_sets_ovr_and_10u_does_not():
    fast = autorange.run(PARAMS, 20e-6, 10e-6, clock_phase=43e-9, force=[(0, 1, 1)])
    assert fast.clocks[-1][4] == 1
    normal = autorange.run(PARAMS, 10e-6, 20e-6, clock_phase=43e-9, force=[(0, 1, 1)])
    assert not any(row[4] for row in normal.clocks)


def test_ev_edges_avoid_clock_edges():
    run = autorange.run(PARAMS, 2.38e-6, 5e-6, clock_phase=0.0)
    for rise, fall in run.pulses:
        for time in (rise, fall):
            if time is not None:
                assert round(time * 1e12) % 125000 != 0


def test_bad_arguments_fail():
    with pytest.raises(ValueError):
        autorange.run(PARAMS, 1e-9, 1e-6, clock_phase=250e-9)
    with pytest.raises(ValueError):
        autorange.run(PARAMS, 1e-9, 1e-6, width=0.0)
