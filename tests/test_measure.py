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


PERIOD = 8e-9


def loop_edges(errors, first=3e-9):
    """Reference edges every period and the 128th edge of each launch, erring by the given amounts."""
    references = first + np.arange(len(errors) + 1) * PERIOD
    return references, references[1:] + np.array(errors)


def test_pair_edges_known_sequence_and_sign():
    errors = [-150e-12, 120e-12, -3.5e-9, 3.5e-9, 10e-12]
    references, feedbacks = loop_edges(errors)
    paired, found = measure.pair_edges(references, feedbacks)
    assert found == pytest.approx(errors, abs=1e-15)
    assert paired == pytest.approx(references[1:])


def test_pair_edges_drops_edges_before_the_first_reference():
    references, feedbacks = loop_edges([40e-12, 30e-12, 20e-12])
    early = np.concatenate([[0.2e-9, 1.1e-9], feedbacks])
    assert measure.pair_edges(references, early)[1] == pytest.approx([40e-12, 30e-12, 20e-12], abs=1e-15)


def test_pair_edges_leaves_out_a_window_cut_by_the_end():
    references, feedbacks = loop_edges([40e-12, 30e-12, 20e-12])
    paired, found = measure.pair_edges(references, feedbacks[:-1], end=references[-1] + 1e-9)
    assert found == pytest.approx([40e-12, 30e-12], abs=1e-15)


def test_pair_edges_refuses_a_missing_edge():
    references, feedbacks = loop_edges([40e-12, 30e-12, 20e-12, 10e-12])
    with pytest.raises(ValueError):
        measure.pair_edges(references, np.delete(feedbacks, 1))


def test_pair_edges_refuses_a_reused_edge():
    references, feedbacks = loop_edges([40e-12, 30e-12, 20e-12, 10e-12])
    with pytest.raises(ValueError):
        measure.pair_edges(references, np.sort(np.append(feedbacks, feedbacks[2])))


def test_pair_edges_refuses_garbled_input():
    references = 3e-9 + np.arange(5) * PERIOD
    with pytest.raises(ValueError):
        measure.pair_edges(references[::-1], references)
    with pytest.raises(ValueError):
        measure.pair_edges(references[:1], references[:1])
    with pytest.raises(ValueError):
        measure.pair_edges(references, [np.nan])


def test_settled_error_sign_and_wander():
    errors = np.full(20, -20e-12)
    errors[-1] -= 10e-12
    error, wander = measure.settled_error(errors, periods=8)
    assert error == pytest.approx(-(20e-12 * 8 + 10e-12) / 8)
    assert wander == pytest.approx(10e-12)
    late, _ = measure.settled_error(-errors[::-1], periods=8)
    assert late == pytest.approx(20e-12)


def test_settled_error_needs_enough_edges():
    with pytest.raises(ValueError):
        measure.settled_error(np.zeros(4), periods=8)


def lapping(laps_per_period, periods=6, lap=1e-9, first=3e-9):
    """Launch edges every period and tap 16 rises a lap apart after each launch, a lap of 1 ns."""
    launches = first + np.arange(periods + 1) * PERIOD
    rises = np.concatenate([launch + lap * np.arange(1, laps_per_period + 1) for launch in launches])
    return launches, rises


@pytest.mark.parametrize("laps", [7, 8, 9])
def test_lap_counts_find_seven_eight_and_nine(laps):
    launches, rises = lapping(laps, lap=PERIOD / laps)
    counts = measure.lap_counts(launches, rises, PERIOD / 16)
    assert counts.size == launches.size - 1
    assert np.all(counts == laps)


def test_lap_counts_see_a_ninth_lap_in_one_period():
    launches, rises = lapping(8)
    rises = np.sort(np.append(rises, launches[3] + 7.5e-9))
    counts = measure.lap_counts(launches, rises, PERIOD / 16)
    assert list(counts) == [8, 8, 8, 9, 8, 8]


def test_lap_counts_refuse_bad_input():
    launches, rises = lapping(8)
    with pytest.raises(ValueError):
        measure.lap_counts(launches[:1], rises, PERIOD / 16)
    with pytest.raises(ValueError):
        measure.lap_counts(launches, rises, 2 * PERIOD)
    with pytest.raises(ValueError):
        measure.lap_counts(launches[::-1], rises, PERIOD / 16)
    with pytest.raises(ValueError):
        measure.lap_counts(launches, [np.nan], PERIOD / 16)


def test_worst_count_in_either_order():
    assert measure.worst_count([8, 8, 9, 8], 8) == 9
    assert measure.worst_count([8, 6, 9, 8], 8) == 6
    assert measure.worst_count([8, 9, 6, 8], 8) == 6
    assert measure.worst_count([9, 7], 8) == 9
    assert measure.worst_count([7, 9], 8) == 7
    with pytest.raises(ValueError):
        measure.worst_count([], 8)


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 10e-9, 10001)
    current = np.where((time >= 2e-9) & (time < 4e-9), 50e-6, 0.0)
    assert measure.charge(time, current, 0.0, 10e-9) == pytest.approx(100e-15, rel=1e-3)
    assert measure.charge(time, current, 3e-9, 10e-9) == pytest.approx(50e-15, rel=1e-3)
    assert measure.charge(time, -current, 0.0, 10e-9) == pytest.approx(-100e-15, rel=1e-3)


