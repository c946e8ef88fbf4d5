import numpy as np
import pytest

from modulophase import measure

DELAY = 62.5e-12


def line_taps(zeros, delay=DELAY, laps=8):
    """Tap k of lap L rises (16 (L - 1) + k) delays after each launch's time zero."""
    return [np.array([zero + (16 * lap + tap) * delay for zero in zeros for lap in range(laps)])
            for tap in range(1, 17)]


def test_code_edge_is_the_tap_and_lap_of_the_code():
    taps = line_taps([0.0, 8e-9])
    assert measure.code_edge(0.0, 8e-9, taps, 4) == pytest.approx(4 * DELAY)
    assert measure.code_edge(0.0, 8e-9, taps, 8) == pytest.approx(8 * DELAY)
    assert measure.code_edge(0.0, 8e-9, taps, 28) == pytest.approx(28 * DELAY)
    assert measure.code_edge(0.0, 8e-9, taps, 124) == pytest.approx(124 * DELAY)
    assert measure.code_edge(0.0, 8e-9, taps, 0) == pytest.approx(128 * DELAY)


def test_code_edge_refuses_a_bad_code_or_a_missing_lap():
    taps = line_taps([0.0, 8e-9])
    for code in (128, -1, 4.0, True):
        with pytest.raises(ValueError):
            measure.code_edge(0.0, 8e-9, taps, code)
    taps[3] = taps[3][1:]
    with pytest.raises(ValueError):
        measure.code_edge(0.0, 8e-9, taps, 4)


def test_common_delay_takes_the_median_and_skips_a_late_pulse():
    selected = np.array([1e-9, 9e-9, 17e-9])
    rises = selected + np.array([100e-12, 104e-12, 1.1e-9])
    assert measure.common_delay(selected, rises, 250e-12) == pytest.approx(102e-12)
    with pytest.raises(ValueError):
        measure.common_delay(selected, selected + 1e-9, 250e-12)
    with pytest.raises(ValueError):
        measure.common_delay(selected, rises, 0.0)


def test_pair_outputs_known_answer():
    selected = np.array([1e-9, 9e-9, 17e-9])
    rises = selected + np.array([101e-12, 97e-12, 100e-12])
    offsets, missing, extra = measure.pair_outputs(selected, rises, 0.0, 24e-9, 100e-12, 31e-12)
    assert offsets == pytest.approx([1e-12, -3e-12, 0.0], abs=1e-16)
    assert (missing, extra) == (0, 0)


def test_pair_outputs_counts_a_missing_and_an_extra_pulse():
    selected = np.array([1e-9, 9e-9, 17e-9])
    rises = selected + 100e-12
    _, missing, extra = measure.pair_outputs(selected, rises[[0, 2]], 0.0, 24e-9, 100e-12, 31e-12)
    assert (missing, extra) == (1, 0)
    _, missing, extra = measure.pair_outputs(selected, np.sort(np.append(rises, 12e-9)), 0.0, 24e-9, 100e-12,
                                             31e-12)
    assert (missing, extra) == (0, 1)
    # a pulse a lap late is one of each
    late = rises.copy()
    late[1] += 1e-9
    _, missing, extra = measure.pair_outputs(selected, late, 0.0, 24e-9, 100e-12, 31e-12)
    assert (missing, extra) == (1, 1)


def test_pair_outputs_catches_a_doubled_delay_and_the_next_tap():
    selected = np.array([1e-9, 9e-9])
    _, missing, extra = measure.pair_outputs(selected, selected + 200e-12, 0.0, 16e-9, 100e-12, 31e-12)
    assert (missing, extra) == (2, 2)
    _, missing, extra = measure.pair_outputs(selected, selected + 100e-12 + DELAY, 0.0, 16e-9, 100e-12, 31e-12)
    assert (missing, extra) == (2, 2)


def test_pair_outputs_counts_extras_inside_the_window_only():
    selected = np.array([9e-9])
    rises = np.array([1e-9, 9.1e-9, 20e-9])
    _, missing, extra = measure.pair_outputs(selected, rises, 8e-9, 16e-9, 100e-12, 31e-12)
    assert (missing, extra) == (0, 0)
    _, missing, extra = measure.pair_outputs(selected, rises, 0.0, 24e-9, 100e-12, 31e-12)
    assert (missing, extra) == (0, 2)


def test_pair_outputs_refuses_garbled_input():
    selected = np.array([1e-9, 9e-9])
    with pytest.raises(ValueError):
        measure.pair_outputs(selected, np.array([1.1e-9, np.nan]), 0.0, 16e-9, 100e-12, 31e-12)
    with pytest.raises(ValueError):
        measure.pair_outputs(selected[::-1], selected + 100e-12, 0.0, 16e-9, 100e-12, 31e-12)
    with pytest.raises(ValueError):
        measure.pair_outputs(selected, selected + 100e-12, 0.0, 16e-9, 100e-12, 0.0)
    with pytest.raises(ValueError):
        measure.pair_outputs(np.array([]), selected, 0.0, 16e-9, 100e-12, 31e-12)


def test_change_margins_setup_and_hold_in_both_orders():
    setup, hold = measure.change_margins([0.0, 10.0], [2.0, 7.0])
    assert setup == pytest.approx([2.0, 7.0])
    assert hold == pytest.approx([8.0, 3.0])
    setup, hold = measure.change_margins([10.0, 0.0], [7.0, 2.0])
    assert min(setup) == pytest.approx(2.0)
    assert min(hold) == pytest.approx(3.0)


def test_change_margins_change_at_the_clock_is_no_setup():
    setup, hold = measure.change_margins([0.0, 5.0, 10.0], [5.0])
    assert setup == pytest.approx([0.0])
    assert hold == pytest.approx([5.0])


def test_change_margins_leave_out_a_side_with_no_change():
    setup, hold = measure.change_margins([4.0], [2.0, 7.0])
    assert setup == pytest.approx([3.0])
    assert hold == pytest.approx([2.0])


def test_change_margins_refuse_garbled_input():
    with pytest.raises(ValueError):
        measure.change_margins([0.0, np.nan], [1.0])
    with pytest.raises(ValueError):
        measure.change_margins([0.0], [])
    with pytest.raises(ValueError):
        measure.change_margins([[0.0]], [1.0])
