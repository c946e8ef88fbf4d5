import math

import numpy as np
import pytest

from modulophase import jitter, measure

R, C, I = 2e3, 20e-15, 0.2e-3
LEVEL = 0.5 * I * R


def rc_crossing(kick_time=None, charge=0.0, step=0.02e-12):
    """A current step I into R parallel C at time 0, a kick of charge at kick_time; the rise through LEVEL."""
    time = np.arange(0, 200e-12, step)
    tau = R * C
    voltage = I * R * (1 - np.exp(-time / tau))
    if kick_time is not None:
        voltage += np.where(time >= kick_time, charge / C * np.exp(-(time - kick_time) / tau), 0.0)
    return measure.crossings(time, voltage, LEVEL, +1)[0]


def test_rc_kick_gives_analytic_sensitivity():
    # the crossing at t_c moves by -q e^(tau/RC) / I for a kick at tau before it
    plain = rc_crossing()
    assert plain == pytest.approx(R * C * math.log(2), rel=1e-4)
    charge = 1e-18
    for kick in (5e-12, 15e-12):
        shift = jitter.edge_shift([rc_crossing(kick, charge)], [plain])
        gamma = jitter.sensitivity(shift, [0.0], charge)[0]
        assert gamma == pytest.approx(-math.exp(kick / (R * C)) / I, rel=0.02)
    # a kick after the crossing moves nothing
    late = jitter.sensitivity(jitter.edge_shift([rc_crossing(35e-12, charge)], [plain]), [0.0], charge)[0]
    assert late == pytest.approx(0.0, abs=1e-3 / I)


def test_sensitivity_takes_the_shift_before_and_the_sign_of_the_charge():
    assert jitter.sensitivity([3e-12], [1e-12], 1e-15)[0] == pytest.approx(2e3)
    assert jitter.sensitivity([3e-12], [1e-12], -1e-15)[0] == pytest.approx(-2e3)


def test_sensitivity_refuses_bad_input():
    with pytest.raises(ValueError):
        jitter.sensitivity([1e-12], [0.0], 0.0)
    with pytest.raises(ValueError):
        jitter.sensitivity([1e-12, 2e-12], [0.0], 1e-15)
    with pytest.raises(ValueError):
        jitter.sensitivity([np.nan], [0.0], 1e-15)
    with pytest.raises(ValueError):
        jitter.edge_shift([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        jitter.edge_shift([], [])


def test_white_variance_of_a_rectangular_sensitivity():
    # Gamma = g over a span D, S one-sided: sigma^2 = g^2 S D / 2
    g, density, span = 1e4, 1e-23, 40e-12
    offsets = np.linspace(0, span, 401)
    variance = jitter.white_variance(offsets, np.full(offsets.size, g), density)
    # the ends fall to zero one spacing out, half a spacing more in all
    assert variance == pytest.approx(g ** 2 * density / 2 * (span + span / 400), rel=1e-6)
    doubled = jitter.white_variance(offsets, np.full(offsets.size, g), 2 * density)
    assert doubled == pytest.approx(2 * variance, rel=1e-9)


def test_white_variance_refuses_bad_input():
    with pytest.raises(ValueError):
        jitter.white_variance([0.0, 1e-12], [1.0, 1.0], -1e-23)
    with pytest.raises(ValueError):
        jitter.white_variance([1e-12, 0.0], [1.0, 1.0], 1e-23)
    with pytest.raises(ValueError):
        jitter.white_variance([0.0, 1e-12], [1.0, np.nan], 1e-23)


def test_flat_floor_over_the_band_gives_its_analytic_rms():
    # S flat over the band: rms = sqrt(S (f2 - f1))
    density = 1e-30
    frequencies = jitter.band_grid()
    variance = jitter.band_variance(frequencies, np.full(frequencies.size, density))
    expected = density * (jitter.BAND[1] - jitter.BAND[0])
    assert math.sqrt(variance) == pytest.approx(math.sqrt(expected), rel=1e-6)
    assert jitter.band_variance(frequencies, np.full(frequencies.size, 2 * density)) == pytest.approx(2 * expected,
                                                                                                      rel=1e-6)


def test_flicker_over_the_band_gives_its_log_ratio():
    frequencies = jitter.band_grid()
    variance = jitter.band_variance(frequencies, 1e-24 / frequencies)
    assert variance == pytest.approx(1e-24 * math.log(jitter.BAND[1] / jitter.BAND[0]), rel=1e-5)


def test_period_noise_through_the_loop():
    # white each period through 1 - H over the whole of 0 to 1/(2T): variance (1 + beta / (2 - beta))
    beta, period, sigma = 0.1, 8e-9, 1e-12
    density = jitter.period_density(sigma ** 2, period)
    whole = jitter.tracked_variance(density, 0.0, beta, period, band=(1.0, 0.5 / period))
    assert whole == pytest.approx(sigma ** 2 * (1 + beta / (2 - beta)), rel=1e-3)
    # through H alone beta / (2 - beta)
    low = jitter.reference_variance(density, 0.0, beta, period, band=(1.0, 0.5 / period))
    assert low == pytest.approx(sigma ** 2 * beta / (2 - beta), rel=1e-3)


def test_loop_removes_slow_flicker():
    beta, period = 0.1, 8e-9
    tracked = jitter.tracked_variance(0.0, 1e-24, beta, period)
    open_loop = jitter.band_variance(jitter.band_grid(), 1e-24 / jitter.band_grid())
    assert tracked < 0.5 * open_loop
    with pytest.raises(ValueError):
        jitter.tracked_variance(0.0, 1e-24, 2.5, period)
    with pytest.raises(ValueError):
        jitter.tracked_variance(-1.0, 0.0, beta, period)


def test_split_density_finds_white_and_flicker():
    frequencies = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8])
    white, flicker = jitter.split_density(frequencies, 2e-23 + 3e-17 / frequencies)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=1e-6)
    with pytest.raises(ValueError):
        jitter.split_density([1e3, 1e4], [1.0, 1.0])
    with pytest.raises(ValueError):
        jitter.split_density([1e3, 1e4, 1e5], [1.0, -1.0, 1.0])


