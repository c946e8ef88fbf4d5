import dataclasses
import json
import os
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, model, ngspice, noise_decks, pump_decks  # noqa: E402
from modulophase.block_runs import (CAPACITANCE_STEP, TABLE_ERRORS, capacitance_run, line_points,  # noqa: E402
                                    loop_cap_run, run_table, window)
from modulophase.line_decks import BANDS, LOG, PERIOD, vtoi_preset  # noqa: E402

CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
SINGLE_SPAN = 1e-3
# two table points closer than this are one
TABLE_VC_SPAN = 0.02
SOURCE = ("phase-domain model (modulophase/model.py) on parameters that this run measured from schematic "
          "block simulations at corner {corner}: line (loaded as in the core), pump and PFD, loop_cap, lock "
          "detector; bands other than the chosen one are measured at the search level only and held flat; the "
          "pump's charge a pair is its measured table in both gears at the search level and the lock vc, held "
          "beyond them, and on the first pairs after a preset the share of it that the same pairs gave in a "
          "cold-start deck of the converters, PFD, pump, loop_cap and vtoi closed through the chosen band's "
          "measured curve")
# pairs of the cold start printed one by one
COLD_PRINTED = 8
# the cold start's pairs give shares while their 128th edge is this far or further from the reference: nearer,
# the table's charge is too small to divide by
SHARE_LEAST_ERROR = 100e-12
# vc's rise over the cold start is read at this time after rst_n release
COLD_RISE_AT = 0.8e-6
# the model's runs start last in CI's run, so its decks that wait on none of each other run side by side: the
# four search decks with the window, then the cold start, the pump's decks and the jitter's
WORKERS = 6


def main():
    ngspice.allow(WORKERS)
    loop_gain = Future()
    with ThreadPoolExecutor(WORKERS) as beside:
        try:
            measured(beside, loop_gain)
        finally:
            # a failure before the loop gain is known must not leave the jitter decks waiting on it
            if not loop_gain.done():
                loop_gain.set_exception(RuntimeError("the model bench stopped before the loop gain was known"))


