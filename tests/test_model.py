import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from modulophase import model

CASES = Path(__file__).parent / "cases"
PERIOD = 8e-9
GAIN = 10e-9


def line(delay_at_search, gain=GAIN):
    """128 tD as a straight line over 0.30 to 0.90 V through delay_at_search at 0.40 V."""
    return {"vc": [0.30, 0.90], "delay": [delay_at_search - 0.10 * gain, delay_at_search + 0.50 * gain]}


def mapping(**changes):
    entries = {
        "period": PERIOD,
        "bands": [line(7.0e-9), line(7.6e-9), line(8.2e-9), line(8.8e-9)],
        "icp_up": 50e-6,
        "icp_down": 50e-6,
        "capacitance": 5e-12,
        "reset_overlap": 150e-12,
        "static_offset": 0.0,
        "window": 45e-12,
        "preset_level": 0.30,
        "search_level": 0.40,
        "preset_time_constant": 25e-9,
        "missing_reference_step": 0.055,
        "guard_time": 6e-9,
        "gear_ratio": 1.4,
    }
    entries.update(changes)
    return entries


def parameters(**changes):
    return model.Parameters.from_mapping(mapping(**changes))


def case(corner):
    return model.Parameters.from_mapping(json.loads((CASES / f"model_{corner}.json").read_text()))


def test_correction_per_period_is_beta():
    found = parameters()
    beta = GAIN * 50e-6 / 5e-12
    errors = model.step_response(found, 40e-12, 12, band=1)
    corrections = 1 - errors[1:] / errors[:-1]
    assert errors[0] == pytest.approx(40e-12, rel=1e-9)
    assert corrections == pytest.approx(np.full(corrections.size, beta), rel=1e-9)


def test_corner_frequency_for_beta_one_tenth():
    beta, a = 0.1, 0.9
    analytic = math.acos((1 + a * a - 2 * beta * beta) / (2 * a)) * 125e6 / (2 * math.pi)
    assert analytic == pytest.approx(2.098e6, rel=1e-3)
    assert model.corner_frequency(beta, PERIOD) == pytest.approx(analytic, rel=1e-6)
    assert model.corner_frequency(beta, PERIOD) == pytest.approx(beta / (2 * math.pi * PERIOD), rel=0.1)
    assert model.bandwidth(parameters(), band=1) == pytest.approx(analytic, rel=1e-6)


def test_one_lsb_step_settles():
    found = parameters(static_offset=5e-12)
    errors = model.step_response(found, 62.5e-12, 60, band=1)
    expected = 5e-12 + 62.5e-12 * 0.9 ** np.arange(60)
    assert errors == pytest.approx(expected, abs=1e-15)
    assert np.all(np.diff(errors) < 0)
    assert abs(errors[40] - 5e-12) < 1e-12


def test_phase_step_is_corrected():
    errors = model.step_response(parameters(), 62.5e-12, 60, band=1, kind="phase")
    assert errors[0] == pytest.approx(-62.5e-12)
    assert errors[1] == pytest.approx(0.1 * 62.5e-12)
    assert abs(errors[-1]) < 0.1e-12


def test_swapped_pump_sign_fails_to_lock():
    assert math.isfinite(model.lock_time(parameters()).time)
    assert model.lock_time(parameters(), pump_sign=-1).time == math.inf


@pytest.mark.parametrize("name", list(mapping()))
def test_missing_parameter_raises(name):
    entries = mapping()
    del entries[name]
    with pytest.raises(ValueError):
        model.Parameters.from_mapping(entries)


@pytest.mark.parametrize("name, value", [
    ("period", "8n"), ("period", math.nan), ("icp_up", math.inf), ("icp_down", None), ("capacitance", -5e-12),
    ("capacitance", 0.0), ("window", True), ("reset_overlap", -1e-12), ("missing_reference_step", -0.01),
    ("preset_level", [0.3]), ("bands", [line(8e-9)] * 3), ("bands", [line(8e-9)] * 3 + [{"vc": [0.3, 0.3],
     "delay": [7e-9, 8e-9]}]), ("bands", [line(8e-9)] * 3 + [{"vc": [0.3, 0.9], "delay": [7e-9, "8n"]}]),
    ("bands", [line(8e-9)] * 3 + [{"vc": [0.3, 0.9]}]), ("bands", [line(8e-9)] * 3 + [{"vc": [0.3, 0.9],
     "delay": [7e-9, -8e-9]}]), ("source", 3), ("icp", 50e-6), ("gear_ratio", 0.9), ("gear_ratio", "1.4"),
    ("guard_time", 0.0), ("guard_time", -6e-9), ("guard_time", "6n"), ("guard_time", None),
])
def test_garbled_parameter_raises(name, value):
    with pytest.raises(ValueError):
        model.Parameters.from_mapping(mapping(**{name: value}))


