import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import block_runs, core_decks, line_decks, measure, model, ngspice, pump_decks  # noqa: E402
from modulophase.block_runs import early_window  # noqa: E402
from modulophase.cycles_decks import (LARGE_STEP, LINE_STEPPING, LOCKED_PERIODS,  # noqa: E402
                                      PERIODS, SMALL_PERIODS, SMALL_STEP, STEPS, band_search, core_periods,
                                      large_step_points)
from modulophase.line_decks import CORNER, LAPS, LOG, PERIOD, TAPS  # noqa: E402

# the feedback and reference paths from the line to the PFD take well under this
PATH_REACH = 1e-9
# block decks of this run at once
WORKERS = 3
SOURCE = ("laps, power_mw, the codes and the transistor errors come from the whole core on schematic transistors "
          "(dll_core, corner {corner}); the model errors come from the phase-domain model "
          "(modulophase/model.py, period_steps) on parameters that this run measured from schematic block "
          "simulations at corner {corner}: the detector's early threshold, the chosen band's curve from the "
          "controller's band trials and the near-lock line decks (other bands not measured), the pump at the lock "
          "(its charge a pair from its measured table in the LOCKED gear), the vc node's capacitance; "
          "correction_pct is the transistors' own on the small step, step_error_pct the worse of the two steps, "
          "each response taken from its own first error")


def trials(search):
    """The detector's early threshold, then the controller's band trials on it: the threshold, the chosen band
    and each trial's point by band."""
    window = early_window()
    return (window, *band_search(search, window))


def minutes_by_part():
    """Transient minutes of this bench's runs by part, from each run's log (ngspice.statistics)."""
    parts = {"lines": ("line_",), "detector": ("window",), "pump": ("static", "mismatch", "missing", "charge_table"),
             "vc_node": ("loop_cap", "capacitance"), "core_start": ("loop_start", "counter_bias"),
             "core_thermal": ("cycles_thermal",), "core": ("cycles",)}
    found = {part: 0.0 for part in parts}
    for name, _, seconds in block_runs.run_table():
        part = next((part for part, prefixes in parts.items() if name.startswith(prefixes)), None)
        if part is None:
            raise ValueError(f"run {name} belongs to no part of the bench")
        found[part] += seconds / 60
    return found


