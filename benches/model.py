import importlib
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from modulophase import measure, model, ngspice, pump_decks  # noqa: E402
from modulophase.line_decks import LOCK_VC_LIMIT, LOG, line_deck  # noqa: E402

PERIOD = 8e-9
TAPS = 16
LAPS = 8
BANDS = 4
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
# the loop capacitor, capacitance, detector and settling decks: the error control sets the step under a ceiling;
# on the coarse detector deck at tt half the tolerance moved no flag edge by more than 0.1 ps
TOLERANCE = 0.3
SLOW_CEILING = 100e-12
DETECTOR_CEILING = 50e-12
CAPACITANCE_STEP = 0.05
SINGLE_SPAN = 1e-3
# the model's charge tables: vc at the search level and the lock, 128th edge errors from 3 ns early to 4 ns
# late and small ones for the slope at the zero
TABLE_ERRORS = tuple(sign * value * 1e-12 for value in (1000, 200, 50, 25, 10) for sign in (-1, 1)) + (-3e-9, 4e-9)
# two table points closer than this are one
TABLE_VC_SPAN = 0.02
SOURCE = ("phase-domain model (modulophase/model.py) on parameters that this run measured from schematic "
          "block simulations at corner {corner}: line (loaded as in the core), pump and PFD, loop_cap, lock "
          "detector; bands other than the chosen one are measured at the search level only and held flat; the "
          "pump's charge a pair is its measured table in both gears at the search level and the lock vc, held "
          "beyond them")
# near-lock decks after the preset-level one; the first always runs, the others until two points bracket the lock
LOCK_ATTEMPTS = 3
# the fastest band last, since a launch that dies before lap 8 leaves the lap counter at c = 7
SEARCH_ORDER = [3, 2, 1, 0]
# a point that lands on the lock gets a partner this far to the other side, for the gain there
PARTNER_STEP = 0.01


def vc_loads(vc_net="vc"):
    """What the core hangs on vc besides the loop capacitor: the idle pump, vtoi's gate and the wire."""
    return "\n".join([f"xpump idle idle cp_en idle {vc_net} vdd 0 charge_pump",
                      f"xvtoi {vc_net} i_main i_skip vcc vdd 0 vtoi",
                      f"xwire_vc {vc_net} 0 cparasitic c=5f",
                      pump_decks.control("idle", [(0.0, 0)]), pump_decks.control("cp_en", [(0.0, 0)])])


def loop_cap_run():
    """Preset from 0 V, then search, then preset again, with the core's loads on vc."""
    steps = ((2e-9, "preset"), (152e-9, "search"), (302e-9, "preset"))
    end = 452e-9
    points = {name: [] for name in ("preset", "search")}
    for index, (start, name) in enumerate(steps):
        stop = steps[index + 1][0] if index + 1 < len(steps) else end + 1e-9
        points[name] += [(start, 1), (stop, 0)]
    body = [pump_decks.supplies(), vc_loads(),
            pump_decks.control("preset", points["preset"]), pump_decks.control("search", points["search"]),
            "xcap vc preset search vdd 0 loop_cap",
            ".ic v(vc)=0",
            ngspice.stepping(TOLERANCE, SLOW_CEILING, end, first=10e-12, uic=False)]
    run = ngspice.run("loop_cap", "\n".join(body), ["v(vc)"])
    time, vc = run["time"], run["v(vc)"]
    found = {}
    for index, (start, name) in enumerate(steps):
        stop = steps[index + 1][0] if index + 1 < len(steps) else end
        level = float(np.interp(stop - 1e-9, time, vc))
        found[f"{name}{index}"] = (level, measure.settling_time_constant(time, vc, start, stop, level))
    LOG.append("loop_cap: " + ", ".join(f"{name} {level:.4f} V (time constant {constant * 1e9:.2f} ns)"
                                        for name, (level, constant) in found.items()))
    return found


def capacitance_run(low, high):
    """Charge that moves vc from low to high through a kit resistor, with the core's loads on vc."""
    step, end = 2e-9, 80e-9
    body = [pump_decks.supplies(), vc_loads(),
            pump_decks.control("preset", [(0.0, 0)]), pump_decks.control("search", [(0.0, 0)]),
            "xcap vc preset search vdd 0 loop_cap",
            f"vstep feed 0 pwl(0 {low:.4f} {step:.4e} {low:.4f} {step + 50e-12:.4e} {high:.4f})",
            "xfeed feed vc 0 rppd w=1u l=4u",
            ngspice.stepping(TOLERANCE, SLOW_CEILING, end, first=10e-12, uic=False)]
    run = ngspice.run("capacitance", "\n".join(body), ["v(vc)", "i(vstep)"])
    return measure.step_capacitance(run["time"], -run["i(vstep)"], run["v(vc)"], step - 1e-9, end)