def test_mapping_round_trip_and_signed_offset():
    found = parameters(static_offset=-12e-12)
    assert model.Parameters.from_mapping(found.to_mapping()).to_mapping() == found.to_mapping()


@pytest.mark.parametrize("chosen", [0, 1, 2, 3])
def test_band_search_picks_slowest_early_band(chosen):
    bands = [line(PERIOD + (band - chosen - 0.5) * 0.4e-9) for band in range(4)]
    assert model.chosen_band(parameters(bands=bands)) == chosen


@pytest.mark.parametrize("offsets, chosen", [
    ((-1.0e-9, -0.5e-9, -15e-12, 0.5e-9), 1),
    ((-1.0e-9, -0.5e-9, -80e-12, 0.5e-9), 2),
    ((-1.5e-9, -1.0e-9, -0.5e-9, -15e-12), 2),
    ((-1.5e-9, -1.0e-9, -0.5e-9, -80e-12), 3),
])
def test_band_search_takes_early_beyond_the_window(offsets, chosen):
    found = parameters(bands=[line(PERIOD + offset) for offset in offsets])
    assert model.chosen_band(found) == chosen


@pytest.mark.parametrize("corner, chosen", [("tt", 2), ("ss", None), ("ff", 3)])
def test_band_search_on_the_cases(corner, chosen):
    found = case(corner)
    early = [band for band in range(4) if found.delay(found.search_level, band) - found.period < -found.window]
    assert (early[-1] if early else None) == chosen == model.chosen_band(found)


def changes(record):
    """(time in ns, state, band) at the start and wherever the state or band changes."""
    moved = np.nonzero(np.diff(record.state) | np.diff(record.band))[0] + 1
    return [(round(record.time[index] * 1e9), model.STATE_NAMES[record.state[index]], int(record.band[index]))
            for index in [0, *moved]]


@pytest.mark.parametrize("chosen, third", [(0, 0), (1, 0), (2, 3), (3, 3)])
def test_band_search_runs_three_trials_back_to_back(chosen, third):
    bands = [line(PERIOD + (band - chosen - 0.5) * 0.4e-9) for band in range(4)]
    record = model.cold_start(parameters(bands=bands), duration=1e-6, until_state=(model.ACQUIRE,))
    steps = changes(record)
    assert steps[:4] == [(0, "RESET", 0), (152, "CALIBRATE", 2), (352, "CALIBRATE", 1), (456, "CALIBRATE", third)]
    assert steps[-1] == (656, "ACQUIRE", chosen)
    assert len(steps) == (6 if chosen == 1 else 5)


def test_band_search_fails_when_every_band_is_late():
    found = parameters(bands=[line(8.3e-9 + band * 0.3e-9) for band in range(4)])
    assert model.chosen_band(found) is None
    assert changes(model.cold_start(found, duration=3e-6)) == [
        (0, "RESET", 0), (152, "CALIBRATE", 2), (352, "CALIBRATE", 1), (456, "CALIBRATE", 0), (656, "FAIL", 0)]
    result = model.lock_time(found, duration=3e-6)
    assert result.cal_fail and result.band is None and result.locked_at == math.inf


def test_acquisition_fails_when_every_band_is_fast():
    found = parameters(bands=[line(5.0e-9 + band * 0.3e-9, gain=2e-9) for band in range(4)])
    assert model.chosen_band(found) == 3
    calibration = [("CALIBRATE", 2), ("CALIBRATE", 1), ("CALIBRATE", 3), ("ACQUIRE", 3)]
    starts = [152, 352, 456, 656, 2656, 2856, 2952, 3152, 5152, 5352, 5456, 5656, 7656]
    assert changes(model.cold_start(found, duration=10e-6)) == [(0, "RESET", 0)] + [
        (start, *entry) for start, entry in zip(starts, calibration * 3 + [("FAIL", 3)])]
    result = model.lock_time(found, duration=10e-6)
    assert result.cal_fail and result.time == math.inf and result.locked_at == math.inf


