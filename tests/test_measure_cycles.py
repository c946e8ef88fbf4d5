import numpy as np
import pytest

from modulophase import measure


def test_correction_share_known_answer_and_sign():
    errors = [-60e-12, -45e-12, -33e-12]
    assert measure.correction_share(errors, -80e-12) == pytest.approx(0.1875)
    assert measure.correction_share([100e-12, 80e-12], 80e-12) == pytest.approx(0.25)
    assert measure.correction_share([-60e-12, -70e-12], -80e-12) == pytest.approx(-0.125)


@pytest.mark.parametrize("errors, step", [
    ([1e-12], -80e-12), ([], -80e-12), ([1e-12, float("nan")], -80e-12), ([1e-12, 2e-12], 0.0),
    ([1e-12, 2e-12], float("inf")), ([[1e-12, 2e-12]], -80e-12),
])
def test_correction_share_refuses_garbled_input(errors, step):
    with pytest.raises(ValueError):
        measure.correction_share(errors, step)


def test_step_difference_drops_a_constant_offset():
    measured = np.array([-60.0, -44.0, -31.0, -21.0]) * 1e-12
    share, index = measure.step_difference(measured, measured - 20e-12, 80e-12)
    assert share == pytest.approx(0.0, abs=1e-12)
    share, index = measure.step_difference(measured, measured - 20e-12, 80e-12, aligned=False)
    assert share == pytest.approx(0.25)


def test_step_difference_unaligned_takes_the_largest_in_both_orders():
    measured = np.array([-60.0, -44.0, -31.0]) * 1e-12
    assert measure.step_difference(measured, measured + [0, 4e-12, -8e-12], 80e-12, aligned=False) == \
        pytest.approx((0.1, 2))
    assert measure.step_difference(measured, measured + [0, -8e-12, 4e-12], 80e-12, aligned=False) == \
        pytest.approx((0.1, 1))


@pytest.mark.parametrize("late", [False, True])
def test_step_difference_takes_the_largest_in_both_orders(late):
    measured = np.array([-60.0, -40.0, -30.0, -20.0]) * 1e-12
    modelled = np.array([-80.0, -64.0, -50.0, -40.0]) * 1e-12
    # differences from the first error: 0, 4, 0, 0 ps; then 8 ps at period 3
    if late:
        modelled[3] = -48e-12
        expected = (8e-12 / 80e-12, 3)
    else:
        modelled[3] = -40e-12
        expected = (4e-12 / 80e-12, 1)
    share, index = measure.step_difference(measured, modelled, -80e-12)
    assert share == pytest.approx(expected[0]) and index == expected[1]
    share, index = measure.step_difference(modelled, measured, 80e-12)
    assert share == pytest.approx(expected[0]) and index == expected[1]


@pytest.mark.parametrize("measured, modelled, step", [
    ([1e-12], [1e-12], 80e-12), ([1e-12, 2e-12], [1e-12], 80e-12), ([1e-12, float("nan")], [1e-12, 2e-12], 80e-12),
    ([1e-12, 2e-12], [1e-12, 2e-12], 0.0), ([], [], 80e-12),
])
def test_step_difference_refuses_garbled_input(measured, modelled, step):
    with pytest.raises(ValueError):
        measure.step_difference(measured, modelled, step)