def test_charge_interpolates_the_window_bounds():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.charge(time, np.array([0.0, 2.0, 2.0]), 0.5, 1.5) == pytest.approx(1.75)


def test_charge_refuses_a_window_outside_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.charge(time, np.ones(11), 0.0, 2e-9)
    with pytest.raises(ValueError):
        measure.charge(time, np.ones(11), 0.6e-9, 0.4e-9)
    with pytest.raises(ValueError):
        measure.charge(time, np.ones(10), 0.0, 1e-9)


def test_supply_power_sign_and_scale():
    time = np.linspace(0, 8e-9, 801)
    vcc = np.full(time.size, -20e-3)
    vdd = np.full(time.size, -1.5e-3)
    assert measure.supply_power(time, [(vcc, 2.5), (vdd, 1.2)], 0.0, 8e-9) == pytest.approx(51.8e-3)
    assert measure.supply_power(time, [(vdd, 1.2), (vcc, 2.5)], 0.0, 8e-9) == pytest.approx(51.8e-3)
    assert measure.supply_power(time, [(-vcc, 2.5)], 0.0, 8e-9) == pytest.approx(-50e-3)
    with pytest.raises(ValueError):
        measure.supply_power(time, [], 0.0, 8e-9)


def test_cell_delay_known_slope():
    edges = 30e-12 + 62.5e-12 * np.arange(1, 17)
    edges[:2] += 9e-12
    assert measure.cell_delay(edges) == pytest.approx(62.5e-12, rel=1e-9)
    assert measure.cell_delay(2 * edges) == pytest.approx(125e-12, rel=1e-9)


def test_cell_delay_refuses_bad_input():
    edges = 62.5e-12 * np.arange(1, 17)
    with pytest.raises(ValueError):
        measure.cell_delay(edges[::-1])
    with pytest.raises(ValueError):
        measure.cell_delay(edges[:4])
    with pytest.raises(ValueError):
        measure.cell_delay(np.append(edges[:-1], np.nan))


def ring_rises(zero, delay=62.5e-12, laps=8, taps=16):
    """Rises of tap k in lap L at (16(L-1) + k) tD after the time zero."""
    return [zero + (16 * np.arange(laps) + k) * delay for k in range(1, taps + 1)]


def two_launches(drop_from_tap=None):
    first, second = ring_rises(1e-9), ring_rises(9e-9)
    if drop_from_tap:
        first = [rises[:-1] if k >= drop_from_tap else rises for k, rises in enumerate(first, start=1)]
    return [np.concatenate([a, b]) for a, b in zip(first, second)]


def test_launch_tally_counts_eight_laps_and_leaves_the_next_launch_out():
    tally = measure.launch_tally(two_launches(), 1e-9, 9e-9, 62.5e-12)
    assert tally["counts"] == [8] * 16
    assert tally["laps"] == 8 and tally["extra"] == 0 and tally["whole"]
    assert tally["edges"][15][-1] == pytest.approx(1e-9 + 128 * 62.5e-12)


def test_launch_tally_sees_a_pulse_that_dies_in_lap_8():
    tally = measure.launch_tally(two_launches(drop_from_tap=7), 1e-9, 9e-9, 62.5e-12)
    assert tally["counts"] == [8] * 6 + [7] * 10
    assert tally["laps"] == 7 and not tally["whole"]


def test_launch_tally_sees_a_ninth_lap():
    rises = two_launches()
    rises[15] = np.sort(np.append(rises[15], 1e-9 + 136 * 62.5e-12))
    tally = measure.launch_tally(rises, 1e-9, 9e-9, 62.5e-12)
    assert tally["laps"] == 9 and tally["extra"] == 1 and not tally["whole"]


def test_launch_window_moves_with_tap_and_delay():
    assert measure.launch_window(16, 1e-9, 9e-9, 62.5e-12) == pytest.approx((1.75e-9, 9.75e-9))
    assert measure.launch_window(16, 1e-9, 9e-9, 125e-12) == pytest.approx((2.5e-9, 10.5e-9))
    assert measure.launch_window(1, 1e-9, 9e-9, 62.5e-12) == pytest.approx((0.8125e-9, 8.8125e-9))


def test_launch_tally_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.launch_tally(two_launches(), 1e-9, 1e-9, 62.5e-12)
    with pytest.raises(ValueError):
        measure.launch_tally(two_launches(), 1e-9, 9e-9, 0.0)
    with pytest.raises(ValueError):
        measure.launch_tally([np.array([np.nan])], 1e-9, 9e-9, 62.5e-12)
    with pytest.raises(ValueError):
        measure.launch_tally([], 1e-9, 9e-9, 62.5e-12)