def test_line_variances_add_passages_in_power_and_flicker_coherently():
    offsets = np.linspace(-50e-12, 50e-12, 11)
    node = jitter.Node("mid", offsets, np.full(11, 1e4), 1e-23, 1e-17)
    thermal_one, flicker_one = jitter.line_variances([node], [1], 0.1, 8e-9)
    thermal_eight, flicker_eight = jitter.line_variances([node], [8], 0.1, 8e-9)
    assert thermal_eight == pytest.approx(8 * thermal_one, rel=1e-9)
    assert flicker_eight == pytest.approx(64 * flicker_one, rel=1e-9)
    thermal_two, _ = jitter.line_variances([node], [1, 1], 0.1, 8e-9)
    assert thermal_two == pytest.approx(2 * thermal_one, rel=1e-9)
    with pytest.raises(ValueError):
        jitter.line_variances([], [8], 0.1, 8e-9)
    with pytest.raises(ValueError):
        jitter.Node("mid", offsets, np.full(10, 1e4), 1e-23, 1e-17)


def test_combine_in_power_either_order():
    total, shares = jitter.combine({"a": 9e-24, "b": 16e-24})
    assert total == pytest.approx(5e-12)
    assert shares == pytest.approx({"a": 3e-12, "b": 4e-12})
    assert jitter.combine({"b": 16e-24, "a": 9e-24})[0] == pytest.approx(5e-12)
    with pytest.raises(ValueError):
        jitter.combine({})
    with pytest.raises(ValueError):
        jitter.combine({"a": float("nan")})
    with pytest.raises(ValueError):
        jitter.combine({"a": -1e-24})


def test_crossing_variance_and_resistor_noise():
    assert jitter.crossing_variance(1e-6, 1e10) == pytest.approx(1e-26)
    with pytest.raises(ValueError):
        jitter.crossing_variance(1e-6, 0.0)
    assert jitter.resistor_density(1e3, 300) == pytest.approx(4 * 1.380649e-23 * 300 / 1e3)


def test_edge_passages_count_laps_and_launch_cells():
    assert list(jitter.edge_passages(1)) == [1] + [0] * 15 + [1] * 6
    assert list(jitter.edge_passages(17)) == [2] + [1] * 15 + [1] * 6
    assert list(jitter.edge_passages(128)) == [8] * 16 + [1] * 6
    for bad in (0, 129, 2.5):
        with pytest.raises(ValueError):
            jitter.edge_passages(bad)


def whole_band(beta, period):
    return (1.0, 0.5 / period)


def test_selected_edges_thermal_over_the_whole_band():
    # over 0 to 1 / (2T), H averages to zero and |H|^2 to g = beta / (2 - beta):
    # sigma_e^2 = s^2 ((e + L) + (e / N)^2 g (N + L))
    beta, period, sigma = 0.1, 8e-9, 0.1e-12
    g = beta / (2 - beta)
    variances, _, _ = jitter.selected_edges(sigma ** 2, 0.0, (0.0, 0.0), 0.0, beta, period,
                                            band=whole_band(beta, period), points=20000)
    for edge in (1, 8, 64, 128):
        expected = sigma ** 2 * ((edge + 6) + (edge / 128) ** 2 * g * (128 + 6))
        assert variances["line_thermal"][edge - 1] == pytest.approx(expected, rel=2e-3)
    doubled, _, _ = jitter.selected_edges(2 * sigma ** 2, 0.0, (0.0, 0.0), 0.0, beta, period,
                                          band=whole_band(beta, period), points=20000)
    assert doubled["line_thermal"][63] == pytest.approx(2 * variances["line_thermal"][63], rel=1e-9)