@pytest.mark.parametrize("up, down", [(52e-6, 48e-6), (48e-6, 52e-6)])
def test_unequal_pump_currents_settle_at_the_static_offset(up, down):
    found = parameters(icp_up=up, icp_down=down, static_offset=12e-12)
    assert found.pump_charge(12e-12) == pytest.approx(0.0, abs=1e-22)
    errors = model.step_response(found, 40e-12, 120, band=1)
    assert errors[-1] == pytest.approx(12e-12, abs=0.01e-12)
    slope = min(up, down)
    assert errors[1] - 12e-12 == pytest.approx((1 - GAIN * slope / 5e-12) * 40e-12, rel=1e-6)


@pytest.mark.parametrize("first, second", [(20e-12, 45e-12), (45e-12, 20e-12)])
def test_lock_entry_is_the_last_one(first, second):
    time = np.arange(8) * PERIOD
    errors = np.array([90e-12, first, 10e-12, second, 10e-12, 10e-12, 5e-12, 5e-12])
    assert model.settled_at(time, errors) == (time[4] if second > 31e-12 else time[2])
    assert model.settled_at(time, -errors) == model.settled_at(time, errors)


def test_missing_reference_steps_vc_and_holds_the_pump():
    found = parameters()
    loop = model.Loop(found, vc=found.bands[1].solve(PERIOD), band=1)
    for _ in range(4):
        loop.period(1, False, False, True, False)
    before = loop.vc
    for _ in range(3):
        loop.period(1, False, False, True, False, reference=False)
    assert loop.vc - before == pytest.approx(0.055, abs=1e-3)
    held = loop.vc
    loop.period(1, False, False, True, False)
    loop.period(1, False, False, True, False)
    assert loop.vc == held
    loop.period(1, False, False, False, False)
    for _ in range(90):
        loop.period(1, False, False, True, False)
    assert abs(loop.error) < 1e-12


def test_lost_feedback_pumps_down_and_clears_fb_seen():
    found = parameters()
    loop = model.Loop(found, vc=found.bands[1].solve(PERIOD), band=1)
    for _ in range(3):
        loop.period(1, False, False, True, False)
    flags = loop.period(1, False, False, True, False, feedback=False)
    assert flags.ref_seen and not flags.fb_seen
    assert loop.vc < found.bands[1].solve(PERIOD) - 0.01


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_cases_load(corner):
    found = case(corner)
    assert "straight-line" in found.source
    assert found.capacitance == 5e-12
    assert found.gear_ratio == 1.4 and "gear_ratio 1.4 is the plan's design value" in found.source


def flags(early=range(14), late=(), missing_reference=(), missing_feedback=()):
    """Flags at each edge: early until the ACQUIRE entry of a cold start (cycle 13), then clean."""
    return lambda edge: (edge in early, edge in late, edge not in missing_reference, edge not in missing_feedback)


def run_controller(cycles, flags_at):
    """A Controller's outputs cycle by cycle; entry n is the cycle after rising edge n (rst_n rose before edge 1)."""
    controller = model.Controller()
    rows = [controller.outputs]
    for edge in range(1, cycles):
        rows.append(controller.clock(*flags_at(edge)))
    return controller, rows


def described(outputs):
    high = [name for name in ("preset", "search", "cp_en", "gear", "line_reset", "flag_clr", "locked", "cal_fail")
            if getattr(outputs, name)]
    return model.STATE_NAMES[outputs.state], outputs.band, " ".join(high)


def cycles_in(rows, state):
    return [cycle for cycle, outputs in enumerate(rows) if outputs.state == state]


COLD_START = (
    [("RESET", 0, "preset line_reset flag_clr")] * 3
    + [("CALIBRATE", 2, "search")] * 2
    + [("CALIBRATE", 2, "search line_reset flag_clr"), ("CALIBRATE", 2, "search")]
    + [("CALIBRATE", 1, "search line_reset flag_clr"), ("CALIBRATE", 1, "search")]
    + [("CALIBRATE", 3, "search line_reset flag_clr"), ("CALIBRATE", 3, "search")]
    + [("CALIBRATE", 3, "preset line_reset")] * 2
    + [("ACQUIRE", 3, "cp_en gear flag_clr"), ("ACQUIRE", 3, "cp_en gear")] * 5
    + [("LOCKED", 3, "cp_en flag_clr locked"), ("LOCKED", 3, "cp_en locked")] * 3
)


