import numpy as np
import pytest

from modulophase import measure


def test_settling_known_answer():
    errors = np.array([123.4, 99.6, 81.6, 40.0, 30.0, 25.0, 21.0, 19.4, 17.6, 16.1]) * 1e-12
    wander, change = measure.settling(errors, periods=4)
    assert wander == pytest.approx(4.9e-12)
    assert change == pytest.approx(-1.5e-12)


def test_settling_window_is_the_last_periods():
    errors = np.array([100.0, 10.0, 12.0, 11.0]) * 1e-12
    assert measure.settling(errors, periods=3)[0] == pytest.approx(2e-12)
    assert measure.settling(errors, periods=4)[0] == pytest.approx(90e-12)


def test_settling_change_keeps_its_sign_in_both_orders():
    rising = np.array([10.0, 12.0, 15.0]) * 1e-12
    wander, change = measure.settling(rising, periods=3)
    assert (wander, change) == pytest.approx((5e-12, 3e-12))
    wander, change = measure.settling(rising[::-1], periods=3)
    assert (wander, change) == pytest.approx((5e-12, -2e-12))


@pytest.mark.parametrize("errors, periods", [
    ([1e-12] * 3, 4), ([1e-12] * 3, 1), ([], 2), ([1e-12, float("nan")], 2), ([[1e-12, 2e-12]], 2),
])
def test_settling_refuses_garbled_input(errors, periods):
    with pytest.raises(ValueError):
        measure.settling(errors, periods)


def test_time_points_counts_a_window():
    # 1 ps steps for 30 ns, then 10 ps steps to 60 ns
    time = np.concatenate([np.arange(30000) * 1e-12, 30e-9 + np.arange(3001) * 10e-12])
    count, density = measure.time_points(time, 0.0, 30e-9)
    assert count == 30000
    assert density == pytest.approx(1e12, rel=1e-9)
    count, density = measure.time_points(time, 30e-9, 60e-9)
    assert count == 3000
    assert density == pytest.approx(1e11, rel=1e-9)


@pytest.mark.parametrize("time, start, stop", [
    ([0.0, 1.0, 2.0], 1.5, 1.0), ([0.0, 1.0, 2.0], -1.0, 1.0), ([0.0, 1.0, 2.0], 0.0, 3.0),
    ([0.0, 2.0, 1.0], 0.0, 1.0), ([0.0, 1.0, 1.0], 0.0, 1.0), ([], 0.0, 1.0), ([0.0, float("nan")], 0.0, 1.0),
])
def test_time_points_refuses_garbled_input(time, start, stop):
    with pytest.raises(ValueError):
        measure.time_points(time, start, stop)


def test_odd_even_difference_known_answer():
    index = np.arange(9)
    errors = (50.0 + 0.3 * index + np.where(index % 2 == 0, 1.1, -1.1)) * 1e-12
    assert measure.odd_even_difference(errors) == pytest.approx(2.2e-12)


def test_odd_even_difference_keeps_its_sign_in_both_orders():
    index = np.arange(8)
    errors = (40.0 - 0.5 * index + np.where(index % 2 == 0, 0.4, -0.4)) * 1e-12
    assert measure.odd_even_difference(errors) == pytest.approx(0.8e-12)
    # reversed, the first period is odd in the old count
    assert measure.odd_even_difference(errors[::-1]) == pytest.approx(-0.8e-12)
    assert measure.odd_even_difference(errors[1:]) == pytest.approx(-0.8e-12)


def test_odd_even_difference_of_a_drift_is_zero():
    errors = (30.0 - 0.7 * np.arange(10)) * 1e-12
    assert measure.odd_even_difference(errors) == pytest.approx(0.0, abs=1e-18)


@pytest.mark.parametrize("errors", [[1e-12, 2e-12, 3e-12], [], [1e-12, 2e-12, float("nan"), 1e-12],
                                    [[1e-12, 2e-12], [3e-12, 4e-12]]])
def test_odd_even_difference_refuses_garbled_input(errors):
    with pytest.raises(ValueError):
        measure.odd_even_difference(errors)


def test_period_step_known_answer_and_sign():
    warm = 33e-9 + np.arange(6) * 7.89e-9
    rises = np.concatenate([warm, warm[-1] + np.arange(1, 5) * 8e-9]) + 0.4e-9
    assert measure.period_step(rises, warm[-1] + 4e-9) == pytest.approx(110e-12, abs=1e-15)
    shortened = np.concatenate([warm[:1] + np.arange(6) * 8e-9, warm[:1] + 5 * 8e-9 + np.arange(1, 5) * 7.89e-9])
    assert measure.period_step(shortened, shortened[5] + 4e-9) == pytest.approx(-110e-12, abs=1e-15)


def test_period_step_takes_the_first_interval_after_the_instant():
    rises = np.cumsum([0.0, 8e-9, 8e-9, 8.1e-9, 8.3e-9, 8.3e-9])
    assert measure.period_step(rises, rises[2] + 1e-9) == pytest.approx(100e-12, abs=1e-15)
    assert measure.period_step(rises, rises[3] + 1e-9) == pytest.approx(300e-12, abs=1e-15)


@pytest.mark.parametrize("rises, instant", [
    ([0.0, 8e-9, 16e-9, 24e-9], 100e-9), ([0.0, 8e-9, 16e-9, 24e-9], 10e-9), ([0.0, 8e-9, 8e-9, 16e-9, 24e-9], 17e-9),
    ([], 1e-9), ([0.0, 8e-9, float("nan"), 24e-9, 32e-9], 17e-9), ([[0.0, 8e-9, 16e-9, 24e-9]], 17e-9),
])
def test_period_step_refuses_garbled_input(rises, instant):
    with pytest.raises(ValueError):
        measure.period_step(rises, instant)


def test_periods_to_fraction_known_answer():
    # 0.8 to the 10th is 0.107 and to the 11th 0.086, so the 11th error after the first is the first within a tenth
    errors = -110e-12 * 0.8 ** np.arange(20)
    assert measure.periods_to_fraction(errors, 110e-12) == 11
    assert measure.periods_to_fraction(-errors, -110e-12) == 11
    assert measure.periods_to_fraction(errors, 110e-12, fraction=0.2) == 8
    assert measure.periods_to_fraction(errors, 55e-12) == 14


def test_periods_to_fraction_waits_for_the_last_excursion():
    errors = np.array([-110.0, -40.0, -9.0, 12.0, 5.0, 2.0]) * 1e-12
    assert measure.periods_to_fraction(errors, 110e-12) == 4
    assert measure.periods_to_fraction(errors[::-1], 110e-12) is None
    assert measure.periods_to_fraction(np.array([5.0, 2.0]) * 1e-12, 110e-12) == 0


@pytest.mark.parametrize("errors, step, fraction", [
    ([], 110e-12, 0.1), ([1e-12, float("nan")], 110e-12, 0.1), ([[1e-12, 2e-12]], 110e-12, 0.1),
    ([1e-12, 2e-12], 0.0, 0.1), ([1e-12, 2e-12], float("nan"), 0.1), ([1e-12, 2e-12], 110e-12, 0.0),
    ([1e-12, 2e-12], 110e-12, 1.5),
])
def test_periods_to_fraction_refuses_garbled_input(errors, step, fraction):
    with pytest.raises(ValueError):
        measure.periods_to_fraction(errors, step, fraction)
