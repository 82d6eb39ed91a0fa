import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model.rules import Controller


def drive(controller, schedule, clocks, high=()):
    # schedule: edge index -> events arriving before that edge; high: edges with EV high
    events = controller.events
    trace = []
    for edge in range(clocks):
        events += schedule.get(edge, 0)
        controller.clock(edge in high, events)
        trace.append((controller.range, controller.evt, controller.evt_range, controller.ovr,
                      controller.restore))
    return trace


def train(first, gaps):
    schedule = {first: 1}
    edge = first
    for gap in gaps:
        edge += gap
        schedule[edge] = schedule.get(edge, 0) + 1
    return schedule, edge


def first_edge(trace, column, value=1):
    return next((k for k, row in enumerate(trace) if row[column] == value), None)


def in_range2(clocks_after=20):
    # five events in one clock switch up at once
    controller = Controller()
    drive(controller, {5: 5}, 5 + 3 + clocks_after)
    assert controller.range == 1
    return controller


def test_up_at_four_periods_of_five_clocks():
    schedule, last = train(5, [5, 5, 5, 5])
    trace = drive(Controller(), schedule, last + 10)
    # taken in on the third edge after the fifth event
    assert first_edge(trace, 0) == last + 2


def test_no_up_at_four_periods_of_six_clocks():
    schedule, last = train(5, [6, 6, 6, 6])
    trace = drive(Controller(), schedule, last + 10)
    assert first_edge(trace, 0) is None


def test_up_at_twenty_clocks_in_either_order():
    for gaps in ([14, 2, 2, 2], [2, 2, 2, 14]):
        schedule, last = train(5, gaps)
        assert first_edge(drive(Controller(), schedule, last + 10), 0) == last + 2
    for gaps in ([15, 2, 2, 2], [2, 2, 2, 15]):
        schedule, last = train(5, gaps)
        assert first_edge(drive(Controller(), schedule, last + 10), 0) is None


def test_down_after_exactly_625_idle_clocks():
    controller = in_range2()
    # one range-2 event, taken in two edges after the one it precedes
    trace = drive(controller, {3: 1}, 700)
    taken_in = 3 + 2
    assert first_edge(trace, 0, 0) == taken_in + 625
    assert all(row[0] == 1 for row in trace[:taken_in + 625])


def test_no_down_when_an_event_comes_at_624():
    controller = in_range2()
    trace = drive(controller, {3: 1, 3 + 624: 1}, 700)
    assert first_edge(trace, 0, 0) is None


def fast_range2(period, count):
    controller = in_range2()
    schedule, last = train(3, [period] * (count - 1))
    return drive(controller, schedule, last + 10), last


def test_ovr_at_three_clock_periods_not_at_four():
    trace, last = fast_range2(3, 3)
    assert first_edge(trace, 3) == last + 2
    trace, last = fast_range2(4, 12)
    assert first_edge(trace, 3) is None
    trace, last = fast_range2(2, 12)
    assert first_edge(trace, 3) is not None


def test_one_fast_period_is_not_enough():
    trace, last = fast_range2(2, 2)
    assert first_edge(trace, 3) is None


def test_ovr_clears_after_two_long_periods_not_one():
    controller = in_range2()
    schedule, last = train(3, [2, 2, 2, 4])
    trace = drive(controller, schedule, last + 6)
    assert trace[-1][3] == 1
    schedule, last = train(3, [4])
    trace = drive(controller, schedule, last + 6)
    assert trace[-1][3] == 0


def test_no_ovr_in_range1():
    controller = Controller(force=True, frange=0)
    schedule, last = train(5, [2] * 10)
    trace = drive(controller, schedule, last + 10)
    assert all(row[3] == 0 and row[0] == 0 for row in trace)


def test_stuck_ev_in_range2_sets_ovr_and_restores_one_clock():
    controller = in_range2()
    trace = drive(controller, {}, 20, high=set(range(2, 12)))
    assert first_edge(trace, 3) is not None
    restores = [k for k, row in enumerate(trace) if row[4]]
    assert restores and all(b - a >= 2 for a, b in zip(restores, restores[1:]))
    assert all(row[0] == 1 for row in trace)


def test_stuck_ev_in_range1_switches_up():
    controller = Controller()
    # EV rises before edge 3 and falls once RSEL has changed
    trace = drive(controller, {3: 1}, 20, high=set(range(3, 9)))
    assert first_edge(trace, 0) == 8 and first_edge(trace, 3) is None and first_edge(trace, 4) is None


def test_events_are_reported_with_their_tags():
    controller = Controller(force=True, frange=1)
    trace = drive(controller, {4: 3}, 12)
    assert [row[2] for row in trace if row[1]] == [1, 1, 1]


def test_tag_before_the_falling_edge_keeps_the_old_range():
    controller = Controller()
    drive(controller, {5: 5}, 8)
    assert controller.range == 1
    assert controller.tag(early=True) == 0 and controller.tag(early=False) == 1


def test_bad_input_fails():
    controller = Controller()
    controller.clock(False, 3)
    with pytest.raises(ValueError):
        controller.clock(False, 2)
    with pytest.raises(ValueError):
        controller.clock(False, 5, tags=[0])
