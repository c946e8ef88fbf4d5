import pytest

from modulophase import measure

ACQUIRE, LOCKED = 2, 3


def test_state_runs_counts_each_stay_and_its_marks():
    states = [1, 2, 2, 2, 3, 3, 2, 2, 5]
    marks = [0, 1, 0, 1, 0, 1, 0, 1, 0]
    assert measure.state_runs(states, marks, ACQUIRE) == [(3, 2), (2, 1)]
    assert measure.state_runs(states, marks, LOCKED) == [(2, 1)]


def test_state_runs_keeps_a_run_open_at_the_end_and_finds_none():
    assert measure.state_runs([3, 2, 2], [0, 0, 1], ACQUIRE) == [(2, 1)]
    assert measure.state_runs([1, 1], [1, 1], ACQUIRE) == []


def test_state_runs_refuses_garbled_input():
    with pytest.raises(ValueError):
        measure.state_runs([2, 2], [0], ACQUIRE)
    with pytest.raises(ValueError):
        measure.state_runs([2, 2], [0, 2], ACQUIRE)
