import numpy as np
import pytest

from modulophase import measure


def edge_wave(low=2.2, high=2.5, rise=30e-12, at=1e-9, step=1e-12):
    """A tanh edge from low to high centred at the instant, 20 to 80 % in rise."""
    time = np.arange(0, 2e-9, step)
    width = rise / 1.386
    return time, low + (high - low) * 0.5 * (1 + np.tanh((time - at) / width))


def test_edge_shape_reads_levels_and_rise_time():
    time, wave = edge_wave()
    low, high, rise = measure.edge_shape(time, wave, 0.5e-9, 1.5e-9)
    assert low == pytest.approx(2.2, abs=1e-6)
    assert high == pytest.approx(2.5, abs=1e-6)
    assert rise == pytest.approx(30e-12, rel=0.01)
    _, _, slower = measure.edge_shape(*edge_wave(rise=60e-12), 0.5e-9, 1.5e-9)
    assert slower == pytest.approx(2 * rise, rel=0.01)


def test_edge_shape_takes_the_first_rise_and_refuses_a_flat_or_falling_window():
    time, wave = edge_wave(rise=20e-12, at=0.6e-9)
    _, later = edge_wave(rise=60e-12, at=1.4e-9)
    pulse = wave - (later - 2.2)
    assert measure.edge_shape(time, pulse, 0.3e-9, 1.9e-9)[2] == pytest.approx(20e-12, rel=0.02)
    # reversed in time, the slow fall comes first as a rise
    assert measure.edge_shape(time, pulse[::-1], 0.1e-9, 1.7e-9)[2] == pytest.approx(60e-12, rel=0.02)
    time, wave = edge_wave()
    with pytest.raises(ValueError):
        measure.edge_shape(time, 4.7 - wave, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        measure.edge_shape(time, np.full_like(time, 2.5), 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        measure.edge_shape(time, wave, 1.5e-9, 3e-9)
    with pytest.raises(ValueError):
        measure.edge_shape(time, np.where(time > 1e-9, np.nan, wave), 0.5e-9, 1.5e-9)


def test_lap_event_delay_from_the_lap_asked_for():
    falls = np.array([1.0, 2.0, 3.0, 4.0]) * 1e-9
    events = np.array([0.5, 2.15, 3.3, 5.0]) * 1e-9
    assert measure.lap_event_delay(falls, events, 2) == pytest.approx(0.15e-9)
    assert measure.lap_event_delay(falls, events, 3) == pytest.approx(0.3e-9)
    assert measure.lap_event_delay(falls, events, 1) == pytest.approx(1.15e-9)
    with pytest.raises(ValueError):
        measure.lap_event_delay(falls, events, 5)
    with pytest.raises(ValueError):
        measure.lap_event_delay(falls, events[:1], 2)
    with pytest.raises(ValueError):
        measure.lap_event_delay(falls[::-1], events, 2)


def test_in_cell_delays_counts_cell_delays():
    counts = measure.in_cell_delays(1e-9, [1e-9 + 62.5e-12 * 6.5, 1e-9 + 62.5e-12 * 7], 8e-9)
    assert counts == pytest.approx([6.5, 7.0])
    assert measure.in_cell_delays(1e-9, [1.5e-9], 4e-9) == pytest.approx([16.0])
    with pytest.raises(ValueError):
        measure.in_cell_delays(1e-9, [1.5e-9], 0.0)
    with pytest.raises(ValueError):
        measure.in_cell_delays(1e-9, [np.nan], 8e-9)


def test_delay_fit_recovers_a_known_curve():
    vcs = [0.40, 0.46, 0.48]
    curve = np.array([3e-9, 8.7e-9, 8e-9 - 8.7e-9 * 0.4665 - 3e-9 * 0.4665 ** 2])
    delays = np.polyval(curve, vcs)
    fit = measure.delay_fit(vcs[::-1], delays[::-1])
    assert fit == pytest.approx(curve, rel=1e-6)
    straight = measure.delay_fit([0.46, 0.48], [7.9e-9, 8.1e-9])
    assert np.polyval(straight, 0.47) == pytest.approx(8.0e-9)
    assert np.polyder(straight)[0] == pytest.approx(10e-9)
    assert np.polyder(measure.delay_fit([0.46, 0.48], [7.8e-9, 8.2e-9]))[0] == pytest.approx(20e-9)


def test_delay_fit_refuses_garbled_points():
    with pytest.raises(ValueError):
        measure.delay_fit([0.46], [8e-9])
    with pytest.raises(ValueError):
        measure.delay_fit([0.46, 0.46], [7.9e-9, 8.1e-9])
    with pytest.raises(ValueError):
        measure.delay_fit([0.46, 0.48], [8.1e-9, 7.9e-9])
    with pytest.raises(ValueError):
        measure.delay_fit([0.46, 0.48], [8.1e-9, np.nan])
    with pytest.raises(ValueError):
        measure.delay_fit([0.40, 0.46, 0.48], [7.0e-9, 8.3e-9, 8.31e-9 - 0.5e-9])


def test_vc_for_delay_finds_the_lock_and_the_start():
    fit = np.array([8.7e-9, 8e-9 - 8.7e-9 * 0.4665])
    assert measure.vc_for_delay(fit, 8e-9, 0.40, 0.50) == pytest.approx(0.4665, abs=1e-9)
    start = measure.vc_for_delay(fit, 8.125e-9, 0.40, 0.50)
    assert start == pytest.approx(0.4665 + 0.125 / 8.7, abs=1e-9)
    steeper = np.array([17.4e-9, 8e-9 - 17.4e-9 * 0.4665])
    assert measure.vc_for_delay(steeper, 8.125e-9, 0.40, 0.50) - 0.4665 == pytest.approx((start - 0.4665) / 2)
    with pytest.raises(ValueError):
        measure.vc_for_delay(fit, 9e-9, 0.40, 0.50)
    with pytest.raises(ValueError):
        measure.vc_for_delay(fit, 8e-9, 0.50, 0.40)


def test_first_near_takes_the_first_instant_inside_the_window():
    instants = np.array([1.0, 2.9, 3.1, 3.4, 6.0]) * 1e-9
    assert measure.first_near(instants, 3.0e-9, 0.2e-9, 0.5e-9) == pytest.approx(2.9e-9)
    assert measure.first_near(instants, 3.0e-9, 0.0, 0.5e-9) == pytest.approx(3.1e-9)
    assert measure.first_near(instants, 5.0e-9, 0.5e-9, 2e-9) == pytest.approx(6.0e-9)
    with pytest.raises(ValueError):
        measure.first_near(instants, 4.5e-9, 0.5e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.first_near(instants, 3.0e-9, 0.2e-9, -0.5e-9)
    with pytest.raises(ValueError):
        measure.first_near([], 3.0e-9, 0.2e-9, 0.5e-9)