def test_level_crossing_in_either_direction():
    vc = np.array([0.3, 0.6, 0.9])
    assert measure.level_crossing(vc, np.array([50e-12, 70e-12, 100e-12]), 62.5e-12) == pytest.approx(0.4875)
    assert measure.level_crossing(vc, np.array([100e-12, 70e-12, 50e-12]), 62.5e-12) == pytest.approx(0.7125)
    assert np.isnan(measure.level_crossing(vc, np.array([70e-12, 80e-12, 90e-12]), 62.5e-12))
    with pytest.raises(ValueError):
        measure.level_crossing(vc, np.array([50e-12, np.nan, 100e-12]), 62.5e-12)


def test_launch_entry_takes_the_gated_pulse_at_launch_main():
    gated = [(5.05e-9, 5.55e-9), (13.0e-9, 13.5e-9)]
    gated_skip = [(4.95e-9, 5.45e-9)]
    entry = measure.launch_entry(4.0e-9, [3.0e-9, 5.0e-9, 13.0e-9], [4.9e-9, 12.9e-9], gated, gated_skip)
    assert entry["launch_main"] == pytest.approx(5.0e-9)
    assert entry["launch_skip"] == pytest.approx(4.9e-9)
    assert entry["accepted"]
    assert entry["zero"] == pytest.approx(5.05e-9)
    assert entry["gated_fall"] == pytest.approx(5.55e-9)
    assert len(entry["gates"]) == 2


def test_launch_entry_windows_are_not_swapped():
    # a gated_main pulse 0.25 ns after launch_main is inside; 0.25 ns before is outside
    assert measure.launch_entry(0.0, [1e-9], [], [(1.25e-9, 1.7e-9)], [])["accepted"]
    assert not measure.launch_entry(0.0, [1e-9], [], [(0.75e-9, 1.2e-9)], [])["accepted"]
    # gated_skip: 0.25 ns before launch_main is inside, 0.25 ns after is outside
    assert len(measure.launch_entry(0.0, [1e-9], [], [], [(0.75e-9, 1.2e-9)])["gates"]) == 1
    assert len(measure.launch_entry(0.0, [1e-9], [], [], [(1.25e-9, 1.7e-9)])["gates"]) == 0


def test_launch_entry_refused_launch_has_no_zero():
    entry = measure.launch_entry(0.0, [1e-9], [0.9e-9], [], [])
    assert not entry["accepted"] and "zero" not in entry


def test_launch_entry_needs_launch_main_within_reach():
    with pytest.raises(ValueError):
        measure.launch_entry(0.0, [2.5e-9], [], [], [])
    with pytest.raises(ValueError):
        measure.launch_entry(0.0, [1e-9], [], [], [], reach=0)


def test_runts_threshold_is_half_the_launched_width():
    widths = [("tap1", 1e-9, 260e-12), ("tap2", 2e-9, 240e-12), ("tap3", 3e-9, 500e-12)]
    assert measure.runts(widths, 62.5e-12) == [widths[1]]
    assert measure.runts(widths, 31.25e-12) == []
    assert measure.runts(list(reversed(widths)), 62.5e-12) == [widths[1]]
    assert measure.runts([("tap1", 1e-9, float("nan"))], 62.5e-12) != []
    with pytest.raises(ValueError):
        measure.runts(widths, 0.0)


def ring_taps(zero, delay, laps=8, cells=16, skip=None):
    return [np.array([zero + (cells * lap + tap) * delay for lap in range(laps) if (tap, lap) != skip])
            for tap in range(1, cells + 1)]


def test_period_edges_order_laps_and_put_the_wrap_last():
    delay = 62.5e-12
    taps = ring_taps(1e-9, delay)
    edges = measure.period_edges(1e-9, 1e-9 + 128 * delay + 20e-12, taps)
    assert edges.size == 129
    assert edges[0] == pytest.approx(1e-9)
    assert edges[17] == pytest.approx(1e-9 + 17 * delay)
    assert edges[127] == pytest.approx(1e-9 + 127 * delay)
    steps = np.diff(edges)
    assert steps[-1] == pytest.approx(delay + 20e-12)
    assert np.all(steps[:-1] == pytest.approx(delay))


def test_period_edges_leave_out_the_neighbouring_periods():
    delay = 62.5e-12
    taps = [np.concatenate([rises - 8e-9, rises, rises + 8e-9]) for rises in ring_taps(9e-9, delay)]
    edges = measure.period_edges(9e-9, 17e-9, taps)
    assert edges[1] == pytest.approx(9e-9 + delay)
    assert edges[112] == pytest.approx(9e-9 + 112 * delay)


def test_period_edges_refuse_a_missing_lap_or_a_backward_period():
    delay = 62.5e-12
    with pytest.raises(ValueError):
        measure.period_edges(1e-9, 9e-9, ring_taps(1e-9, delay, skip=(5, 3)))
    with pytest.raises(ValueError):
        measure.period_edges(9e-9, 1e-9, ring_taps(1e-9, delay))
    extra = ring_taps(1e-9, delay)
    extra[4] = np.sort(np.append(extra[4], extra[4][2] + 200e-12))
    with pytest.raises(ValueError):
        measure.period_edges(1e-9, 9e-9, extra)


