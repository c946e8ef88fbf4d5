import re

import numpy as np
import pytest

from modulophase import core_decks, cycles_decks, measure, settle_decks


def test_reference_steps_its_period_twice():
    rises = cycles_decks.reference_times(33e-9)
    assert rises.size == cycles_decks.PERIODS + 1
    periods = np.diff(rises)
    assert periods[:4] == pytest.approx([8e-9] * 4)
    assert periods[4:7] == pytest.approx([8.08e-9] * 3)
    assert periods[7:] == pytest.approx([9.08e-9] * 3)
    assert cycles_decks.PERIODS == 10


def test_reference_source_rises_at_each_edge_and_falls_half_a_period_later():
    rises = cycles_decks.reference_times(33e-9)
    text = core_decks.reference_source(rises, cycles_decks.REFERENCE_EDGE)
    values = re.search(r"pwl\((.*)\)", text)[1].replace("{vdd}", "1").split()
    time, level = np.array(values[0::2], dtype=float), np.array(values[1::2], dtype=float)
    assert np.all(np.diff(time) > 0)
    up = time[1:][(level[1:] == 1) & (level[:-1] == 0)]
    down = time[1:][(level[1:] == 0) & (level[:-1] == 1)]
    assert up - cycles_decks.REFERENCE_EDGE == pytest.approx(rises)
    assert down[10] - up[10] == pytest.approx(9.08e-9 / 2)


def test_settle_cell_parameters_are_the_fixture_parameters():
    timing = {"cell": 62.5e-12, "tap16": (2.2, 2.5, 30e-12), "launch": (2.21, 2.49, 35e-12),
              "counter": (2.15, 2.45, 40e-12), "arm": (0.0, 1.19, 50e-12), "skip": 6.2, "main": 7.2, "zero": 7.5,
              "width": 8.1, "latch": 7.0, "fb_delay": 150e-12, "arm_delay": 200e-12, "accept_delay": 300e-12}
    line, counter = settle_decks.cell_parameters(np.array([2e-9, 8e-9, 3e-9]), (0.4, 0.6), timing, 2.5, 1.2)
    text = settle_decks.CELLS.read_text()
    for name, given in (("settle_line", line), ("settle_lap_counter", counter)):
        header = re.search(rf"(?ms)^\.subckt {name} (.*?)\n(?!\+)", text)[1]
        declared = set(re.findall(r"(\w+)=", header))
        passed = dict(re.findall(r"(\w+)=(\S+)", given))
        assert set(passed) == declared
        assert all(np.isfinite(float(value)) for value in passed.values())
    assert "a1=8 " in line and "zero=7.5 " in line and "launch_edge=0.404" in line and "gate_latch=7 " in line
    # accept after lap 7 less the toggle's clock delay (150 - 5 - 33.3 ps), 16 ps of gates and half a ramp
    assert float(dict(re.findall(r"(\w+)=(\S+)", counter))["accept_delay"]) == pytest.approx(300e-12 - 111.667e-12 - 16e-12 - 33.333e-12, abs=1e-15)


def test_part_minutes_share_by_points_in_each_window():
    # 2 points in the first window, 6 in the second: 30 minutes go 7.5 and 22.5, not the other way round
    time = np.array([0.0, 1.0, 2.5, 3.0, 4.0, 5.0, 6.0, 7.0])
    assert measure.part_minutes(time, [0.0, 2.0, 7.0], 30.0) == pytest.approx([7.5, 22.5])
    assert measure.part_minutes(time, [0.0, 6.5, 7.0], 30.0) == pytest.approx([26.25, 3.75])
    # the last point on the last bound belongs to the last window
    assert measure.part_minutes(time, [0.0, 1.5, 7.0], 8.0).sum() == pytest.approx(8.0)


@pytest.mark.parametrize("time, bounds, minutes", [
    ([], [0.0, 1.0], 1.0),
    ([0.0, np.nan, 1.0], [0.0, 1.0], 1.0),
    ([0.0, 2.0, 1.0], [0.0, 2.0], 1.0),
    ([0.0, 1.0, 2.0], [0.0, 1.5], 1.0),
    ([0.0, 1.0], [1.0, 0.0], 1.0),
    ([0.0, 1.0], [0.0], 1.0),
    ([0.0, 1.0], [0.0, 1.0], -1.0),
])
def test_part_minutes_refuse_garbled_input(time, bounds, minutes):
    with pytest.raises(ValueError):
        measure.part_minutes(time, bounds, minutes)


def test_inside_curve_only_strictly_between_its_ends():
    curve = [6.9e-9, 7.9e-9, 8.25e-9]
    assert measure.inside_curve([8.0e-9, 8.03e-9, 8.15e-9], curve)
    assert measure.inside_curve([8.15e-9, 8.0e-9], curve[::-1])
    # the model's curve is flat beyond its ends, so a delay at or past either end is off it
    assert not measure.inside_curve([8.0e-9, 8.25e-9], curve)
    assert not measure.inside_curve([8.3e-9, 8.0e-9], curve)
    assert not measure.inside_curve([8.0e-9, 6.9e-9], curve)
    assert not measure.inside_curve([6.8e-9], curve)


@pytest.mark.parametrize("delays, curve", [
    ([], [7e-9, 8e-9]),
    ([7.5e-9], [7e-9]),
    ([np.nan], [7e-9, 8e-9]),
    ([7.5e-9], [7e-9, np.inf]),
    ([[7.5e-9]], [7e-9, 8e-9]),
])
def test_inside_curve_refuses_garbled_input(delays, curve):
    with pytest.raises(ValueError):
        measure.inside_curve(delays, curve)
