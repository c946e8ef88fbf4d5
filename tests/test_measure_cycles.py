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


DELAY = 62.5e-12


def launch_taps(zeros, late=0.0):
    """Each tap's rises for launches at zeros: tap k in lap L at zero + (16 (L - 1) + k) tD, lap 8 of tap 16
    late by late."""
    taps = [[] for _ in range(16)]
    for zero in zeros:
        for lap in range(8):
            for tap in range(1, 17):
                taps[tap - 1].append(zero + (16 * lap + tap) * DELAY + (late if (tap, lap) == (16, 7) else 0.0))
    return [np.array(rises) for rises in taps]


@pytest.mark.parametrize("late", [20e-12, -20e-12])
def test_code_edges_put_the_offset_in_the_step_from_code_0_to_code_1(late):
    zeros = [2e-9, 10e-9, 18e-9]
    edges = measure.code_edges(zeros[1], zeros[2], launch_taps(zeros, late))
    assert edges.size == 129
    assert edges[0] == pytest.approx(zeros[1] + DELAY)
    assert edges[126] == pytest.approx(zeros[1] + 127 * DELAY)
    assert edges[127] == pytest.approx(zeros[2] + late)
    assert edges[128] == pytest.approx(zeros[2] + DELAY)
    assert edges[128] - edges[127] == pytest.approx(DELAY - late)
    dnl, inl = measure.dnl_inl(edges)
    assert dnl == pytest.approx(0.32) and inl == pytest.approx(0.32)


def test_code_edges_refuse_missing_swapped_or_garbled_rises():
    zeros = [2e-9, 10e-9, 18e-9]
    taps = launch_taps(zeros)
    missing = [rises.copy() for rises in taps]
    missing[4] = np.delete(missing[4], 10)
    with pytest.raises(ValueError):
        measure.code_edges(zeros[1], zeros[2], missing)
    swapped = [taps[5 - k] if k in (2, 3) else taps[k] for k in range(16)]
    with pytest.raises(ValueError):
        measure.code_edges(zeros[1], zeros[2], swapped)
    first = [rises.copy() for rises in taps]
    first[0] = first[0][first[0] < zeros[2]]
    with pytest.raises(ValueError):
        measure.code_edges(zeros[1], zeros[2], first)
    with pytest.raises(ValueError):
        measure.code_edges(zeros[2], zeros[1], taps)
    garbled = [rises.copy() for rises in taps]
    garbled[7][9] = np.nan
    with pytest.raises(ValueError):
        measure.code_edges(zeros[1], zeros[2], garbled)
    with pytest.raises(ValueError):
        measure.code_edges(zeros[1], zeros[2], taps[:1])


def test_offset_split_known_answer_and_sign():
    found = measure.offset_split(18.02e-9, 18.0e-9, [10.3e-9, 18.17e-9], [10.1e-9, 18.12e-9])
    assert found["offset"] == pytest.approx(20e-12)
    assert found["feedback_path"] == pytest.approx(150e-12)
    assert found["reference_path"] == pytest.approx(120e-12)
    assert found["path_difference"] == pytest.approx(30e-12)
    assert found["pfd_error"] == pytest.approx(50e-12)
    swapped = measure.offset_split(18.0e-9, 18.02e-9, [10.1e-9, 18.12e-9], [10.3e-9, 18.17e-9])
    assert swapped["offset"] == pytest.approx(-20e-12)
    assert swapped["path_difference"] == pytest.approx(-30e-12)
    assert swapped["pfd_error"] == pytest.approx(-50e-12)


@pytest.mark.parametrize("arguments", [
    (18.02e-9, 18.0e-9, [10.3e-9], [10.1e-9, 18.12e-9]),
    (18.02e-9, 18.0e-9, [10.3e-9, 18.17e-9], [10.1e-9]),
    (18.02e-9, 18.0e-9, [10.3e-9, 19.5e-9], [10.1e-9, 18.12e-9]),
    (float("nan"), 18.0e-9, [18.17e-9], [18.12e-9]),
    (18.02e-9, 18.0e-9, [], [18.12e-9]),
])
def test_offset_split_refuses_missing_or_garbled_edges(arguments):
    with pytest.raises(ValueError):
        measure.offset_split(*arguments)


def test_band_trial_follows_the_binary_search():
    period, window = 8e-9, 97.5e-12
    assert measure.band_trial({}, period, window) == (2, False)
    assert measure.band_trial({2: (6.46e-9, True)}, period, window) == (3, False)
    assert measure.band_trial({2: (6.46e-9, True), 3: (6.86e-9, True)}, period, window) == (3, True)
    assert measure.band_trial({2: (6.46e-9, True), 3: (7.95e-9, True)}, period, window) == (2, True)
    assert measure.band_trial({2: (6.46e-9, True), 3: (6.86e-9, False)}, period, window) == (2, True)
    slow = {2: (8.33e-9, True), 1: (7.89e-9, True)}
    assert measure.band_trial({2: slow[2]}, period, 142.5e-12) == (1, False)
    assert measure.band_trial(slow, period, 142.5e-12) == (0, False)
    assert measure.band_trial(slow, period, 100e-12) == (1, True)
    assert measure.band_trial(slow | {0: (7.53e-9, True)}, period, 142.5e-12) == (0, True)
    assert measure.band_trial(slow | {0: (7.9e-9, True)}, period, 142.5e-12) == (None, True)


@pytest.mark.parametrize("trials, window", [
    ({3: (6.86e-9, True)}, 97.5e-12), ({2: (6.46e-9, True), 1: (6.0e-9, True)}, 97.5e-12),
    ({2: (8.33e-9, True), 3: (8.8e-9, True)}, 97.5e-12), ({2: (-1e-9, True)}, 97.5e-12),
    ({2: (float("nan"), True)}, 97.5e-12), ({5: (6.0e-9, True)}, 97.5e-12), ({}, 0.0),
])
def test_band_trial_refuses_trials_off_the_search(trials, window):
    with pytest.raises(ValueError):
        measure.band_trial(trials, 8e-9, window)