def main():
    figures = {}
    vdd = pump_decks.vdd()
    # the cycles run at ff is among CI's longest, so its block decks that wait on none of each other run side
    # by side, at most three at once, while the machine still holds the other runs
    ngspice.allow(WORKERS)

    # search and preset levels, detector window
    presets = block_runs.loop_cap_run()
    levels = {"preset": presets["preset2"][0], "search": presets["search1"][0]}

    # the detector's window and the controller's band trials at the search level, beside the pump over the
    # range, read at the lock
    search = levels["search"]
    (window, band, points), (zeros, overlaps, _), currents, (missing_step, _, _, _) = ngspice.parallel([
        lambda: trials(search), pump_decks.static_points, pump_decks.mismatch, pump_decks.missing_reference])
    currents = np.array(currents)
    static = lambda vc: float(np.interp(vc, pump_decks.VC_POINTS, zeros))

    # the chosen band from the lock to the lock of the small step, each deck from a warm line: every thermal
    # node at its running rise near the lock and the lap counter's bias preset; the trials stay cold
    guess = search + (PERIOD - points[band][0][1]) / line_decks.GAIN_GUESS
    offset = static(guess)
    warm = line_decks.warm_line("line_thermal", round(guess, 4), band, LINE_STEPPING)
    line_decks.near_lock(band, points, PERIOD + offset, PERIOD + SMALL_STEP + offset, LINE_STEPPING, warm)
    curve = [(vc, delay) for vc, delay, _ in points[band]]
    low, high = measure.bracket(curve, PERIOD + offset)
    crossing = measure.level_crossing([low[0], high[0]], [low[1], high[1]], PERIOD + offset)
    offset = static(crossing)
    # the second round of near-lock decks, beside the pump's charge a pair at the first round's crossing and the
    # vc node there; the LOCKED gear alone, since the whole run and the model's periods stay in it
    _, tables, capacitance = ngspice.parallel([
        lambda: line_decks.near_lock(band, points, PERIOD + offset, PERIOD + SMALL_STEP + offset, LINE_STEPPING,
                                     warm),
        lambda: pump_decks.charge_tables((0,), (round(crossing, 4),), block_runs.TABLE_ERRORS),
        lambda: block_runs.capacitance_run(crossing - block_runs.CAPACITANCE_STEP / 2,
                                           crossing + block_runs.CAPACITANCE_STEP / 2)])
    curve = sorted((vc, delay) for vc, delay, _ in points[band])
    if os.environ.get("CYCLES_STOP") == "lines":
        # a step check of the line decks: their points alone, though the pump's table has run beside them
        for name, value in ngspice.usage().items():
            print(f"{name} = {value:.4g}")
        for vc, delay, entry in sorted(points[band], key=lambda point: point[0]):
            print(f"line point vc {vc:.4f} V: 128 tD {delay * 1e9:.5f} ns, tap 16 rises from the launch (ns) "
                  + ", ".join(f"{(rise - entry['zero']) * 1e9:.5f}" for rise in entry["tap16"]))
        print("\n".join(LOG))
        return

    mapping = {
        "period": PERIOD,
        "icp_up": float(np.interp(crossing, currents[:, 0], currents[:, 1])),
        "icp_down": float(np.interp(crossing, currents[:, 0], currents[:, 2])),
        "capacitance": capacitance,
        "reset_overlap": float(np.interp(crossing, pump_decks.VC_POINTS, overlaps)),
        "static_offset": offset,
        "window": window,
        "preset_level": levels["preset"],
        "search_level": search,
        "preset_time_constant": max(value[1] for value in presets.values()),
        "missing_reference_step": missing_step,
        "charge": model.ChargeTable.locked_only({"vc": tables[0]["vc"], "error": tables[0]["error"],
                                                 "locked": tables[0]["charge"]}),
    }

    def on_curve(curve):
        chosen = model.Curve.from_mapping({"vc": [vc for vc, _ in curve], "delay": [delay for _, delay in curve]},
                                          band)
        # only the chosen band is measured beyond its trial; the step runs in it alone
        bands = tuple(chosen if index == band else None for index in range(line_decks.BANDS))
        return model.Parameters(bands=bands, source=SOURCE.format(corner=CORNER), **mapping)

    # the model's periods must stay on the measured curve; past it, a deck beyond the large step's lock
    parameters = on_curve(curve)
    modelled = model.period_steps(parameters, band, STEPS)
    if not measure.inside_curve(modelled + PERIOD + np.array(STEPS), [delay for _, delay in curve]):
        large_step_points(band, points, PERIOD + offset + SMALL_STEP + LARGE_STEP, warm)
        curve = sorted((vc, delay) for vc, delay, _ in points[band])
        parameters = on_curve(curve)
        modelled = model.period_steps(parameters, band, STEPS)
        if not measure.inside_curve(modelled + PERIOD + np.array(STEPS), [delay for _, delay in curve]):
            raise ValueError("the model's periods leave the measured curve")
    lock = model.lock_point(parameters, band)
    block_minutes = ngspice.usage()["bench_cpu_minutes"]

    # the whole deck from the model's lock, the reference period stepped twice
    wave, start, rises = core_periods(band, lock)
    time = wave["time"]
    first = rises[0]
    references = core_decks.edges(time, wave["reference"], first)
    feedbacks = core_decks.edges(time, wave["feedback"], first)
    paired, errors = measure.pair_edges(references, feedbacks, end=time[-1])
    if errors.size != PERIODS:
        raise ValueError(f"{errors.size} paired edges, not {PERIODS}")
    launches = core_decks.edges(time, wave["launch"], first - PERIOD / 4)
    if launches.size < PERIODS + 1:
        raise ValueError(f"{launches.size} launches, not {PERIODS + 1}")
    launches = launches[:PERIODS + 1]
    if np.any(np.abs(np.diff(launches) - np.diff(rises)) > PERIOD / 8):
        raise ValueError("the launches do not follow the stepped reference")
    taps = [core_decks.edges(time, wave[f"tap{k}"], first) for k in range(1, TAPS + 1)]
    laps = measure.lap_counts(launches, taps[TAPS - 1], 8 * PERIOD / 128)
    supplies = [(wave["supply_vcc"], float(os.environ.get("SIGNOFF_VCC", "2.5"))),
                (wave["supply_vdd"], float(os.environ.get("SIGNOFF_VDD", "1.2")))]
    power = measure.supply_power(time, supplies, paired[0] - PERIOD, paired[LOCKED_PERIODS + SMALL_PERIODS - 1])

    # the selector's codes over the last locked period, and the 128th edge's offset at its end
    locked = LOCKED_PERIODS - 1
    codes = measure.code_edges(launches[locked], launches[locked + 1], taps)
    dnl, inl = measure.dnl_inl(codes)
    split = measure.offset_split(codes[-2], launches[locked + 1],
                                 measure.crossings(time, wave["fb"], vdd / 2, +1),
                                 measure.crossings(time, wave["ref"], vdd / 2, +1), PATH_REACH)
    vc_locked = float(np.interp(launches[locked], time, wave["vc"]))
    pump_zero = static(vc_locked)

    # the model on the same periods, from its lock
    small = slice(LOCKED_PERIODS, LOCKED_PERIODS + SMALL_PERIODS)
    large = slice(LOCKED_PERIODS + SMALL_PERIODS, PERIODS)
    small_difference, small_period = measure.step_difference(errors[small], modelled[small], SMALL_STEP)
    large_difference, large_period = measure.step_difference(errors[large], modelled[large], LARGE_STEP)
    points_count, seconds = ngspice.statistics("cycles")
    # the core deck's minutes by its parts, shared by the time points that each part took
    bounds = [time[0], rises[0], rises[LOCKED_PERIODS], rises[LOCKED_PERIODS + SMALL_PERIODS], time[-1]]
    core_parts = dict(zip(("start", "warm", "small", "large"), measure.part_minutes(time, bounds, seconds / 60)))
    core_points = dict(zip(("start", "warm", "small", "large"), measure.part_minutes(time, bounds, time.size)))
    folder = ngspice.work_folder("cycles")
    np.savetxt(folder / "errors.txt", np.column_stack([paired, errors, modelled]),
               header="reference edge (s), transistor error (s), model error (s)")
    np.savetxt(folder / "codes.txt", codes, header="edges of codes 1 to 127, 0 and 1 of the next launch (s)")

    figures["laps"] = measure.worst_count(laps, LAPS)
    figures["correction_pct"] = 100 * measure.correction_share(errors[small], -SMALL_STEP)
    figures["step_error_pct"] = 100 * measure.worst([small_difference, large_difference])
    figures["power_mw"] = power * 1e3
    figures["small_step_error_pct"] = 100 * small_difference
    figures["small_step_error_period"] = small_period
    figures["large_step_error_pct"] = 100 * large_difference
    figures["large_step_error_period"] = large_period
    figures["large_correction_pct"] = 100 * measure.correction_share(errors[large], -LARGE_STEP)
    figures["model_correction_pct"] = 100 * measure.correction_share(modelled[small], -SMALL_STEP)
    figures["model_large_correction_pct"] = 100 * measure.correction_share(modelled[large], -LARGE_STEP)
    figures["warm_change_ps"] = (errors[LOCKED_PERIODS - 1] - errors[LOCKED_PERIODS - 2]) * 1e12
    figures["warm_periods"] = LOCKED_PERIODS
    # the largest change a period over the periods at T after the first two, whose launches follow the idle line
    figures["warm_change_max_ps"] = measure.worst(np.diff(errors[2:LOCKED_PERIODS])) * 1e12
    figures["thermal_rise_max_k"] = float(np.max(wave["thermal_rises"]))
    figures["thermal_rise_mean_k"] = float(np.mean(wave["thermal_rises"]))
    figures["small_step_ps"] = SMALL_STEP * 1e12
    figures["large_step_ps"] = LARGE_STEP * 1e12
    figures["code_dnl_lsb"] = dnl
    figures["code_inl_lsb"] = inl
    figures["code_step_0_to_1_ps"] = (codes[-1] - codes[-2]) * 1e12
    figures["code_step_127_to_0_ps"] = (codes[-2] - codes[-3]) * 1e12
    figures["code_lsb_ps"] = (codes[-1] - codes[0]) / 128 * 1e12
    figures["offset_s_ps"] = split["offset"] * 1e12
    figures["pump_zero_ps"] = pump_zero * 1e12
    figures["path_difference_ps"] = split["path_difference"] * 1e12
    figures["feedback_path_ps"] = split["feedback_path"] * 1e12
    figures["reference_path_ps"] = split["reference_path"] * 1e12
    figures["pfd_error_ps"] = split["pfd_error"] * 1e12
    figures["offset_residual_ps"] = (split["offset"] - (pump_zero - split["path_difference"])) * 1e12
    figures["band"] = band
    figures["lock_vc_v"] = lock
    figures["vc_preset_v"] = start
    figures["vc_locked_v"] = vc_locked
    figures["vc_end_v"] = float(wave["vc"][-1])
    for index, (measured, predicted) in enumerate(zip(errors, modelled)):
        figures[f"error{index}_ps"] = measured * 1e12
        figures[f"model_error{index}_ps"] = predicted * 1e12
    for index, count in enumerate(laps):
        figures[f"laps{index}"] = count
    figures["line_gain_ns_per_v"] = parameters.gain(lock, band) * 1e9
    figures["loop_gain_beta"] = model.loop_gain(parameters, band)
    for number, (vc, delay) in enumerate(curve):
        figures[f"curve{number}_vc_v"] = vc
        figures[f"curve{number}_delay128_ns"] = delay * 1e9
    figures["search_level_v"] = search
    figures["window_early_ps"] = window * 1e12
    figures["icp_up_ua"] = parameters.icp_up * 1e6
    figures["icp_down_ua"] = parameters.icp_down * 1e6
    figures["capacitance_pf"] = parameters.capacitance * 1e12
    figures["reset_overlap_ps"] = parameters.reset_overlap * 1e12
    figures["static_offset_ps"] = parameters.static_offset * 1e12
    figures["block_cpu_minutes"] = block_minutes
    for part, minutes in minutes_by_part().items():
        figures[f"transient_minutes_{part}"] = minutes
    for part, minutes in core_parts.items():
        figures[f"core_deck_minutes_{part}"] = minutes
        figures[f"core_deck_rows_{part}"] = core_points[part]
    figures["core_points"] = points_count
    figures["ms_per_point"] = seconds / points_count * 1e3
    figures["points_per_period"] = points_count / ((time[-1] - time[0]) / PERIOD)
    usage = ngspice.usage()
    figures["cpu_minutes"] = usage["bench_cpu_minutes"]
    figures["memory_mb"] = usage["bench_memory_mb"]

    table = [f"{name}: {count} points, {seconds / 60:.2f} transient minutes"
             for name, count, seconds in block_runs.run_table()]
    (Path(os.environ.get("SIGNOFF_DIR", "build/benches")) / "cycles_runs.log").write_text("\n".join(LOG + table) + "\n")
    print(f"source: {SOURCE.format(corner=CORNER)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    ngspice.bench_main("cycles", main, LOG)
