import os
from pathlib import Path

import numpy as np

from modulophase import measure, ngspice, pump_decks
from modulophase.line_decks import BANDS, LAPS, LOCK_VC_LIMIT, LOG, PERIOD, line_deck

# the loop capacitor, capacitance and detector decks: the error control sets the step under a ceiling;
# on the coarse detector deck at tt half the tolerance moved no flag edge by more than 0.1 ps
TOLERANCE = 0.3
SLOW_CEILING = 100e-12
DETECTOR_CEILING = 50e-12
CAPACITANCE_STEP = 0.05
# tighter than ngspice's 1e-3; against it the capacitance moved by 0.003 % at tt and ss (transmission-gate
# preset switch, hand runs), and the nmos switch's hand runs at tt, ss and ff were made with it
CAPACITANCE_RELTOL = 1e-4
# the model's charge tables: vc at the search level and the lock, 128th edge errors from 3 ns early to 4 ns
# late and small ones for the slope at the zero
TABLE_ERRORS = tuple(sign * value * 1e-12 for value in (1000, 200, 50, 25, 10) for sign in (-1, 1)) + (-3e-9, 4e-9)
# near-lock decks after the preset-level one; the first always runs, the others until two points bracket the lock
LOCK_ATTEMPTS = 3
# a point that lands on the lock gets a partner this far to the other side, for the gain there
PARTNER_STEP = 0.01
# early offsets of the detector's coarse sweep, as the model bench's
EARLY_OFFSETS = [20e-12, 40e-12, 60e-12, 80e-12, 110e-12, 150e-12, 200e-12, 300e-12, 450e-12]


def vc_loads(vc_net="vc"):
    """What the core hangs on vc besides the loop capacitor: the idle pump, vtoi's gate and the wire."""
    return "\n".join([f"xpump idle idle cp_en idle preset {vc_net} vdd 0 charge_pump",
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
            f".option reltol={CAPACITANCE_RELTOL:g}",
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


def early_window():
    """The lock detector's early threshold, the only flag that the band trials read: a coarse sweep of early
    offsets, then a finer one around its bracket; the late flag must stay clear."""
    coarse = [0.0] + [-offset for offset in EARLY_OFFSETS]
    flags = detector_run("window_coarse", coarse)
    if any(late for _, late in flags):
        raise ValueError("the late flag set on the early side")
    found = [(offset, early) for offset, (early, _) in zip(coarse, flags)]
    try:
        threshold = measure.flag_threshold(*zip(*found))
    except ValueError as failure:
        raise ValueError(f"lock detector early flag over 0 to {EARLY_OFFSETS[-1] * 1e12:.0f} ps: {failure}") from None
    fine = [-(threshold + step) for step in (-5e-12, 0.0, 5e-12)]
    found += [(offset, early) for offset, (early, _) in zip(fine, detector_run("window_fine", fine))]
    threshold = measure.flag_threshold(*zip(*sorted(set(found))))
    LOG.append(f"lock detector early threshold {threshold * 1e12:.1f} ps")
    return threshold


def searched_band(search, window_of):
    """Every band's 128 tD at the search level, a deck each from the idle line as the controller's trials, and
    the band that the search keeps; returns the points by band, the band, and each deck's log entry. The decks
    run side by side where the bench allows; window_of gives the lock detector's window, and may wait for decks
    that run beside these."""
    points = {band: [] for band in range(BANDS)}
    runs = ngspice.parallel([lambda band=band: line_deck(f"line_search{band}", search, [band])
                             for band in range(BANDS)])
    window_found = window_of()
    decks = []
    for band, ((entry,), count, seconds) in enumerate(runs):
        points[band].append((search, entry["edge128"], entry))
        decks.append((f"line_search{band}", search, [band], count, seconds))
    at_search = [points[band][0][1] for band in range(BANDS)]
    whole = [points[band][0][2]["laps"] >= LAPS for band in range(BANDS)]
    band = measure.search_band(at_search, PERIOD, min(window_found.values()), whole)
    if band is None:
        raise ValueError(f"no band is early at the search level: 128 tD {np.round(np.array(at_search) * 1e9, 4)} ns")
    return points, band, decks


def line_points(levels, window_of):
    """128 tD of every band at the search level, then of the chosen band at the preset level and around
    the lock crossing; returns the points by band, the chosen band and the deck log. window_of gives the
    lock detector's window (see searched_band)."""
    search, preset = levels["search"], levels["preset"]
    points, band, decks = searched_band(search, window_of)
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


def run_table():
    """Points and transient seconds (ngspice.statistics) of every transient this bench ran, by run folder."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches"))
    rows = []
    for log in sorted(folder.glob("*/ngspice.log")):
        try:
            points, seconds = ngspice.statistics(log.parent.name)
        except ngspice.SimulationError:
            continue
        rows.append((log.parent.name, points, seconds))
    return rows
