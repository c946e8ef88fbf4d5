import dataclasses

import numpy as np
import pytest

from modulophase import model
from test_model import GAIN, PERIOD, line, parameters


@pytest.mark.parametrize("step", [80e-12, -60e-12])
def test_period_step_follows_the_difference_equation(step):
    found = parameters(static_offset=15e-12)
    beta = GAIN * 50e-6 / 5e-12
    errors = model.period_step(found, 1, step, 10)
    expected = 15e-12 - step * (1 - beta) ** np.arange(10)
    assert errors == pytest.approx(expected, abs=1e-16)


def test_period_step_corrects_toward_lock_in_both_directions():
    early = model.period_step(parameters(), 1, 80e-12, 10)
    late = model.period_step(parameters(), 1, -80e-12, 10)
    assert early[0] == pytest.approx(-80e-12) and late[0] == pytest.approx(80e-12)
    assert np.all(np.diff(early) > 0) and np.all(np.diff(late) < 0)


def test_period_step_matches_the_event_loop():
    found = parameters(icp_up=52e-6, icp_down=47e-6, static_offset=12e-12)
    errors = model.period_step(found, 1, 70e-12, 12)
    longer = dataclasses.replace(found, period=PERIOD + 70e-12)
    events = model.step_response(longer, -70e-12, 12, band=1)
    assert errors == pytest.approx(events, abs=1e-16)


def test_period_step_from_a_given_vc():
    found = parameters()
    vc = model.lock_point(found, 1) + 0.002
    errors = model.period_step(found, 1, 50e-12, 3, vc=vc)
    assert errors[0] == pytest.approx(0.002 * GAIN - 50e-12, abs=1e-16)


def test_swapped_gain_sign_runs_away():
    found = parameters(bands=[line(7.0e-9), {"vc": [0.30, 0.90], "delay": [8.6e-9, 2.6e-9]}, line(8.2e-9),
                              line(8.8e-9)])
    errors = model.period_step(found, 1, 40e-12, 6, vc=0.40)
    assert abs(errors[-1]) > abs(errors[0])


@pytest.mark.parametrize("band, step, periods, vc", [
    (4, 40e-12, 10, None), (1, float("nan"), 10, None), (1, 5e-9, 10, None), (1, 40e-12, 0, None),
    (1, 40e-12, 2.5, None), (1, 40e-12, True, None), (1, 40e-12, 10, -0.1), (1, 40e-12, 10, float("nan")),
])
def test_period_step_refuses_garbled_input(band, step, periods, vc):
    with pytest.raises(ValueError):
        model.period_step(parameters(), band, step, periods, vc=vc)


def test_period_steps_with_one_step_is_period_step():
    found = parameters(static_offset=15e-12)
    assert model.period_steps(found, 1, [80e-12] * 6) == pytest.approx(model.period_step(found, 1, 80e-12, 6),
                                                                        abs=1e-18)


def test_period_steps_follow_each_period_in_turn():
    found = parameters(icp_up=52e-6, icp_down=47e-6, static_offset=12e-12)
    steps = [0.0, 0.0, 80e-12, 80e-12, 1080e-12, 1080e-12]
    vc = model.lock_point(found, 1)
    expected = []
    for step in steps:
        error = found.delay(vc, 1) - (PERIOD + step)
        expected.append(error)
        vc += found.pump_charge(error) / found.capacitance
    errors = model.period_steps(found, 1, steps)
    assert errors == pytest.approx(expected, abs=1e-18)
    assert errors[:2] == pytest.approx([12e-12, 12e-12], abs=1e-16)
    assert errors[2] == pytest.approx(12e-12 - 80e-12, abs=1e-16)
    assert errors[4] - errors[3] < -0.9e-9


@pytest.mark.parametrize("band, steps, vc", [
    (4, [0.0], None), (1, [], None), (1, [float("nan")], None), (1, [5e-9], None), (1, [[0.0, 1e-12]], None),
    (1, [0.0], -0.1),
])
def test_period_steps_refuse_garbled_input(band, steps, vc):
    with pytest.raises(ValueError):
        model.period_steps(parameters(), band, steps, vc=vc)
