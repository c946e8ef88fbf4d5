import re

import numpy as np
import pytest

from modulophase import model, pump_decks


def changes(points):
    found, last = [], None
    for start, level in points:
        if level != last:
            found.append((round(start * 1e9), level))
            last = level
    return found


def test_early_controls_give_the_cold_start_sequence_and_the_rearm():
    cycles = model.early_controls(1.8e-6)
    controls = pump_decks.cold_controls(cycles)
    assert changes(controls["preset"]) == [(0, 1), (150, 0), (550, 1), (650, 0)]
    assert changes(controls["gear"]) == [(0, 0), (650, 1)]
    # three early samples in a row drop cp_en for one cycle, every 300 ns from 400 ns after the entry
    assert changes(controls["cp_en"]) == [(0, 0), (650, 1), (1050, 0), (1100, 1), (1350, 0), (1400, 1),
                                          (1650, 0), (1700, 1)]
    assert pump_decks.acquire_entry(cycles) == pytest.approx(650e-9)
    assert np.array(pump_decks.enabled_spans(cycles)[:2]) == pytest.approx(np.array([[650e-9, 1050e-9], [1100e-9, 1350e-9]]))


def test_controls_that_never_enter_acquire_fail():
    with pytest.raises(ValueError):
        pump_decks.acquire_entry(model.early_controls(0.6e-6))
    with pytest.raises(ValueError):
        pump_decks.cold_controls([])


def lead_table(line):
    numbers = [float(value) for value in re.search(r"pwl\(v\(vc_read\), (.*)\)", line)[1].split(",")]
    return numbers[0::2], numbers[1::2]


def test_curve_source_gives_the_lead_in_ns_and_holds_the_ends_flat():
    vcs, leads = lead_table(pump_decks.curve_source([(0.455, 8.330e-9), (0.279, 7.342e-9), (0.41, 7.963e-9)]))
    assert vcs == pytest.approx([-0.721, 0.279, 0.41, 0.455, 1.455])
    assert leads == pytest.approx([-0.658, -0.658, -0.037, 0.330, 0.330])


@pytest.mark.parametrize("curve", [[(0.3, 7e-9)], [(0.3, 7e-9), (0.3, 7.5e-9)], []])
def test_curve_source_refuses_a_curve_of_one_level(curve):
    with pytest.raises(ValueError):
        pump_decks.curve_source(curve)


def test_edge_grid_covers_the_leads_on_each_reference():
    text = pump_decks.edge_grid([100e-9, 108e-9], [(0.3, 7.4e-9), (0.45, 8.3e-9)])
    corners = np.array([float(value) for value in re.findall(r"(\S+e-\d+) [01]", text)])
    first, second = corners[corners < 104e-9], corners[corners > 104e-9]
    assert first[0] == pytest.approx(100e-9 - 0.6e-9 - pump_decks.COLD_GRID_MARGIN)
    assert first[-1] >= 100e-9 + 0.3e-9 + pump_decks.COLD_GRID_MARGIN - pump_decks.COLD_GRID
    assert np.diff(first) == pytest.approx(np.full(first.size - 1, pump_decks.COLD_GRID))
    assert second[0] - first[0] == pytest.approx(8e-9)


def test_grid_span_holds_the_late_end_to_the_pumps_reach():
    low, high = pump_decks.grid_span([(0.3, 6.5e-9), (0.45, 8.0e-9), (0.7, 10.1e-9)])
    assert low == pytest.approx(-1.5e-9 - pump_decks.COLD_GRID_MARGIN)
    assert high == pytest.approx(pump_decks.COLD_GRID_LATE + pump_decks.COLD_GRID_MARGIN)
    low, high = pump_decks.grid_span([(0.3, 7.2e-9), (0.45, 8.1e-9)])
    assert (low, high) == pytest.approx((-0.8e-9 - pump_decks.COLD_GRID_MARGIN, 0.1e-9 + pump_decks.COLD_GRID_MARGIN))