def test_controller_cold_start_cycle_by_cycle():
    _, rows = run_controller(len(COLD_START), flags())
    assert [described(outputs) for outputs in rows] == COLD_START


@pytest.mark.parametrize("missing, held, locked", [(None, [], 23), (18, [], 23), (17, [19, 20], 31)])
def test_controller_locks_10_cycles_after_acquire_entry(missing, held, locked):
    controller, rows = run_controller(40, flags(missing_reference={missing}))
    entries = [cycle for cycle in range(1, 40) if rows[cycle].state == model.ACQUIRE != rows[cycle - 1].state]
    assert cycles_in(rows, model.HOLD) == held
    assert entries[-1] + 10 == locked == cycles_in(rows, model.LOCKED)[0]
    # the preset held cp_en low before the first entry; every later entry drops it for one cycle
    assert rows[entries[0]].cp_en and rows[entries[0] - 1].preset and not rows[entries[0] - 1].cp_en
    assert all(not rows[cycle].cp_en and not rows[cycle].preset for cycle in held + entries[1:])
    assert controller.loss_of_ref == bool(held)
    assert controller.state == model.LOCKED and not controller.loss_of_lock


@pytest.mark.parametrize("early, low, locked", [
    (range(100), [21, 27, 33, 39, 45, 51], None),
    (set(range(100)) - {19}, [27, 33, 39, 45, 51], None),
    (range(20), [21], 29),
])
def test_controller_rearms_after_three_flagged_samples(early, low, locked):
    _, rows = run_controller(60, flags(early=early))
    acquire = cycles_in(rows, model.ACQUIRE)
    assert acquire[0] == 13 and acquire == list(range(13, acquire[-1] + 1))
    assert [cycle for cycle in acquire if not rows[cycle].cp_en] == low
    assert not any(rows[cycle].preset or rows[cycle].line_reset for cycle in acquire)
    if locked is None:
        assert acquire[-1] == 52 and described(rows[53]) == ("CALIBRATE", 2, "search")
    else:
        assert acquire[-1] + 1 == locked == cycles_in(rows, model.LOCKED)[0]


def test_controller_relaunches_with_preset_when_feedback_is_lost():
    controller, rows = run_controller(50, flags(missing_feedback={25}))
    assert [described(rows[cycle]) for cycle in range(26, 31)] == [
        ("LOCKED", 3, "cp_en locked"), ("ACQUIRE", 3, "preset gear line_reset"),
        ("ACQUIRE", 3, "preset gear line_reset"), ("ACQUIRE", 3, "cp_en gear flag_clr"), ("ACQUIRE", 3, "cp_en gear")]
    assert cycles_in(rows, model.LOCKED) == list(range(23, 27)) + list(range(39, 50))
    assert not controller.loss_of_lock and not controller.loss_of_ref


@pytest.mark.parametrize("flagged, lost", [({23, 29}, 31), ({23, 31}, None), ({27, 29}, 31), ({25}, None)])
def test_controller_loses_lock_on_two_of_four_samples(flagged, lost):
    controller, rows = run_controller(50, flags(late=flagged))
    locked = cycles_in(rows, model.LOCKED)
    if lost is None:
        assert locked == list(range(23, 50)) and not controller.loss_of_lock
    else:
        assert locked[:lost - 23] == list(range(23, lost)) and described(rows[lost]) == ("ACQUIRE", 3, "gear flag_clr")
        assert rows[lost + 1].cp_en and locked[lost - 23] == lost + 10 and controller.loss_of_lock


@pytest.mark.parametrize("error", [-1.5e-9, -300e-12, 40e-12, 900e-12])
def test_gear_multiplies_the_pump_charge(error):
    found = parameters(icp_up=52e-6, icp_down=48e-6, static_offset=12e-12)
    assert found.pump_charge(error, gear=True) == pytest.approx(1.4 * found.pump_charge(error), rel=1e-12)
    assert found.pump_charge(error, gear=False) == found.pump_charge(error)
    assert found.pump_slope(gear=True) == pytest.approx(1.4 * 48e-6)


