import math

import numpy as np
import pytest

from modulophase import measure, model
from test_model import PERIOD, line, mapping, parameters

STEPS = [0.0, 0.0, 40e-12, 40e-12, -40e-12, -40e-12]


def launches(memory, second=0.0, base=8.01e-9, first=7.95e-9, steps=STEPS):
    """Time zeros and 128 tD of launches one period apart on a line with a known memory of the prior error."""
    zeros, delays, priors = [30e-9], [first], []
    for step in steps:
        zeros.append(zeros[-1] + PERIOD + step)
        priors.append(zeros[-2] + delays[-1] - zeros[-1])
        before = priors[-2] if len(priors) > 1 else 0.0
        delays.append(base + memory * priors[-1] + second * before)
    return np.array(zeros), np.array(delays), np.array(priors)


def test_prior_errors_pair_each_edge_with_the_launch_after():
    zeros, delays, expected = launches(0.3)
    indices, priors = measure.prior_errors(zeros, delays)
    assert list(indices) == list(range(1, zeros.size))
    assert priors == pytest.approx(expected, abs=1e-16)
    # the edge of the first launch is 50 ps early of the second, and the spacing step makes the third 40 ps earlier
    assert priors[0] == pytest.approx(-50e-12, abs=1e-16)
    assert priors[2] - priors[1] == pytest.approx(-40e-12 + 0.3 * (priors[1] - priors[0]), abs=1e-16)


@pytest.mark.parametrize("memory", [0.3, -0.3])
def test_memory_fit_known_answer_and_sign(memory):
    zeros, delays, _ = launches(memory)
    indices, priors = measure.prior_errors(zeros, delays)
    fit = measure.memory_fit(priors, delays[indices])
    assert fit["memory"] == pytest.approx(memory, abs=1e-6)
    assert fit["delay0"] == pytest.approx(8.01e-9, abs=1e-16)
    assert fit["second"] is None
    assert fit["rms"] < 1e-16 and fit["worst"] < 1e-16


def test_memory_fit_with_the_earlier_error():
    zeros, delays, _ = launches(0.3, second=-0.2)
    indices, priors = measure.prior_errors(zeros, delays)
    first = measure.memory_fit(priors, delays[indices])
    assert first["rms"] > 1e-12
    fit = measure.memory_fit(priors[1:], delays[indices[1:]], priors[:-1])
    assert fit["memory"] == pytest.approx(0.3, abs=1e-6)
    assert fit["second"] == pytest.approx(-0.2, abs=1e-6)
    assert fit["worst"] < 1e-16


def test_memory_fit_residuals_are_measured_less_fitted():
    priors = np.array([-40e-12, 0.0, 40e-12, 0.0])
    delays = 8e-9 + 0.5 * priors + np.array([0.0, 2e-12, 0.0, -2e-12])
    fit = measure.memory_fit(priors, delays)
    assert fit["memory"] == pytest.approx(0.5, abs=1e-9)
    assert fit["residuals"] == pytest.approx([0.0, 2e-12, 0.0, -2e-12], abs=1e-18)
    assert fit["worst"] == pytest.approx(2e-12, abs=1e-18)
    assert fit["rms"] == pytest.approx(math.sqrt(2) * 1e-12, abs=1e-18)


def test_prior_errors_fail_on_a_missing_edge():
    zeros, delays, _ = launches(0.3)
    late = delays.copy()
    late[2] += 5e-9
    with pytest.raises(ValueError):
        measure.prior_errors(zeros, late)
    with pytest.raises(ValueError):
        measure.prior_errors(zeros, np.where(np.arange(delays.size) == 3, np.nan, delays))
    with pytest.raises(ValueError):
        measure.prior_errors(zeros, delays[:-1])
    with pytest.raises(ValueError):
        measure.prior_errors(zeros[::-1], delays)
    with pytest.raises(ValueError):
        measure.prior_errors(zeros, -delays)


def test_memory_fit_fails_on_garbled_input():
    priors = np.array([-40e-12, 0.0, 40e-12, 0.0])
    delays = 8e-9 + 0.5 * priors
    with pytest.raises(ValueError):
        measure.memory_fit(priors[:2], delays[:2])
    with pytest.raises(ValueError):
        measure.memory_fit(np.full(4, 1e-12), delays)
    with pytest.raises(ValueError):
        measure.memory_fit(priors, delays[:3])
    with pytest.raises(ValueError):
        measure.memory_fit(priors, np.where(priors > 0, np.nan, delays))
    with pytest.raises(ValueError):
        measure.memory_fit(priors, delays, priors)
    with pytest.raises(ValueError):
        measure.memory_fit(priors[:3], delays[:3], priors[:3] * 2)


def dead(memory):
    """A line whose 128 tD does not move with vc, so beta is 0, 10 ps late of T at its own prior error 0."""
    flat = {"vc": [0.30, 0.90], "delay": [PERIOD + 10e-12] * 2}
    return parameters(bands=[flat] * 4, memory=memory)