def square(time, rises, width):
    """A differential that crosses zero upwards at each rise and downwards width later, 20 ps edges."""
    signal = np.full(time.size, -0.3)
    for rise in rises:
        signal = np.maximum(signal, np.clip(np.minimum(time - rise, rise + width - time) / 10e-12, -1, 1) * 0.3)
    return signal


def synthetic_run(refs, errors, current):
    time = np.arange(0.0, 0.78e-6, 5e-12)
    feedbacks = [reference + error for reference, error in zip(refs, errors)]
    flow = np.zeros(time.size)
    for reference, feedback in zip(refs, feedbacks):
        flow[(time >= min(reference, feedback)) & (time < max(reference, feedback))] = current * -np.sign(
            feedback - reference)
    vc = 0.3 + np.cumsum(flow) * 5e-12 / 1e-12
    return {"time": time, "v(ref_p)-v(ref_n)": square(time, refs, 0.5e-9),
            "v(fb_p)-v(fb_n)": square(time, feedbacks, 0.5e-9), "i(vmeter)": flow, "v(vc)": vc,
            "v(xpump.rep)": vc - 0.04}


def test_cold_figures_pair_each_edge_and_leave_out_the_rearm_gap():
    cycles = model.early_controls(0.8e-6)
    # a gap in cp_en from 700 to 750 ns, as a rearm
    cycles = [(start, outputs if not 700e-9 <= start < 750e-9 else
               model.Outputs(**{**outputs.__dict__, "cp_en": False})) for start, outputs in cycles]
    refs = [656e-9 + 8e-9 * k for k in range(14)]
    errors = [(-600 + 40 * k) * 1e-12 for k in range(14)]
    run = synthetic_run(refs, errors, 50e-6)
    figures = pump_decks.cold_figures(run, refs, 650e-9, cycles, stop=0.77e-6)
    assert figures["errors"] == pytest.approx(errors, abs=0.1e-12)
    # pairs with an edge within a ns of the gap, or their arm 5 ns before the reference inside it, are left out
    kept = [reference for reference in refs if not 698e-9 < reference < 756e-9]
    assert figures["pair_references"] == pytest.approx(kept)
    charges = [50e-6 * -error for reference, error in zip(refs, errors) if reference in kept]
    assert figures["charges"] == pytest.approx(charges, rel=0.02)
    assert figures["replica_below"] == pytest.approx([0.04] * len(kept), abs=1e-9)
    assert figures["replica_offset"] == pytest.approx(-0.04)


def test_cold_figures_fail_on_a_missing_feedback_edge():
    cycles = model.early_controls(0.8e-6)
    refs = [656e-9 + 8e-9 * k for k in range(14)]
    errors = [-300e-12] * 14
    run = synthetic_run(refs, errors, 50e-6)
    run["v(fb_p)-v(fb_n)"] = square(run["time"], [r + e for r, e in zip(refs, errors) if r != refs[5]], 0.5e-9)
    with pytest.raises(ValueError):
        pump_decks.cold_figures(run, refs, 650e-9, cycles, stop=0.77e-6)
    with pytest.raises(ValueError):
        pump_decks.cold_figures(synthetic_run(refs, errors, 50e-6), refs[:-2], 650e-9, cycles, stop=0.77e-6)


def test_cold_figures_fail_on_an_edge_off_the_grid():
    cycles = model.early_controls(0.8e-6)
    refs = [656e-9 + 8e-9 * k for k in range(14)]
    run = synthetic_run(refs, [(-600 + 40 * k) * 1e-12 for k in range(14)], 50e-6)
    on_grid = [(0.28, 7.3e-9), (0.42, 8.1e-9)]
    assert len(pump_decks.cold_figures(run, refs, 650e-9, cycles, on_grid, stop=0.77e-6)["errors"]) == 14
    # the grid starts at 500 ps early, so the first edges, 600 to 520 ps early, lie off it
    with pytest.raises(ValueError):
        pump_decks.cold_figures(run, refs, 650e-9, cycles, [(0.28, 7.5e-9), (0.42, 8.1e-9)], stop=0.77e-6)