def acquisition_steps(gear, error, periods=6):
    """vc steps of a loop that starts error off the band 1 lock point, pump on, gear as given."""
    found = parameters(gear_ratio=1.4)
    loop = model.Loop(found, vc=found.bands[1].solve(PERIOD + error), band=1)
    loop.cp_en = True
    levels = [loop.vc]
    for _ in range(periods):
        loop.period(1, False, False, True, False, gear=gear)
        levels.append(loop.vc)
    return np.diff(levels)


@pytest.mark.parametrize("error", [-1.2e-9, -0.4e-9, 0.6e-9])
def test_acquisition_step_with_gear_is_the_ratio_times_the_step_without(error):
    # the first period only arms the phase detector; the next one pumps on the start error
    off, on = acquisition_steps(False, error), acquisition_steps(True, error)
    assert off[0] == on[0] == 0.0
    assert abs(off[1]) > 1e-3
    assert on[1] == pytest.approx(1.4 * off[1], rel=1e-9)
    assert np.sign(on[1]) == -np.sign(error)


def test_gear_speeds_up_acquisition_and_raises_the_loop_gain():
    found = parameters(gear_ratio=1.4)
    beta = GAIN * 50e-6 / 5e-12
    assert model.loop_gain(found, band=1) == pytest.approx(beta)
    assert model.loop_gain(found, band=1, gear=True) == pytest.approx(1.4 * beta)
    errors = model.step_response(found, 40e-12, 12, band=1, gear=True)
    corrections = 1 - errors[1:] / errors[:-1]
    assert corrections == pytest.approx(np.full(corrections.size, 1.4 * beta), rel=1e-9)
    period = model.period_step(found, 1, 80e-12, 4, gear=True)
    assert period[1] == pytest.approx(-80e-12 * (1 - 1.4 * beta), rel=1e-9)
    assert model.bandwidth(found, band=1, gear=True) > 1.3 * model.bandwidth(found, band=1)


def test_cold_start_runs_the_gear_in_acquire_only():
    record_off = model.cold_start(parameters(gear_ratio=1.0), duration=3e-6)
    record_on = model.cold_start(parameters(gear_ratio=1.4), duration=3e-6)
    settled_off = model.settled_at(record_off.time, record_off.error)
    settled_on = model.settled_at(record_on.time, record_on.error)
    assert math.isfinite(settled_off) and settled_on < settled_off - 50e-9
    entry = int(np.argmax(record_on.state == model.ACQUIRE))
    assert entry > 0 and np.array_equal(record_on.vc[:entry + 1], record_off.vc[:entry + 1])
    assert not np.array_equal(record_on.vc[:entry + 20], record_off.vc[:entry + 20])


def test_missing_reference_step_scales_with_the_gear():
    found = parameters(gear_ratio=1.4)
    loop = model.Loop(found, vc=found.bands[1].solve(PERIOD), band=1)
    for _ in range(4):
        loop.period(1, False, False, True, False, gear=True)
    before = loop.vc
    for _ in range(3):
        loop.period(1, False, False, True, False, reference=False, gear=True)
    assert loop.vc - before == pytest.approx(1.4 * 0.055, abs=1e-3)


def test_a_launch_that_dies_arms_the_detector_and_pumps_down():
    found = parameters()
    level = found.bands[1].solve(PERIOD)
    loop = model.Loop(found, vc=level, band=1, dies_below=level + 0.01)
    seen = [loop.period(1, False, False, True, False).fb_seen for _ in range(6)]
    assert not any(seen)
    assert loop.vc < level - 0.1
    living = model.Loop(found, vc=level, band=1, dies_below=level - 0.01)
    assert [living.period(1, False, False, True, False).fb_seen for _ in range(4)] == [False] + [True] * 3


def acquire_spells(rows):
    """(first, last) cycle of each run of ACQUIRE rows."""
    spells = []
    for cycle, outputs in enumerate(rows):
        if outputs.state == model.ACQUIRE:
            if spells and spells[-1][1] == cycle - 1:
                spells[-1][1] = cycle
            else:
                spells.append([cycle, cycle])
    return [tuple(spell) for spell in spells]


def run_with_line(cycles, feedback):
    """A Controller whose flags follow its own state: early in CALIBRATE, clean after, fb_seen as feedback
    gives it for (cycle, state)."""
    controller = model.Controller()
    rows = [controller.outputs]
    for edge in range(1, cycles):
        state = controller.state
        rows.append(controller.clock(state == model.CALIBRATE, False, True, feedback(edge, state)))
    return controller, rows