def test_gate_delay_takes_the_launch_before_each_output():
    launches = [1e-9, 9e-9, 17e-9]
    assert measure.gate_delay([1.03e-9, 9.03e-9, 17.03e-9], launches) == pytest.approx(30e-12)
    assert measure.gate_delay([1.02e-9, 9.04e-9], launches) == pytest.approx(30e-12)
    assert measure.gate_delay([0.5e-9, 1.05e-9], launches) == pytest.approx(50e-12)
    with pytest.raises(ValueError):
        measure.gate_delay([0.5e-9], launches)


def test_lap_edge_takes_the_eighth_rise_after_the_zero():
    rises = np.arange(1, 10) * 1e-9
    assert measure.lap_edge(0.5e-9, rises) == pytest.approx(7.5e-9)
    assert measure.lap_edge(2.5e-9, np.concatenate([rises, [11e-9, 12e-9]])) == pytest.approx(8.5e-9)
    with pytest.raises(ValueError):
        measure.lap_edge(3.5e-9, rises)
    with pytest.raises(ValueError):
        measure.lap_edge(0.0, rises[::-1])


def test_lap_fit_edge_extends_a_dying_launch_to_lap_8():
    zero, lap = 1e-9, 1.0e-9
    rises = zero + np.arange(1, 7) * lap + 0.05e-9
    assert measure.lap_fit_edge(zero, rises) == pytest.approx(8 * lap + 0.05e-9)
    assert measure.lap_fit_edge(zero, rises, laps=4) == pytest.approx(4 * lap + 0.05e-9)
    with pytest.raises(ValueError):
        measure.lap_fit_edge(zero, rises[:2])
    with pytest.raises(ValueError):
        measure.lap_fit_edge(zero, rises[::-1])


def test_settling_time_constant_both_directions():
    time = np.linspace(0, 200e-9, 20001)
    for start, end in ((0.0, 0.3), (0.4, 0.3)):
        signal = end + (start - end) * np.exp(-np.clip(time - 10e-9, 0, None) / 20e-9)
        assert measure.settling_time_constant(time, signal, 10e-9, 200e-9, end) == pytest.approx(20e-9, rel=1e-3)
        signal = end + (start - end) * np.exp(-np.clip(time - 10e-9, 0, None) / 40e-9)
        assert measure.settling_time_constant(time, signal, 10e-9, 200e-9, end) == pytest.approx(40e-9, rel=1e-3)
    with pytest.raises(ValueError):
        measure.settling_time_constant(time, 0.1 * time / time[-1], 10e-9, 200e-9, 1.0)
    with pytest.raises(ValueError):
        measure.settling_time_constant(time, time, 10e-9, 300e-9, 1.0)


def test_step_capacitance_of_a_known_capacitor_with_leakage():
    time = np.linspace(0, 100e-9, 10001)
    voltage = 0.45 + 0.05 * (1 - np.exp(-np.clip(time - 2e-9, 0, None) / 6e-9))
    current = 5e-12 * np.gradient(voltage, time) + 1e-9
    assert measure.step_capacitance(time, current, voltage, 1e-9, 100e-9) == pytest.approx(5e-12, rel=1e-3)
    assert measure.step_capacitance(time, 2 * current - 1e-9, voltage, 1e-9, 100e-9) == pytest.approx(10e-12, rel=1e-3)
    with pytest.raises(ValueError):
        measure.step_capacitance(time, -current, voltage, 1e-9, 100e-9)
    with pytest.raises(ValueError):
        measure.step_capacitance(time, current, np.full_like(time, 0.45), 1e-9, 100e-9)


def test_flag_threshold_in_any_order():
    assert measure.flag_threshold([55e-12, 10e-12, 40e-12, 25e-12], [True, False, True, False]) == pytest.approx(32.5e-12)
    assert measure.flag_threshold([10e-12, 25e-12, 40e-12, 55e-12], [False, False, True, True]) == pytest.approx(32.5e-12)
    assert measure.flag_threshold([-10e-12, -60e-12], [False, True]) == pytest.approx(35e-12)
    with pytest.raises(ValueError):
        measure.flag_threshold([10e-12, 25e-12, 40e-12, 55e-12], [False, True, False, True])
    with pytest.raises(ValueError):
        measure.flag_threshold([10e-12, 25e-12], [False, False])
    with pytest.raises(ValueError):
        measure.flag_threshold([10e-12], [True])


def test_search_band_keeps_the_slowest_band_early_beyond_the_window():
    assert measure.search_band([7.0e-9, 7.6e-9, 7.9e-9, 8.4e-9], 8e-9, 50e-12) == 2
    assert measure.search_band([7.0e-9, 7.6e-9, 7.97e-9, 8.4e-9], 8e-9, 50e-12) == 1
    assert measure.search_band([7.0e-9, 7.6e-9, 7.9e-9, 8.4e-9], 8e-9, 50e-12, [True, True, False, True]) == 1
    assert measure.search_band([8.1e-9, 8.2e-9, 8.3e-9, 8.4e-9], 8e-9, 50e-12) is None
    with pytest.raises(ValueError):
        measure.search_band([7.6e-9, 7.0e-9, 7.9e-9, 8.4e-9], 8e-9, 50e-12)
    with pytest.raises(ValueError):
        measure.search_band([7.0e-9, 7.6e-9, 7.9e-9], 8e-9, 50e-12)