def test_selected_edges_last_edge_is_the_loops_own():
    offsets = np.linspace(-50e-12, 50e-12, 11)
    node = jitter.Node("mid", offsets, np.full(11, 1e4), 1e-23, 1e-17)
    thermal, flicker = jitter.line_variances([node], [8] * 16 + [1] * 6, 0.1, 8e-9)
    variances, _, _ = jitter.selected_edges(node.white_variance(), node.flicker_gain() ** 2, (0.0, 0.0), 0.0,
                                            0.1, 8e-9)
    assert variances["line_thermal"][-1] == pytest.approx(thermal, rel=1e-9)
    assert variances["line_flicker"][-1] == pytest.approx(flicker, rel=1e-9)


def test_selected_edges_keep_a_cells_flicker_that_the_loop_cannot_see():
    # at low f, H is 1: edge 8 passed cells 1 to 8 once and the loop takes 8/128 of 8 passages of every cell
    # off it, so it keeps 8 (1/2)^2 + 8 (1/2)^2 of the ring and 6 (15/16)^2 of the launch cells
    _, densities, frequencies = jitter.selected_edges(0.0, 1e-30, (0.0, 0.0), 0.0, 0.1, 8e-9)
    coherent = densities["line_flicker"][:, 0] * frequencies[0] / 1e-30
    assert coherent[7] == pytest.approx(4 + 6 * (15 / 16) ** 2, rel=2e-2)
    # edge 16 passed every ring cell once, which the loop's 16/128 of 8 passages takes off whole
    assert coherent[15] == pytest.approx(6 * (7 / 8) ** 2, rel=2e-2)
    # the last edge's flicker the loop takes off but for |1 - H|^2, about (2 pi f T / beta)^2 at low f
    assert coherent[127] == pytest.approx((2 * math.pi * 10e3 * 8e-9 / 0.1) ** 2 * (16 * 64 + 6), rel=2e-2)


def test_selected_edges_vc_path_and_selector():
    variances, _, _ = jitter.selected_edges(0.0, 0.0, (1e-30, 1e-24), 1e-26, 0.1, 8e-9)
    vc_path = variances["vc_path"]
    assert vc_path[63] == pytest.approx(vc_path[127] / 4, rel=1e-9)
    assert vc_path[127] == pytest.approx(jitter.tracked_variance(1e-30, 1e-24, 0.1, 8e-9), rel=1e-9)
    assert variances["selector"] == pytest.approx(np.full(128, variances["selector"][0]))
    with pytest.raises(ValueError):
        jitter.selected_edges(-1e-28, 0.0, (0.0, 0.0), 0.0, 0.1, 8e-9)
    with pytest.raises(ValueError):
        jitter.selected_edges(1e-28, 0.0, (float("nan"), 0.0), 0.0, 0.1, 8e-9)
    with pytest.raises(ValueError):
        jitter.selected_edges(1e-28, 0.0, (0.0, 0.0), 0.0, 2.5, 8e-9)


def test_worst_edge_either_order():
    rising, falling = np.linspace(1.0, 2.0, 128), np.linspace(2.5, 1.0, 128)
    assert jitter.worst_edge({"a": rising, "b": 0 * rising})[0] == 128
    assert jitter.worst_edge({"a": falling, "b": 0 * rising})[0] == 1
    edge, shares = jitter.worst_edge({"a": rising, "b": falling[::-1] * 0 + np.where(np.arange(128) == 40, 5, 0)})
    assert edge == 41 and shares["b"] == 5
    assert jitter.code_of_edge(128) == 0 and jitter.code_of_edge(37) == 37
    with pytest.raises(ValueError):
        jitter.worst_edge({})
    with pytest.raises(ValueError):
        jitter.worst_edge({"a": np.array([1.0, np.nan])})


def test_selected_edges_take_the_vc_path_as_values():
    frequencies = jitter.band_grid()
    pair, _, _ = jitter.selected_edges(0.0, 0.0, (1e-30, 1e-24), 0.0, 0.1, 8e-9)
    values, _, _ = jitter.selected_edges(0.0, 0.0, 1e-30 + 1e-24 / frequencies, 0.0, 0.1, 8e-9)
    assert values["vc_path"] == pytest.approx(pair["vc_path"], rel=1e-9)
    with pytest.raises(ValueError):
        jitter.selected_edges(0.0, 0.0, np.full(10, 1e-30), 0.0, 0.1, 8e-9)
    with pytest.raises(ValueError):
        jitter.selected_edges(0.0, 0.0, -np.ones(frequencies.size), 0.0, 0.1, 8e-9)