@pytest.mark.parametrize("lost_from, entry", [(15, 13), (25, 27)])
def test_timeout_counts_across_relaunches(lost_from, entry):
    # the feedback goes for good in ACQUIRE (edge 15) or in LOCKED (edge 25, relaunch into ACQUIRE at 27)
    _, rows = run_with_line(120, lambda edge, state: edge < lost_from)
    spells = acquire_spells(rows)
    assert spells[0 if lost_from < 23 else 1] == (entry, entry + model.ACQUIRE_TIMEOUT - 1)
    relaunches = [cycle for cycle in range(entry + 1, entry + model.ACQUIRE_TIMEOUT) if rows[cycle].line_reset]
    assert len(relaunches) >= 5 and all(rows[cycle].preset for cycle in relaunches)
    assert described(rows[entry + model.ACQUIRE_TIMEOUT]) == ("CALIBRATE", 2, "search")
    assert all(rows[cycle].gear == (rows[cycle].state == model.ACQUIRE) for cycle in range(len(rows)))


def test_third_timeout_with_a_dying_launch_gives_cal_fail():
    # calibration sees early flags; every launch in ACQUIRE dies, so it relaunches until its time-out
    controller, rows = run_with_line(200, lambda edge, state: state != model.ACQUIRE)
    spells = acquire_spells(rows)
    assert [last - first + 1 for first, last in spells] == [model.ACQUIRE_TIMEOUT] * model.RESTARTS
    assert [rows[last + 1].state for _, last in spells] == [model.CALIBRATE, model.CALIBRATE, model.FAIL]
    assert controller.state == model.FAIL and rows[-1].cal_fail and not rows[-1].gear
    assert not any(rows[cycle].line_reset for cycle in range(spells[-1][1] + 2, 200))


def straight_table(up=50e-6, down=50e-6, overlap=150e-12, offset=0.0, ratio=1.4, vc=(0.3, 0.9)):
    """A charge table that samples the straight form at its kink and far out, so it holds it exactly."""
    straight = parameters(icp_up=up, icp_down=down, reset_overlap=overlap, static_offset=offset)
    kink = -straight.pump_skew()
    errors = sorted({-4e-9, -1e-9, -0.1e-9, kink, 0.1e-9, 1e-9, 4e-9})
    row = [straight.pump_charge(error) for error in errors]
    return {"vc": list(vc), "error": errors, "locked": [row] * len(vc),
            "acquire": [[ratio * charge for charge in row]] * len(vc)}


def table_parameters(table, **changes):
    entries = mapping(**changes)
    del entries["gear_ratio"]
    entries["charge"] = table
    return model.Parameters.from_mapping(entries)


def test_a_table_of_the_straight_form_runs_as_the_straight_form():
    straight = parameters(icp_up=52e-6, icp_down=48e-6, static_offset=12e-12)
    tabled = table_parameters(straight_table(52e-6, 48e-6, offset=12e-12), static_offset=12e-12)
    for gear in (False, True):
        expected = model.step_response(straight, 60e-12, 10, band=1, gear=gear)
        found = model.step_response(tabled, 60e-12, 10, band=1, gear=gear)
        assert found == pytest.approx(expected, abs=1e-15)
    assert tabled.gear_factor(True, 0.5) == pytest.approx(1.4)
    assert tabled.pump_zero(0.5) == pytest.approx(12e-12, abs=1e-16)