def test_dead_loop_period_step_follows_the_memory():
    memory, step = 0.3, 80e-12
    errors = model.period_step(dead(memory), 1, step, 8, vc=0.5)
    settled = (10e-12 - step) / (1 - memory)
    before = 10e-12 / (1 - memory)
    expected = settled + memory ** np.arange(1, 9) * (before - settled)
    assert errors == pytest.approx(expected, abs=1e-18)
    assert errors[0] == pytest.approx(10e-12 + memory * before - step, abs=1e-18)
    steps = model.period_steps(dead(memory), 1, [step] * 8, vc=0.5)
    assert steps == pytest.approx(errors, abs=1e-18)


def test_dead_loop_phase_step_decays_by_the_memory():
    memory, step = -0.4, 60e-12
    found = dead(memory)
    before = found.steady_error(0.5, 1, PERIOD)
    loop = model.Loop(found, vc=0.5, band=1, prior_error=before)
    errors = []
    for index in range(7):
        loop.period(1, False, False, False, False, phase_step=step if index == 1 else 0.0)
        errors.append(loop.paired_error)
    assert math.isnan(errors[0])
    expected = before - step * memory ** np.arange(6)
    assert np.array(errors[1:]) == pytest.approx(expected, abs=1e-18)


def test_memory_keeps_the_lock_point_error():
    found = parameters(static_offset=5e-12, memory=0.3)
    vc = model.lock_point(found, 1)
    assert found.steady_error(vc, 1, PERIOD) == pytest.approx(5e-12, abs=1e-18)
    errors = model.period_step(found, 1, 0.0, 6)
    assert errors == pytest.approx(np.full(6, 5e-12), abs=1e-18)
    locked = model.step_response(found, 0.0, 6, band=1, kind="phase")
    assert locked == pytest.approx(np.full(6, 5e-12), abs=1e-17)
    assert model.step_response(found, 40e-12, 3, band=1)[0] == pytest.approx(45e-12, abs=1e-18)


def test_memory_changes_the_first_correction():
    beta, memory, step = 10e-9 * 50e-6 / 5e-12, 0.3, 40e-12
    errors = model.step_response(parameters(memory=memory), step, 4, band=1)
    # e1 = e0 - beta e0 + m (e0 - e_-1), where the start was settled at e0
    assert errors[1] == pytest.approx((1 - beta) * step, rel=1e-9)
    assert errors[2] == pytest.approx((1 - beta) * errors[1] + memory * (errors[1] - errors[0]), rel=1e-9)


def test_memory_zero_is_the_default_and_stays_out_of_the_mapping():
    assert parameters().memory == 0.0
    assert "memory" not in parameters().to_mapping()
    found = parameters(memory=-0.25)
    assert found.memory == -0.25
    assert model.Parameters.from_mapping(found.to_mapping()).memory == -0.25


@pytest.mark.parametrize("value", [1.0, -1.0, float("nan"), "0.3", True, None])
def test_memory_refuses_bad_values(value):
    with pytest.raises(ValueError):
        model.Parameters.from_mapping(mapping(memory=value))


def test_spaced_schedule_steps_the_spacing():
    from modulophase import line_decks
    schedule = line_decks.Spaced(0.55, 3, line_decks.MEMORY_SPACINGS)
    references = np.array([launch["reference"] for launch in schedule.launches])
    assert np.diff(references) == pytest.approx(line_decks.MEMORY_SPACINGS, abs=1e-18)
    assert [launch["kind"] for launch in schedule.launches] == ["full"] + ["running"] * 6
    assert schedule.time > references[-1] + PERIOD
    with pytest.raises(ValueError):
        line_decks.Spaced(0.55, 3, [PERIOD, 7.6e-9])
    with pytest.raises(ValueError):
        line_decks.Spaced(0.55, 3, [])


def test_memory_fit_with_the_carried_delay():
    zeros, delays, priors = [30e-9], [7.95e-9], []
    for step in STEPS:
        zeros.append(zeros[-1] + PERIOD + step)
        priors.append(zeros[-2] + delays[-1] - zeros[-1])
        delays.append(8.01e-9 - 0.6 * priors[-1] + 0.5 * (delays[-1] - 8.01e-9))
    zeros, delays = np.array(zeros), np.array(delays)
    indices, priors = measure.prior_errors(zeros, delays)
    fit = measure.memory_fit(priors, delays[indices], carried=delays[indices - 1])
    assert fit["memory"] == pytest.approx(-0.6, abs=1e-6)
    assert fit["carry"] == pytest.approx(0.5, abs=1e-6)
    assert fit["delay0"] == pytest.approx(8.01e-9, abs=1e-15)
    assert fit["second"] is None
    assert measure.memory_fit(priors, delays[indices])["carry"] is None