def detector_run(name, offsets):
    """Lock detector flags for one ref and fb pair a period at each offset (fb minus ref), flag_clr between.

    ref and fb come through the core's converters from CML edges and also load the PFD, as in the core."""
    first, read, clear = 2e-9, 3.5e-9, 4e-9
    references = [first + index * PERIOD for index in range(len(offsets))]
    feedbacks = [reference + offset for reference, offset in zip(references, offsets)]
    clears = [(0.0, 1), (1e-9, 0)] + [point for reference in references
                                      for point in ((reference - first + clear, 1), (reference - first + clear + 1e-9, 0))]
    end = references[-1] + read + 0.1e-9
    body = [pump_decks.supplies(), pump_decks.control("flag_clr", clears), pump_decks.control("cp_en", [(0.0, 0)]),
            pump_decks.control("line_reset", [(0.0, 1)]), pump_decks.control("arm", [(0.0, 0)]),
            pump_decks.cml("ref", references), pump_decks.cml("fb", feedbacks),
            "xrefc ref_p ref_n ref vcc vdd 0 cml2cmos",
            "xfbc fb_p fb_n fb vcc vdd 0 cml2cmos",
            "xpfd ref fb arm cp_en line_reset up dn vdd 0 pfd",
            "xdetector ref fb flag_clr early late ref_seen fb_seen vdd 0 lock_detector"]
    body += [f"xwire_{net} {net} 0 cparasitic c=5f" for net in ("ref", "fb", "up", "dn")]
    body.append(ngspice.stepping(TOLERANCE, DETECTOR_CEILING, end, first=5e-12, uic=False))
    run = ngspice.run(name, "\n".join(body), ["v(early)", "v(late)", "v(ref_seen)", "v(fb_seen)"])
    time = run["time"]
    level = pump_decks.vdd() / 2
    found = []
    for reference, offset in zip(references, offsets):
        instant = reference - first + read
        seen = [measure.high_at(time, run[f"v({flag})"], instant, level) for flag in ("ref_seen", "fb_seen")]
        if not all(seen):
            raise ValueError(f"offset {offset * 1e12:.1f} ps: the detector did not see both edges")
        found.append(tuple(measure.high_at(time, run[f"v({flag})"], instant, level) for flag in ("early", "late")))
    return found


def window():
    """Early and late thresholds of the lock detector: a coarse sweep, then a finer one inside each bracket."""
    coarse = [20e-12, 40e-12, 60e-12, 80e-12, 110e-12, 150e-12, 200e-12, 300e-12, 450e-12]
    signed = [-offset for offset in coarse] + [0.0] + coarse
    flags = detector_run("window_coarse", signed)
    found = {}
    for side, sign, column in (("early", -1, 0), ("late", 1, 1)):
        found[side] = [(abs(offset), flag[column]) for offset, flag in zip(signed, flags) if sign * offset >= 0]
        if any(flag[1 - column] for offset, flag in zip(signed, flags) if sign * offset > 0):
            raise ValueError(f"the {'late' if side == 'early' else 'early'} flag set on the {side} side")
    fine = []
    for side, sign in (("early", -1), ("late", 1)):
        try:
            threshold = measure.flag_threshold(*zip(*found[side]))
        except ValueError as failure:
            raise ValueError(f"lock detector {side} flag over 0 to {coarse[-1] * 1e12:.0f} ps: {failure}") from None
        fine += [sign * (threshold + step) for step in (-5e-12, 0.0, 5e-12)]
    flags = detector_run("window_fine", fine)
    for offset, flag in zip(fine, flags):
        side, column = ("early", 0) if offset < 0 else ("late", 1)
        found[side].append((abs(offset), flag[column]))
    thresholds = {side: measure.flag_threshold(*zip(*sorted(set(points)))) for side, points in found.items()}
    LOG.append(f"lock detector window: early {thresholds['early'] * 1e12:.1f} ps, late {thresholds['late'] * 1e12:.1f} ps")
    return thresholds


def searched_band(search, window_found):
    """Every band's 128 tD at the search level in one deck and the band that the search keeps; returns the
    points by band, the band, and the deck's points and CPU seconds."""
    points = {band: [] for band in range(BANDS)}
    found, count, seconds = line_deck("line_search", search, SEARCH_ORDER)
    for entry in found:
        points[entry["band"]].append((search, entry["edge128"], entry))
    at_search = [points[band][0][1] for band in range(BANDS)]
    whole = [points[band][0][2]["laps"] >= LAPS for band in range(BANDS)]
    band = measure.search_band(at_search, PERIOD, min(window_found.values()), whole)
    if band is None:
        raise ValueError(f"no band is early at the search level: 128 tD {np.round(np.array(at_search) * 1e9, 4)} ns")
    return points, band, count, seconds