def test_table_slope_zero_and_gain():
    # 80 uA across a zero at 12 ps, 50 uA DC currents far out
    errors = [-4e-9, -0.2e-9, -10e-12, 30e-12, 0.2e-9, 4e-9]
    slope, zero = 80e-6, 12e-12
    near = lambda error: -slope * (error - zero)
    row = [near(-0.2e-9) + 50e-6 * 3.8e-9, near(-0.2e-9), near(-10e-12), near(30e-12), near(0.2e-9),
           near(0.2e-9) - 50e-6 * 3.8e-9]
    found = table_parameters({"vc": [0.5], "error": errors, "locked": [row], "acquire": [[2 * q for q in row]]})
    assert found.pump_slope(False, 0.5) == pytest.approx(80e-6)
    assert found.pump_slope(True, 0.5) == pytest.approx(160e-6)
    assert found.pump_zero(0.5) == pytest.approx(12e-12)
    assert found.pump_zero(0.5, True) == pytest.approx(12e-12)
    assert found.currents(False, 0.5) == pytest.approx((50e-6, 50e-6))
    assert found.pump_charge(-5e-9, vc=0.5) == pytest.approx(row[0] + 50e-6 * 1e-9)
    assert found.pump_charge(5e-9, vc=0.5) == pytest.approx(row[-1] - 50e-6 * 1e-9)
    vc = model.lock_point(found, 1)
    assert found.delay(vc, 1) == pytest.approx(PERIOD + zero, rel=1e-12)
    assert model.loop_gain(found, 1) == pytest.approx(GAIN * 80e-6 / 5e-12)
    assert model.loop_gain(found, 1, gear=True) == pytest.approx(2 * GAIN * 80e-6 / 5e-12)


def test_table_rows_are_taken_between_vc_points():
    table = straight_table(vc=(0.3, 0.9))
    table["locked"] = [[2 * q for q in table["locked"][0]], table["locked"][1]]
    found = table_parameters(table)
    low, high = found.currents(False, 0.3)[0], found.currents(False, 0.9)[0]
    assert low == pytest.approx(100e-6) and high == pytest.approx(50e-6)
    assert found.currents(False, 0.6)[0] == pytest.approx(75e-6)
    assert found.currents(False, 1.0)[0] == pytest.approx(50e-6)


@pytest.mark.parametrize("change", [
    lambda table: table.update(error=table["error"][::-1]),
    lambda table: table.update(locked=table["locked"][:1]),
    lambda table: table.update(acquire=[row[:-1] for row in table["acquire"]]),
    lambda table: table.update(locked=[[-q for q in row] for row in table["locked"]]),
    lambda table: table.update(vc="0.5"),
    lambda table: table.update(error=[math.nan] + table["error"][1:]),
    lambda table: table.pop("acquire"),
    lambda table: table.update(extra=1),
])
def test_garbled_tables_fail(change):
    table = straight_table()
    change(table)
    with pytest.raises(ValueError):
        table_parameters(table)


def test_a_locked_gear_table_serves_that_gear_alone():
    table = straight_table(52e-6, 48e-6, offset=12e-12)
    both = table_parameters(table, static_offset=12e-12)
    del table["acquire"]
    locked = both.charge.locked_only(table)
    alone = table_parameters({**table, "acquire": table["locked"]}, static_offset=12e-12)
    alone = dataclasses.replace(alone, charge=locked)
    assert model.step_response(alone, 60e-12, 10, band=1) == pytest.approx(
        model.step_response(both, 60e-12, 10, band=1), abs=1e-15)
    assert alone.currents(False, 0.5) == pytest.approx((52e-6, 48e-6))
    assert "acquire" not in locked.to_mapping()
    with pytest.raises(ValueError):
        alone.currents(True, 0.5)
    with pytest.raises(ValueError):
        model.loop_gain(alone, 1, gear=True)


@pytest.mark.parametrize("change", [
    lambda table: table.update(acquire=table["locked"]),
    lambda table: table.pop("locked"),
    lambda table: table.update(locked=[[-q for q in row] for row in table["locked"]]),
])
def test_garbled_locked_gear_tables_fail(change):
    table = straight_table()
    del table["acquire"]
    change(table)
    with pytest.raises(ValueError):
        model.ChargeTable.locked_only(table)


def test_a_row_that_crosses_zero_twice_fails():
    table = straight_table()
    table["locked"] = [[1e-13, -1e-13, 1e-13, -1e-13, 1e-13, -1e-13, -2e-13][:len(table["error"])]] * 2
    found = table_parameters(table)
    with pytest.raises(ValueError):
        found.pump_slope(False, 0.5)


def test_table_and_gear_ratio_together_fail():
    entries = mapping()
    entries["charge"] = straight_table()
    with pytest.raises(ValueError):
        model.Parameters.from_mapping(entries)
    del entries["charge"], entries["gear_ratio"]
    with pytest.raises(ValueError):
        model.Parameters.from_mapping(entries)


def test_tables_round_trip():
    found = table_parameters(straight_table())
    again = model.Parameters.from_mapping(found.to_mapping())
    assert again.charge.to_mapping() == found.charge.to_mapping()