def test_secant_and_bracket():
    assert measure.secant([(0.3, 7.0e-9), (0.4, 7.8e-9)], 8e-9, 0.3, 0.9) == pytest.approx(0.425)
    assert measure.secant([(0.4, 7.8e-9), (0.3, 7.0e-9)], 8e-9, 0.3, 0.9) == pytest.approx(0.425)
    assert measure.secant([(0.3, 7.0e-9), (0.4, 7.1e-9)], 8e-9, 0.3, 0.9) == pytest.approx(0.9)
    with pytest.raises(ValueError):
        measure.secant([(0.3, 7.0e-9)], 8e-9, 0.3, 0.9)
    points = [(0.3, 7.0e-9), (0.45, 8.1e-9), (0.4, 7.8e-9)]
    assert measure.bracket(points, 8e-9) == ((0.4, 7.8e-9), (0.45, 8.1e-9))
    assert measure.bracket(points, 9e-9) is None
    with pytest.raises(ValueError):
        measure.bracket([(0.3, 7.0e-9), (0.4, 6.8e-9)], 8e-9)


def test_once_a_period_keeps_the_window_and_refuses_a_gap_or_a_double():
    rises = [1e-9, 9e-9, 17e-9, 25e-9, 33e-9]
    assert measure.once_a_period(rises, 9e-9, 25e-9, 8e-9) == pytest.approx([9e-9, 17e-9, 25e-9])
    assert measure.once_a_period(rises, 8e-9, 26e-9, 8e-9) == pytest.approx([9e-9, 17e-9, 25e-9])
    with pytest.raises(ValueError):
        measure.once_a_period([9e-9, 25e-9], 9e-9, 25e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.once_a_period([9e-9, 13e-9, 17e-9], 9e-9, 17e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.once_a_period([9e-9], 9e-9, 17e-9, 8e-9)


def test_high_at_interpolates_and_refuses_an_instant_outside():
    time = np.array([0.0, 1e-9, 2e-9])
    signal = np.array([0.0, 1.2, 1.2])
    assert measure.high_at(time, signal, 0.6e-9, 0.6)
    assert not measure.high_at(time, signal, 0.4e-9, 0.6)
    assert not measure.high_at(time, -signal, 1.5e-9, 0.6)
    with pytest.raises(ValueError):
        measure.high_at(time, signal, 3e-9, 0.6)


def test_hold_margin_known_answer():
    cases = [("cold", 7.6e-9, 8.9e-9), ("hot", 7.9e-9, 9.4e-9)]
    margin, label = measure.hold_margin(cases, 8e-9)
    assert margin == pytest.approx(0.1e-9) and label == "hot"
    margin, label = measure.hold_margin(cases[::-1], 8e-9)
    assert margin == pytest.approx(0.1e-9) and label == "hot"


def test_hold_margin_slow_side_and_out_of_range():
    assert measure.hold_margin([("a", 7.0e-9, 8.05e-9)], 8e-9) == pytest.approx((0.05e-9, "a"))
    margin, _ = measure.hold_margin([("a", 8.2e-9, 9.0e-9)], 8e-9)
    assert margin == pytest.approx(-0.2e-9)


@pytest.mark.parametrize("cases", [[], [("a", 7e-9)], [("a", float("nan"), 9e-9)], [("a", 9e-9, 7e-9)]])
def test_hold_margin_garbled(cases):
    with pytest.raises(ValueError):
        measure.hold_margin(cases, 8e-9)


def _restart(late, own_armed=False):
    """A line late by late periods at 8 ns: launches accepted every other period, pulses of a right PFD."""
    period, overlap = 8e-9, 0.2e-9
    references = np.arange(10) * period + 0.1e-9
    launches = np.array([0.0, 2 * period])
    feedbacks = launches + late * period + 0.3e-9
    ups, downs = [], []
    for launch, feedback in zip(launches, feedbacks):
        start = launch + 0.1e-9 if own_armed else launch + period + 0.1e-9
        downs.append((start, feedback + overlap))
        ups.append((feedback, feedback + overlap))
    return launches, references, feedbacks, ups, downs, period


def test_restart_pairs_known_answer():
    expected, measured = measure.restart_pairs(*_restart(1.7))
    assert expected == pytest.approx([0.7 * 8e-9 + 0.2e-9] * 2)
    assert measured == pytest.approx(expected)


def test_restart_pairs_show_a_detector_armed_at_its_own_launch():
    expected, measured = measure.restart_pairs(*_restart(1.7, own_armed=True))
    assert measured - expected == pytest.approx([8e-9] * 2)


def test_restart_pairs_early_line_gives_negative_time():
    launches, references, feedbacks, _, _, period = _restart(0.9)
    launches, feedbacks = launches[:1], feedbacks[:1]
    later = references[1]
    ups = [(feedbacks[0], later + 0.2e-9)]
    downs = [(later, later + 0.2e-9)]
    expected, measured = measure.restart_pairs(launches, references, feedbacks, ups, downs, period)
    assert expected[0] < 0 and measured == pytest.approx(expected)


def test_restart_pairs_refuse_a_missing_pulse_or_garbled_edges():
    launches, references, feedbacks, ups, downs, period = _restart(1.7)
    with pytest.raises(ValueError):
        measure.restart_pairs(launches, references, feedbacks, ups[:1], downs, period)
    with pytest.raises(ValueError):
        measure.restart_pairs(launches, references[::-1], feedbacks, ups, downs, period)
    with pytest.raises(ValueError):
        measure.restart_pairs(launches, references[:2], feedbacks, ups, downs, period)


def test_pair_charge_of_a_late_edge_is_the_dn_pulse():
    # a DN pulse of 1 ns at 50 uA from the reference at 10 ns, held source current negative
    time = np.linspace(0, 30e-9, 30001)
    current = np.where((time >= 10e-9) & (time < 11e-9), -50e-6, 0.0)
    assert measure.pair_charge(time, current, 10e-9, 1e-9, 8e-9) == pytest.approx(-50e-15, rel=1e-3)
    # an early edge: the UP pulse before the reference, positive
    assert measure.pair_charge(time, -current, 11e-9, -1e-9, 8e-9) == pytest.approx(50e-15, rel=1e-3)
    # the window is one period wide, so a pulse a period later is left out
    later = current + np.where((time >= 19e-9) & (time < 20e-9), -50e-6, 0.0)
    assert measure.pair_charge(time, later, 10e-9, 1e-9, 8e-9) == pytest.approx(-50e-15, rel=1e-3)


def test_pair_charge_refuses_garbled_input():
    time = np.linspace(0, 30e-9, 301)
    with pytest.raises(ValueError):
        measure.pair_charge(time, np.zeros(301), 10e-9, 9e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.pair_charge(time, np.zeros(301), 10e-9, np.nan, 8e-9)
    with pytest.raises(ValueError):
        measure.pair_charge(time, np.zeros(301), 28e-9, 1e-9, 8e-9)
    with pytest.raises(ValueError):
        measure.pair_charge(time, np.zeros(300), 10e-9, 1e-9, 8e-9)


ERRORS = np.array([-4000, -2000, -1000, -500, -200, -100, -50, -25, -10, 0, 10, 25, 50, 100, 200, 500, 1000,
                   2000, 4000]) * 1e-12


def test_charge_slope_finds_the_zero_and_the_local_slope():
    # 80 uA near the zero at +12 ps, flattening far out, where a global fit would read far less
    charges = -80e-6 * 200e-12 * np.tanh((ERRORS - 12e-12) / 200e-12)
    zero, slope = measure.charge_slope(ERRORS, charges)
    assert zero == pytest.approx(12e-12, abs=0.5e-12)
    assert slope == pytest.approx(-80e-6, rel=0.02)
    zero, slope = measure.charge_slope(ERRORS[::-1], -charges[::-1])
    assert zero == pytest.approx(12e-12, abs=0.5e-12)
    assert slope == pytest.approx(80e-6, rel=0.02)


def test_charge_slope_refuses_garbled_or_sparse_input():
    charges = -80e-6 * (ERRORS - 12e-12)
    with pytest.raises(ValueError):
        measure.charge_slope(ERRORS, charges[:-1])
    with pytest.raises(ValueError):
        measure.charge_slope(ERRORS, np.where(ERRORS == 0, np.nan, charges))
    with pytest.raises(ValueError):
        measure.charge_slope(ERRORS, np.abs(charges) + 1e-15)
    with pytest.raises(ValueError):
        measure.charge_slope(ERRORS, charges, span=5e-12)


def test_gear_ratio_is_with_over_without():
    assert measure.gear_ratio(-112e-6, -80e-6) == pytest.approx(1.4)
    assert measure.gear_ratio(-80e-6, -112e-6) == pytest.approx(1 / 1.4)
    with pytest.raises(ValueError):
        measure.gear_ratio(112e-6, -80e-6)
    with pytest.raises(ValueError):
        measure.gear_ratio(-112e-6, 0.0)
    with pytest.raises(ValueError):
        measure.gear_ratio(np.nan, -80e-6)


def test_pair_slope_takes_the_charge_at_plus_25_ps_less_that_at_minus_25_ps():
    errors = [-50e-12, -25e-12, 0.0, 25e-12, 50e-12]
    charges = [9e-15, 4e-15, 1e-15, -2e-15, -7e-15]
    assert measure.pair_slope(errors, charges) == pytest.approx(-6e-15 / 50e-12)
    assert measure.pair_slope(errors[::-1], charges[::-1]) == pytest.approx(-120e-6)
    assert measure.pair_slope(errors, charges, -50e-12, 50e-12) == pytest.approx(-160e-6)


def test_pair_slope_refuses_missing_repeated_or_garbled_points():
    with pytest.raises(ValueError):
        measure.pair_slope([-50e-12, -25e-12, 0.0, 50e-12], [9e-15, 4e-15, 1e-15, -7e-15])
    with pytest.raises(ValueError):
        measure.pair_slope([-25e-12, -25e-12, 25e-12], [4e-15, 4e-15, -2e-15])
    with pytest.raises(ValueError):
        measure.pair_slope([-25e-12, 25e-12], [4e-15, np.nan])
    with pytest.raises(ValueError):
        measure.pair_slope([-25e-12, 25e-12], [4e-15])
    with pytest.raises(ValueError):
        measure.pair_slope([-25e-12, 25e-12], [4e-15, -2e-15], 25e-12, -25e-12)


def test_least_and_most_in_either_order():
    assert measure.least_and_most([1.41, 1.32, 1.47]) == (1.32, 1.47)
    assert measure.least_and_most([1.47, 1.32, 1.41]) == (1.32, 1.47)
    with pytest.raises(ValueError):
        measure.least_and_most([])
    with pytest.raises(ValueError):
        measure.least_and_most([1.4, np.nan])


def test_search_step_follows_the_controller():
    assert measure.search_step(2, True) == (3, False)
    assert measure.search_step(2, False) == (1, False)
    assert measure.search_step(2, True, True) == (1, False)
    assert measure.search_step(3, True) == (3, True)
    assert measure.search_step(3, False) == (2, True)
    assert measure.search_step(1, True) == (1, True)
    assert measure.search_step(1, False) == (0, False)
    assert measure.search_step(0, True) == (0, True)
    assert measure.search_step(0, False) == (None, True)
    for band in (4, -1, True, 2.5, None):
        with pytest.raises(ValueError):
            measure.search_step(band, True)


def code_edges(step=62.5e-12, start=1e-9):
    return [[start + (16 * lap + tap) * step for lap in range(8)] for tap in range(16)]


def test_code_dnl_inl_takes_the_wrap_step():
    edges = code_edges()
    dnl, inl, wrap = measure.code_dnl_inl(edges, 1e-9 + 128 * 62.5e-12)
    assert dnl == pytest.approx(0.0, abs=1e-9) and inl == pytest.approx(0.0, abs=1e-9)
    assert wrap == pytest.approx(62.5e-12)
    # the next launch 31.25 ps late: the wrap step is 1.5 LSB of 62.5 ps and the LSB grows by 31.25/128 ps
    dnl, inl, wrap = measure.code_dnl_inl(edges, 1e-9 + 128 * 62.5e-12 + 31.25e-12)
    lsb = (128 * 62.5e-12 + 31.25e-12) / 128
    assert wrap == pytest.approx(93.75e-12)
    assert dnl == pytest.approx(93.75e-12 / lsb - 1, rel=1e-9)
    assert inl == pytest.approx(127 * (1 - 62.5e-12 / lsb), rel=1e-6)
    # a late lap 1 edge of tap 16 moves code order steps 15 and 16, not the wrap
    edges[15][0] += 20e-12
    dnl, _, wrap = measure.code_dnl_inl(edges, 1e-9 + 128 * 62.5e-12)
    assert dnl == pytest.approx(0.32, abs=1e-9) and wrap == pytest.approx(62.5e-12)


def test_code_dnl_inl_refuses_garbled_edges():
    edges = code_edges()
    with pytest.raises(ValueError):
        measure.code_dnl_inl(edges[:15] + [edges[15][:7]], 10e-9)
    with pytest.raises(ValueError):
        measure.code_dnl_inl(edges, float("nan"))
    with pytest.raises(ValueError):
        measure.code_dnl_inl(edges, 1e-9)
    with pytest.raises(ValueError):
        measure.code_dnl_inl([], 1e-9)


def test_straddle_gives_the_crossing_and_gain():
    vc, gain = measure.straddle([(0.540, 7.95e-9), (0.550, 8.05e-9)], 8e-9)
    assert vc == pytest.approx(0.545) and gain == pytest.approx(10e-9)
    vc, gain = measure.straddle([(0.540, 7.99e-9), (0.550, 8.09e-9)], 8e-9)
    assert vc == pytest.approx(0.541)
    with pytest.raises(ValueError):
        measure.straddle([(0.550, 8.05e-9), (0.540, 7.95e-9)], 8e-9)
    with pytest.raises(ValueError):
        measure.straddle([(0.540, 8.01e-9), (0.550, 8.05e-9)], 8e-9)
    with pytest.raises(ValueError):
        measure.straddle([(0.540, 7.95e-9)], 8e-9)


def test_window_mean_known_answer():
    time = np.linspace(0.0, 1e-9, 11)
    values = np.column_stack([time / 1e-9, 2 * time / 1e-9, np.where(time < 0.5e-9, 1.0, 0.0)])
    mean = measure.window_mean(time, values, 0.25e-9, 0.75e-9)
    assert mean[:2] == pytest.approx([0.5, 1.0])
    # 1 to 0.4 ns, then straight down to 0 at 0.5 ns
    assert mean[2] == pytest.approx((0.15 + 0.05) / 0.5)


@pytest.mark.parametrize("time, values, start, stop", [
    (np.linspace(0, 1, 5), np.ones((4, 1)), 0.1, 0.9),
    (np.linspace(0, 1, 5), np.ones((5, 1)), 0.5, 1.5),
    (np.linspace(0, 1, 5), np.ones((5, 1)), 0.6, 0.4),
    (np.array([0.0]), np.ones((1, 1)), 0.0, 0.0),
])
def test_window_mean_refuses_a_bad_window(time, values, start, stop):
    with pytest.raises(ValueError):
        measure.window_mean(time, values, start, stop)


def test_inside_span_needs_the_whole_stretch_inside_one_span():
    spans = [(650e-9, 1050e-9), (1100e-9, 1350e-9)]
    assert measure.inside_span(spans, 700e-9, 702e-9)
    assert measure.inside_span(spans, 1100e-9, 1350e-9)
    assert not measure.inside_span(spans, 1049e-9, 1051e-9)
    assert not measure.inside_span(spans, 1040e-9, 1110e-9)
    assert not measure.inside_span(spans, 600e-9, 660e-9)
    assert not measure.inside_span([], 700e-9, 702e-9)


@pytest.mark.parametrize("spans, start, stop", [
    ([(650e-9, 1050e-9)], 702e-9, 700e-9),
    ([(1050e-9, 650e-9)], 700e-9, 702e-9),
    ([(650e-9, 1050e-9)], float("nan"), 702e-9),
])
def test_inside_span_refuses_garbled_input(spans, start, stop):
    with pytest.raises(ValueError):
        measure.inside_span(spans, start, stop)


def test_nearest_pairs_takes_the_edge_either_side_of_each_reference():
    references = [656e-9, 664e-9, 672e-9, 680e-9]
    feedbacks = [655e-9, 664.3e-9, 671.5e-9, 683.9e-9]
    paired, errors = measure.nearest_pairs(references, feedbacks)
    assert paired == pytest.approx(references)
    assert errors == pytest.approx([-1e-9, 0.3e-9, -0.5e-9, 3.9e-9])
    # the last window ends at 684 ns
    paired, errors = measure.nearest_pairs(references, feedbacks, end=683.9e-9)
    assert paired == pytest.approx(references[:3])


@pytest.mark.parametrize("references, feedbacks", [
    ([656e-9, 664e-9, 672e-9], [655e-9, 671e-9]),
    ([656e-9, 664e-9, 672e-9], [655e-9, 663e-9, 665e-9, 671e-9]),
    ([664e-9, 656e-9], [655e-9, 663e-9]),
    ([656e-9], [655e-9]),
    ([656e-9, 664e-9], [655e-9, float("nan")]),
])
def test_nearest_pairs_refuses_a_missing_doubled_or_garbled_edge(references, feedbacks):
    with pytest.raises(ValueError):
        measure.nearest_pairs(references, feedbacks)


def test_far_lead_counts_up_to_the_first_near_error():
    assert measure.far_lead([-650e-12, -400e-12, 150e-12, -80e-12, -300e-12], 100e-12) == 3
    assert measure.far_lead([-80e-12, -650e-12], 100e-12) == 0
    assert measure.far_lead([-650e-12, 120e-12], 100e-12) == 2
    assert measure.far_lead([], 100e-12) == 0
    with pytest.raises(ValueError):
        measure.far_lead([-650e-12, float("nan")], 100e-12)


def test_nearest_value_takes_the_nearest_instant():
    assert measure.nearest_value([1e-9, 2e-9, 3e-9], [0.1, 0.2, 0.3], 2.4e-9) == 0.2
    assert measure.nearest_value([1e-9, 2e-9, 3e-9], [0.1, 0.2, 0.3], 2.6e-9) == 0.3
    for instant in (0.5e-9, 3.5e-9):
        with pytest.raises(ValueError):
            measure.nearest_value([1e-9, 2e-9, 3e-9], [0.1, 0.2, 0.3], instant)
    with pytest.raises(ValueError):
        measure.nearest_value([1e-9, 2e-9], [0.1], 1.5e-9)


def test_charge_shares_known_answer():
    assert measure.charge_shares([44e-15, -20e-15, 25e-15], [49e-15, 40e-15, 50e-15]) == \
        pytest.approx([44 / 49, -0.5, 0.5])


@pytest.mark.parametrize("measured, expected", [
    ([], []), ([1e-15], [0.0]), ([1e-15, 2e-15], [1e-15]), ([float("nan")], [1e-15]),
])
def test_charge_shares_refuses_garbled_input(measured, expected):
    with pytest.raises(ValueError):
        measure.charge_shares(measured, expected)


def test_free_spans_join_free_cycles_and_leave_the_last_open():
    assert measure.free_spans([0.0, 50e-9, 100e-9, 150e-9, 200e-9], [False, True, True, False, True]) == \
        [(50e-9, 150e-9), (200e-9, np.inf)]
    assert measure.free_spans([0.0, 50e-9], [False, False]) == []
    for starts, free in (([0.0, 50e-9], [True]), ([50e-9, 0.0], [True, True])):
        with pytest.raises(ValueError):
            measure.free_spans(starts, free)


def test_outside_span_keeps_values_past_either_end():
    assert measure.outside_span([-0.6e-9, -0.5e-9, 0.0, 0.31e-9], -0.5e-9, 0.3e-9) == [-0.6e-9, 0.31e-9]
    assert measure.outside_span([0.31e-9, -0.6e-9], -0.5e-9, 0.3e-9) == [0.31e-9, -0.6e-9]