def measured(beside, loop_gain):
    """Every figure of the bench; decks that wait on none of each other go to beside, and the jitter's
    combination waits on loop_gain, which this sets."""
    figures = {}
    # loop capacitor presets
    presets = loop_cap_run()
    levels = {"preset": presets["preset2"][0], "search": presets["search1"][0]}
    time_constant = max(value[1] for value in presets.values())

    # line: every band at the search level, the chosen band from the preset level to the lock; the lock
    # detector's window, which the band choice waits on, runs beside the line decks
    window_job = beside.submit(window)
    points, band, decks = line_points(levels, window_job.result)
    lock_curve = [(vc, delay) for vc, delay, _ in points[band]]
    # the cold start, the longest deck, closes its loop through the chosen band's curve
    cycles = model.early_controls(pump_decks.COLD_STOP + model.CYCLE)
    cold_job = beside.submit(pump_decks.cold_start, lock_curve, cycles)
    pump_jobs = [beside.submit(call) for call in (pump_decks.static_points, pump_decks.mismatch,
                                                  pump_decks.missing_reference)]
    low, high = measure.bracket(lock_curve, PERIOD)
    lock_vc = measure.level_crossing([low[0], high[0]], [low[1], high[1]], PERIOD)
    # random jitter estimate at the measured lock, LOCKED gear: its decks need the lock and the line's gain
    # there, and the loop gain only once they have run
    curves = band_curves(points, levels["search"])
    gain = model.Curve.from_mapping(curves[band], band).gain(lock_vc)
    jitter_job = beside.submit(jitter_figures, band, lock_vc, gain, loop_gain.result)

    # pump at the lock point, its charge a pair in both gears, and the vc node's capacitance there
    tables, capacitance = ngspice.parallel([
        lambda: pump_decks.charge_tables(pump_decks.GEARS, table_points(levels["search"], lock_vc), TABLE_ERRORS),
        lambda: capacitance_run(lock_vc - CAPACITANCE_STEP / 2, lock_vc + CAPACITANCE_STEP / 2)])
    (zeros, overlaps, _), currents, (step, guard, _, _) = [job.result() for job in pump_jobs]
    window_found = window_job.result()
    cold_run = cold_job.result()
    static_offset = float(np.interp(lock_vc, pump_decks.VC_POINTS, zeros))
    reset_overlap = float(np.interp(lock_vc, pump_decks.VC_POINTS, overlaps))
    icp_up = float(np.interp(lock_vc, [row[0] for row in currents], [row[1] for row in currents]))
    icp_down = float(np.interp(lock_vc, [row[0] for row in currents], [row[2] for row in currents]))

    mapping = {
        "period": PERIOD,
        "bands": curves,
        "icp_up": icp_up,
        "icp_down": icp_down,
        "capacitance": capacitance,
        "reset_overlap": reset_overlap,
        "static_offset": static_offset,
        "window": min(window_found.values()),
        "preset_level": levels["preset"],
        "search_level": levels["search"],
        "preset_time_constant": time_constant,
        "missing_reference_step": step,
        "guard_time": guard,
        "charge": {"vc": tables[0]["vc"], "error": tables[0]["error"], "locked": tables[0]["charge"],
                   "acquire": tables[1]["charge"]},
        "source": SOURCE.format(corner=CORNER),
    }
    parameters = model.Parameters.from_mapping(mapping)
    tabled = model.lock_time(parameters)

    # the pump as a cold start leaves it: each ACQUIRE pair's charge as a share of the table's at its own
    # error and vc, up to the first pair near the reference
    cold = pump_decks.cold_figures(*cold_run, cycles, lock_curve)
    far = measure.far_lead(cold["pair_errors"], SHARE_LEAST_ERROR)
    expected = [parameters.pump_charge(error, True, vc)
                for error, vc in zip(cold["pair_errors"][:far], cold["pair_vc"][:far])]
    shares = measure.charge_shares(cold["charges"][:far], expected) if far else []
    parameters = dataclasses.replace(parameters, start_share=tuple(shares))
    cold_lock = model.settled_at(np.array(cold["references"]), np.array(cold["errors"]))
    locked = model.lock_time(parameters)
    chosen = model.chosen_band(parameters)
    if chosen != band:
        raise ValueError(f"the model's band search picks band {chosen}, the bench measured band {band}")

    figures["lock_time_ns"] = locked.time * 1e9
    figures["lock_time_table_ns"] = tabled.time * 1e9
    # a deck that does not settle by its stop gives the stop, which lies over the limit
    figures["cold_lock_ns"] = (cold_lock if np.isfinite(cold_lock) else pump_decks.COLD_STOP) * 1e9
    figures["cold_lock_settled"] = int(np.isfinite(cold_lock))
    figures["cold_replica_offset_signed_mv"] = cold["replica_offset"] * 1e3
    figures["cold_replica_offset_mv"] = abs(cold["replica_offset"]) * 1e3
    figures["cold_replica_sag_mv"] = max(cold["replica_below"][:max(far, 1)]) * 1e3
    figures["cold_vc_entry_v"] = cold["vc_entry"]
    rise = measure.nearest_value(cold["references"], cold["vc"], COLD_RISE_AT)
    figures["cold_vc_move_mv"] = (rise - cold["vc_entry"]) * 1e3
    figures[f"cold_vc_{COLD_RISE_AT * 1e9:.0f}ns_v"] = rise
    figures["cold_first_error_ps"] = cold["pair_errors"][0] * 1e12
    for number, charge in enumerate(cold["charges"][:COLD_PRINTED], 1):
        figures[f"cold_pair{number}_fc"] = charge * 1e15
    if shares:
        figures["start_share_least"] = min(shares)
    figures["start_pairs"] = len(shares)
    for number, share in enumerate(shares[:8], 1):
        figures[f"start_share_pair{number}"] = share
    figures["guard_trips"] = locked.guard_trips
    figures["locked_state_ns"] = locked.locked_at * 1e9
    figures["bandwidth_mhz"] = model.bandwidth(parameters, band) / 1e6
    figures["loop_gain_beta"] = model.loop_gain(parameters, band)
    figures["bandwidth_acquisition_mhz"] = model.bandwidth(parameters, band, gear=True) / 1e6
    figures["loop_gain_acquisition_beta"] = model.loop_gain(parameters, band, gear=True)
    lock = model.lock_point(parameters, band)
    figures["model_lock_vc_v"] = lock
    for gear, name in ((False, "locked"), (True, "acquisition")):
        up, down = parameters.currents(gear, lock)
        figures[f"charge_slope_{name}_ua"] = parameters.pump_slope(gear, lock) * 1e6
        figures[f"charge_zero_{name}_ps"] = parameters.pump_zero(lock, gear) * 1e12
        figures[f"current_up_{name}_ua"] = up * 1e6
        figures[f"current_down_{name}_ua"] = down * 1e6
    figures["gear_ratio"] = parameters.gear_factor(True, lock)
    figures["band"] = band
    figures["lock_vc_v"] = lock_vc
    figures["line_gain_ns_per_v"] = parameters.gain(lock_vc, band) * 1e9
    for index in range(BANDS):
        for vc, delay, entry in points[index]:
            if vc == levels["search"]:
                figures[f"delay128_band{index}_search_ns"] = delay * 1e9
                figures[f"laps_band{index}_search"] = entry["laps"]
    for number, (vc, delay, _) in enumerate(points[band]):
        figures[f"curve{number}_vc_v"] = vc
        figures[f"curve{number}_delay128_ns"] = delay * 1e9
    figures["icp_up_ua"] = icp_up * 1e6
    figures["icp_down_ua"] = icp_down * 1e6
    figures["capacitance_pf"] = capacitance * 1e12
    figures["reset_overlap_ps"] = reset_overlap * 1e12
    figures["static_offset_ps"] = static_offset * 1e12
    figures["window_early_ps"] = window_found["early"] * 1e12
    figures["window_late_ps"] = window_found["late"] * 1e12
    figures["preset_level_v"] = levels["preset"]
    figures["search_level_v"] = levels["search"]
    for name, (level, constant) in presets.items():
        figures[f"time_constant_{name}_ns"] = constant * 1e9
    figures["missing_reference_step_mv"] = step * 1e3
    figures["guard_ns"] = guard * 1e9
    beta = figures["loop_gain_beta"]
    loop_gain.set_result(beta)
    estimated, record, jitter_seconds = jitter_job.result()
    figures |= estimated
    figures["jitter_transient_minutes"] = jitter_seconds / 60
    jitter_source = noise_decks.SOURCE.format(corner=CORNER, code=estimated["jitter_worst_code"],
                                              cells=", ".join(map(str, noise_decks.KICKED_CELLS)),
                                              laps=noise_decks.KICK_LAPS, band=band, vc=lock_vc, beta=beta)
    figures["line_points"] = sum(deck[3] for deck in decks)
    figures["line_transient_minutes"] = sum(deck[4] for deck in decks) / 60
    vce, where = ngspice.vce_figures()
    figures |= vce
    figures |= ngspice.usage()

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.json").write_text(json.dumps(parameters.to_mapping(), indent=2) + "\n")
    table = [f"{name}: {count} points, {seconds / 60:.2f} transient minutes" for name, count, seconds in run_table()]
    (folder / "model_runs.log").write_text("\n".join(LOG + table + [where]) + "\n")
    (folder / "jitter.json").write_text(json.dumps(record | {"source": jitter_source}, default=float) + "\n")
    print(f"source: {mapping['source']}")
    print(f"source (jitter figures): {jitter_source}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def jitter_figures(band, lock_vc, gain, beta_of):
    """The jitter estimate's figures and record, and the transient seconds of its decks from their logs."""
    estimated, record = noise_decks.estimate(CORNER, band, lock_vc, gain, beta_of, vtoi_preset("jitter_preset", lock_vc))
    seconds = sum(ngspice.statistics(name)[1] for name in ("jitter_plain", *noise_decks.KICK_DECKS))
    return estimated, record, seconds


def table_points(search_level, lock_vc):
    """vc points of the charge tables: the search level and the lock, one point where they are close."""
    if abs(lock_vc - search_level) < TABLE_VC_SPAN:
        return (round(lock_vc, 4),)
    return tuple(sorted((round(search_level, 4), round(lock_vc, 4))))


def band_curves(points, search_level):
    """Each band's measured (vc, 128 tD) points as the model takes them.

    A band measured at the search level alone enters as that delay held over 1 mV, since the model takes a
    curve of two or more points and holds a curve flat beyond its ends; the search reads it at that level."""
    curves = []
    for band in range(BANDS):
        ordered = sorted((vc, delay) for vc, delay, _ in points[band])
        if len(ordered) == 1:
            if ordered[0][0] != search_level:
                raise ValueError(f"band {band} has one point, not at the search level")
            ordered.append((search_level + SINGLE_SPAN, ordered[0][1]))
        curves.append({"vc": [vc for vc, _ in ordered], "delay": [delay for _, delay in ordered]})
    return curves


if __name__ == "__main__":
    ngspice.bench_main("model", main, LOG)