def early_loop(guard_time, early=1e-9):
    """A loop in band 1 whose 128th edge comes early by early, so each pair's UP pulse lasts that long."""
    found = parameters(guard_time=guard_time, bands=[line(8e-9)] * 4)
    vc = found.bands[1].solve(PERIOD - early)
    return found, model.Loop(found, vc=vc, band=1, pump_sign=0)


@pytest.mark.parametrize("guard_time, trips", [(0.7e-9, 2), (1.3e-9, 0)])
def test_guard_trips_once_per_rise_of_cp_en(guard_time, trips):
    _, loop = early_loop(guard_time)
    for enabled in [True] * 5 + [False] + [True] * 5:
        loop.period(1, False, False, enabled, False)
    assert loop.guard_trips == trips


def test_guard_trip_holds_the_pump_after_the_trip():
    _, loop = early_loop(0.7e-9)
    loop.pump_sign = 1
    for _ in range(3):
        loop.period(1, False, False, True, False)
    held = loop.vc
    for _ in range(3):
        loop.period(1, False, False, True, False)
    assert loop.guard_trips == 1 and loop.vc == held


def test_cold_start_counts_guard_trips():
    short = model.lock_time(parameters(guard_time=0.05e-9), duration=3e-6)
    long = model.lock_time(parameters(guard_time=7.9e-9), duration=3e-6)
    assert short.guard_trips > 0
    assert long.guard_trips == 0
    assert model.cold_start(parameters(guard_time=0.05e-9), duration=3e-6).guard_trips == short.guard_trips


def test_loop_without_a_guard_time_fails():
    found = model.Parameters(**{name: value for name, value in parameters().__dict__.items() if name != "guard_time"})
    with pytest.raises(ValueError):
        model.Loop(found)


@pytest.mark.parametrize("corner, guard_time", [("tt", 5.3e-9), ("ss", 7.1e-9), ("ff", 3.8e-9)])
def test_cases_carry_the_generator_guard(corner, guard_time):
    assert case(corner).guard_time == pytest.approx(guard_time)
    assert "UP guard time 5.3/7.1/3.8 ns" in case(corner).source


def start_loop(shares, early=1e-9):
    """A loop on a table in band 1, its 128th edge early by early, after one period of preset and the
    first launch, whose pair completes in the next period."""
    found = table_parameters(straight_table(), bands=[line(8e-9)] * 4, start_share=shares)
    loop = model.Loop(found, vc=found.bands[1].solve(PERIOD - early), band=1)
    loop.period(1, True, False, False, True)
    loop.vc = found.bands[1].solve(PERIOD - early)
    loop.period(1, False, False, True, False, gear=True)
    return found, loop


def moves(loop, periods):
    found = []
    for _ in range(periods):
        before = loop.vc
        loop.period(1, False, False, True, False, gear=True)
        found.append(loop.vc - before)
    return found


def test_start_shares_scale_the_first_pairs_after_a_preset():
    plain = moves(start_loop(())[1], 3)
    scaled = moves(start_loop((0.5, -0.25))[1], 3)
    assert plain[0] > 1e-3
    assert scaled[0] == pytest.approx(0.5 * plain[0], rel=1e-6)
    assert scaled[1] < 0
    # the third pair takes its whole table charge, at its own error
    _, loop = start_loop((0.5, -0.25))
    moves(loop, 2)
    error = loop.error
    expected = loop.parameters.pump_charge(error, True, loop.vc) / loop.parameters.capacitance
    assert moves(loop, 1)[0] == pytest.approx(expected, rel=1e-6)


def test_start_shares_start_again_at_each_preset():
    _, loop = start_loop((0.0,))
    assert moves(loop, 2)[0] == 0 and loop.vc > 0.31
    loop.period(1, True, False, False, True)
    loop.vc = 0.32
    loop.period(1, False, False, True, False, gear=True)
    assert moves(loop, 2)[0] == 0


def test_start_shares_round_trip_and_garbled_shares_fail():
    found = table_parameters(straight_table(), start_share=[0.9, 0.5])
    assert model.Parameters.from_mapping(found.to_mapping()).start_share == (0.9, 0.5)
    for garbled in ("0.5", [0.5, "x"], [float("nan")], [[0.5]]):
        with pytest.raises(ValueError):
            table_parameters(straight_table(), start_share=garbled)