def line_points(levels, window_found):
    """128 tD of every band at the search level, then of the chosen band at the preset level and around
    the lock crossing; returns the points by band, the chosen band and the deck log."""
    search, preset = levels["search"], levels["preset"]
    points, band, count, seconds = searched_band(search, window_found)
    decks = [("line_search", search, SEARCH_ORDER, count, seconds)]
    for attempt in range(LOCK_ATTEMPTS + 1):
        curve = [(vc, delay) for vc, delay, _ in points[band]]
        if attempt == 0:
            name, vc = "line_preset", preset
        elif attempt > 1 and measure.bracket(curve, PERIOD):
            break
        else:
            name = f"line_lock{attempt}"
            vc = round(measure.secant(curve, PERIOD, preset, LOCK_VC_LIMIT), 4)
            nearest = min(curve, key=lambda point: abs(point[0] - vc))
            if abs(nearest[0] - vc) < PARTNER_STEP / 2:
                vc = round(nearest[0] + (PARTNER_STEP if nearest[1] < PERIOD else -PARTNER_STEP), 4)
        found, count, seconds = line_deck(name, vc, [band])
        decks.append((name, vc, [band], count, seconds))
        if found[0]["laps"] < LAPS:
            raise ValueError(f"{name}: the launch in the chosen band {band} at {vc:.4f} V made {found[0]['laps']} "
                             f"laps at tap 16, so the loop has no 128th edge there")
        points[band].append((vc, found[0]["edge128"], found[0]))
        points[band].sort(key=lambda point: point[0])
    curve = [(vc, delay) for vc, delay, _ in points[band]]
    if not measure.bracket(curve, PERIOD):
        raise ValueError(f"band {band}: no two points bracket the lock after {LOCK_ATTEMPTS} tries")
    return points, band, decks


def main():
    figures = {}

    # loop capacitor presets
    presets = loop_cap_run()
    levels = {"preset": presets["preset2"][0], "search": presets["search1"][0]}
    time_constant = max(value[1] for value in presets.values())

    # lock detector window
    window_found = window()

    # line: every band at the search level, the chosen band from the preset level to the lock
    points, band, decks = line_points(levels, window_found)
    lock_curve = [(vc, delay) for vc, delay, _ in points[band]]
    low, high = measure.bracket(lock_curve, PERIOD)
    lock_vc = measure.level_crossing([low[0], high[0]], [low[1], high[1]], PERIOD)

    # pump at the lock point, and its charge a pair in both gears
    tables = pump_decks.charge_tables(pump_decks.GEARS, table_points(levels["search"], lock_vc), TABLE_ERRORS)
    zeros, overlaps, _ = pump_decks.static_points()
    currents = pump_decks.mismatch()
    step, guard, _, _ = pump_decks.missing_reference()
    static_offset = float(np.interp(lock_vc, pump_decks.VC_POINTS, zeros))
    reset_overlap = float(np.interp(lock_vc, pump_decks.VC_POINTS, overlaps))
    icp_up = float(np.interp(lock_vc, [row[0] for row in currents], [row[1] for row in currents]))
    icp_down = float(np.interp(lock_vc, [row[0] for row in currents], [row[2] for row in currents]))

    # vc node capacitance at the lock point
    capacitance = capacitance_run(lock_vc - CAPACITANCE_STEP / 2, lock_vc + CAPACITANCE_STEP / 2)

    mapping = {
        "period": PERIOD,
        "bands": band_curves(points, levels["search"]),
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
        "charge": {"vc": tables[0]["vc"], "error": tables[0]["error"], "locked": tables[0]["charge"],
                   "acquire": tables[1]["charge"]},
        "source": SOURCE.format(corner=CORNER),
    }
    parameters = model.Parameters.from_mapping(mapping)
    locked = model.lock_time(parameters)
    chosen = model.chosen_band(parameters)
    if chosen != band:
        raise ValueError(f"the model's band search picks band {chosen}, the bench measured band {band}")

    figures["lock_time_ns"] = locked.time * 1e9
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
    figures["line_points"] = sum(deck[3] for deck in decks)
    figures["line_cpu_minutes"] = sum(deck[4] for deck in decks) / 60
    vce, where = ngspice.vce_figures()
    figures |= vce
    figures |= ngspice.usage()

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.json").write_text(json.dumps(parameters.to_mapping(), indent=2) + "\n")
    table = [f"{name}: {count} points, {seconds / 60:.2f} CPU minutes" for name, count, seconds in run_table()]
    (folder / "model_runs.log").write_text("\n".join(LOG + table + [where]) + "\n")
    print(f"source: {mapping['source']}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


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


def run_table():
    """Points and CPU seconds of every transient this bench ran, by run folder."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches"))
    rows = []
    for log in sorted(folder.glob("*/ngspice.log")):
        try:
            points, seconds = ngspice.statistics(log.parent.name)
        except ngspice.SimulationError:
            continue
        rows.append((log.parent.name, points, seconds))
    return rows


if __name__ == "__main__":
    # the ten periods and the settling run are left out of CI, since each takes over 30 CPU minutes a corner;
    # make cycles and make settle reach them through this bench's configuration
    BENCH = os.environ.get("MODEL_BENCH", "model")
    if BENCH not in ("model", "cycles", "settle"):
        sys.exit(f"unknown bench {BENCH}")
    SCRIPT = sys.modules[__name__] if BENCH == "model" else importlib.import_module(BENCH)
    ngspice.bench_main(BENCH, SCRIPT.main, SCRIPT.LOG)
