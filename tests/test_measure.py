import numpy as np
import pytest

from modulophase import measure


def ramp_wave(edges, width, step=1e-12, end=None):
    time = np.arange(0, end or edges[-1] + 2 * width, step)
    high = np.zeros_like(time)
    for edge in edges:
        high[(time >= edge) & (time < edge + width)] = 1.0
    return time, high - 0.5


def test_crossings_rising_and_falling_are_distinct():
    time = np.linspace(0, 4e-9, 4001)
    wave = np.cos(2 * np.pi * time / 2e-9)
    rising = measure.crossings(time, wave, 0.0, +1)
    falling = measure.crossings(time, wave, 0.0, -1)
    assert rising == pytest.approx([1.5e-9, 3.5e-9], abs=1e-14)
    assert falling == pytest.approx([0.5e-9, 2.5e-9], abs=1e-14)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(time, np.array([-1.0, 3.0, 3.0]), 0.0)[0] == pytest.approx(0.25)
    assert measure.crossings(time, np.array([-1.0, 3.0, 3.0]), 1.0)[0] == pytest.approx(0.5)


def test_crossings_refuse_bad_input():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, np.nan])
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0, 1.0], [0.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        measure.crossings([], [])
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], direction=0)


def test_differential_sign():
    assert measure.differential([2.5, 2.2], [2.2, 2.5]) == pytest.approx([0.3, -0.3])
    with pytest.raises(ValueError):
        measure.differential([1.0, 2.0], [1.0])


def test_pulses_pair_each_rise_with_its_fall():
    time, wave = ramp_wave([100e-12, 700e-12], 300e-12, end=1.2e-9)
    found = measure.pulses(time, wave)
    assert len(found) == 2
    assert found[0] == pytest.approx((100e-12, 400e-12), abs=2e-12)
    assert found[1][1] - found[1][0] == pytest.approx(300e-12, abs=2e-12)


def test_pulses_leave_out_a_pulse_cut_by_the_end():
    time, wave = ramp_wave([100e-12], 300e-12, end=300e-12)
    assert measure.pulses(time, wave) == []


def test_dnl_inl_of_an_ideal_line_is_zero():
    assert measure.dnl_inl(np.arange(129) * 62.5e-12) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_dnl_inl_known_step_error():
    edges = np.arange(129) * 62.5e-12
    edges[64:] += 15.625e-12
    dnl, inl = measure.dnl_inl(edges)
    lsb = (edges[-1] - edges[0]) / 128
    assert dnl == pytest.approx(78.125e-12 / lsb - 1, rel=1e-9)
    assert dnl == pytest.approx(0.248, abs=0.002)
    assert inl == pytest.approx((64 * 62.5e-12 + 15.625e-12) / lsb - 64, rel=1e-9)
    assert inl == pytest.approx(0.1248, abs=0.0005)


def test_dnl_inl_endpoint_fit_ignores_gain():
    assert measure.dnl_inl(np.arange(129) * 70e-12) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_dnl_inl_refuse_bad_input():
    with pytest.raises(ValueError):
        measure.dnl_inl([0.0, 1.0])
    with pytest.raises(ValueError):
        measure.dnl_inl([0.0, 2.0, 1.0, 3.0])
    with pytest.raises(ValueError):
        measure.dnl_inl([0.0, np.nan, 2.0])


def test_zero_offset_interpolates_and_keeps_sign():
    offsets = np.array([-20e-12, -10e-12, 0.0, 10e-12])
    assert measure.zero_offset(offsets, 2.0 * (offsets - 4e-12)) == pytest.approx(4e-12)
    assert measure.zero_offset(offsets, -2.0 * (offsets + 4e-12)) == pytest.approx(-4e-12)
    assert measure.zero_offset(offsets[::-1], (2.0 * (offsets - 4e-12))[::-1]) == pytest.approx(4e-12)


def test_zero_offset_refuses_no_or_many_crossings():
    with pytest.raises(ValueError):
        measure.zero_offset([0.0, 1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        measure.zero_offset([0.0, 1.0, 2.0], [1.0, -1.0, 1.0])
    with pytest.raises(ValueError):
        measure.zero_offset([0.0, 0.0], [1.0, -1.0])


def test_worst_is_the_largest_magnitude_in_either_order():
    assert measure.worst([3.0, -7.0, 5.0]) == 7.0
    assert measure.worst([-7.0, 5.0, 3.0][::-1]) == 7.0
    assert measure.worst([2.0, 9.0]) == measure.worst([9.0, 2.0]) == 9.0
    with pytest.raises(ValueError):
        measure.worst([])


def test_settled_error_sign_and_wander():
    reference = np.arange(20) * 8e-9
    feedback = reference - 20e-12
    feedback[-1] -= 10e-12
    error, wander = measure.settled_error(reference, feedback, periods=8)
    assert error == pytest.approx(-(20e-12 * 8 + 10e-12) / 8)
    assert wander == pytest.approx(10e-12)
    late, _ = measure.settled_error(reference, reference + 20e-12, periods=8)
    assert late == pytest.approx(20e-12)


def test_settled_error_needs_enough_edges():
    with pytest.raises(ValueError):
        measure.settled_error(np.arange(4) * 8e-9, np.arange(4) * 8e-9, periods=8)
