import json
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import loop  # noqa: E402
import pump  # noqa: E402
from modulophase import measure, model, ngspice  # noqa: E402

PERIOD = 8e-9
TAPS = 16
LAPS = 8
BANDS = 4
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
LINE_SETTLE = line.SETTLE
# line decks take the line bench's own step settings: on the four-band search deck at ff half the tolerance moved
# no tap 16 rise by more than 0.06 ps
# the loop capacitor, capacitance, detector and settling decks: the error control sets the step under a ceiling;
# on the coarse detector deck at tt half the tolerance moved no flag edge by more than 0.1 ps
TOLERANCE = 0.3
SLOW_CEILING = 100e-12
DETECTOR_CEILING = 50e-12
# launches in one deck are spaced so that lap 8 has left tap 16 before the band changes
LAUNCH_LEAD = 0.2e-9
SWITCH_MARGIN = 0.3e-9
# the band switches of all 30 line cells hang on one kit buffer each: band0 settles in about 5 ns, band1
# (twice the switch width) was still moving the lap time by 2 ps a lap 6 ns after its edge
BAND0_SETTLE = 10e-9
BAND_SETTLE = 20e-9
CAPACITANCE_STEP = 0.05
SINGLE_SPAN = 1e-3
# the model's charge tables: vc at the search level and the lock, 128th edge errors from 3 ns early to 4 ns
# late and small ones for the slope at the zero
TABLE_ERRORS = tuple(sign * value * 1e-12 for value in (1000, 200, 50, 25, 10) for sign in (-1, 1)) + (-3e-9, 4e-9)
# two table points closer than this are one
TABLE_VC_SPAN = 0.02
SOURCE = ("phase-domain model (modulophase/model.py) on parameters that this run measured from schematic "
          "block simulations at corner {corner}: line (loaded as in the core, 128 tD from the third of launches "
          "one period apart), pump and PFD, loop_cap, lock detector; the bands that the search visits are "
          "measured at the search level and held flat, the others, which it never reads, hold the nearest "
          "visited band's figure; the pump's charge a pair is its measured table in both gears at the search "
          "level and the lock vc, held beyond them")
# near-lock decks; each holds two points either side of its estimate, until a pair brackets the lock
LOCK_ATTEMPTS = 3
# the first pair's spread, placed from the search level at the line bench's gain guess
LOCK_SPREAD = 0.015
# the fastest band last, since a launch that dies before lap 8 leaves the lap counter at c = 7
SEARCH_ORDER = [3, 2, 1, 0]
LOCK_VC_LIMIT = 0.9
# a point that lands on the lock gets a partner this far to the other side, for the gain there
PARTNER_STEP = 0.01
LOG = []


class Launches(line.Schedule):
    """Reference edges of one line deck at one vc, one full launch per entry of bands.

    A band change waits until the band switches have settled; line_reset stays low after the settle."""

    def __init__(self, vc, bands, settle=LINE_SETTLE):
        super().__init__(bands[0], vc)
        self.settle = settle
        self.time = settle + 0.5e-9
        self.switches = []
        for index, band in enumerate(bands):
            if index:
                previous = self.launches[-1]
                delay = line.guess(previous["band"], vc)
                passed = previous["reference"] + LAUNCH_LEAD + (7 + LAPS * TAPS + 8) * delay
                wait = BAND_SETTLE if (band ^ previous["band"]) & 2 else BAND0_SETTLE
                self.switches.append((passed + SWITCH_MARGIN, band))
                self.time = passed + SWITCH_MARGIN + wait
            self.band = band
            self.launches.append({"reference": self.time, "kind": "full", "band": band, "vc": vc})
        delay = line.guess(bands[-1], vc)
        self.time += LAUNCH_LEAD + (7 + LAPS * TAPS + 2) * delay

    def levels(self):
        """The line bench's control waveforms with the band stepped at each switch and reset for this settle."""
        bands = [(0.0, self.launches[0]["band"])] + self.switches
        return super().levels() | {"line_reset": [(0.0, 1), (self.settle, 0)],
                                   "band0": [(time, band & 1) for time, band in bands],
                                   "band1": [(time, band >> 1 & 1) for time, band in bands]}


def line_deck(name, vc, bands):
    """One line deck; returns per launch its band, 128th edge against gated_main (s) and tap 16 rises."""
    schedule = Launches(vc, bands)
    text = line.deck(schedule, schedule.time, line.vtoi_preset(name, vc))
    data = line.simulated(name, text)
    points, seconds = ngspice.statistics(name)
    run = dict(zip(line.PROBES, [data[key] for key in data if key != "time"]))
    run["time"] = data["time"]
    LOG.append(f"{name}: vc {vc:.4f} V, bands {list(bands)}, {points} points, {seconds / 60:.2f} CPU minutes")
    found = []
    for entry in line.examine(run, schedule):
        if not entry["accepted"]:
            raise ValueError(f"{name}: the launch in band {entry['band']} was refused")
        rises = np.array(entry["edges"][TAPS - 1])
        record = {"band": entry["band"], "vc": vc, "zero": entry["zero"], "tap16": rises, "laps": entry["laps"],
                  "counts": entry["counts"], "whole": entry["whole"]}
        if entry["laps"] >= LAPS:
            record["edge128"] = measure.lap_edge(entry["zero"], rises)
        else:
            try:
                record["edge128"] = measure.lap_fit_edge(entry["zero"], rises)
            except ValueError:
                raise ValueError(f"{name}: the launch in band {entry['band']} at {vc:.4f} V made {entry['laps']} "
                                 f"laps at tap 16, too few to fit its 128 tD") from None
            LOG.append(f"{name}: the launch in band {entry['band']} made {entry['laps']} laps at tap 16; its 128 tD "
                       f"is the straight fit of its tap 16 rises taken to lap {LAPS}")
        LOG.append(f"{name}: band {record['band']}: {record['laps']} laps at tap 16, 128 tD "
                   f"{record['edge128'] * 1e9:.4f} ns")
        found.append(record)
    return found, points, seconds


def running_line_deck(name, band, groups, kind="running"):
    """A line deck of launches one period apart in one band, groups of (vc, launches) in turn; returns the
    record of the last launch of each group as line_deck gives them (the first group's must be the third or
    later), and the deck's points and CPU seconds."""
    if groups[0][1] <= line.RUNNING_LAUNCH or any(count < 2 for _, count in groups[1:]):
        raise ValueError(f"{name}: too few launches in a group of {groups}")
    vcs = [vc for vc, count in groups for _ in range(count)]
    entries = line.running_deck(name, band, vcs, kind)
    _, _, points, seconds = line.RUNNING[-1]
    LOG.append(line.LOG[-1] + f", {points} points, {seconds / 60:.2f} CPU minutes")
    records, index = [], -1
    for vc, count in groups:
        index += count
        entry = entries[index]
        record = {"band": band, "vc": vc, "laps": entry.get("laps", 0), "counts": entry.get("counts"),
                  "whole": entry.get("whole", False), "accepted": entry["accepted"]}
        if "delay128" in entry:
            record |= {"zero": entry["zero"], "tap16": np.array(entry["edges"][TAPS - 1]),
                       "edge128": entry["delay128"]}
        records.append(record)
    return records, points, seconds


def running_point(name, record):
    """128 tD of a record that a figure stands on; the launch must have made its laps whole."""
    if "edge128" not in record:
        raise ValueError(f"{name}: the launch in band {record['band']} at {record['vc']:.4f} V "
                         + ("was refused" if not record["accepted"] else f"made pulses per tap {record['counts']}")
                         + ", so the loop has no 128th edge there")
    return record["edge128"]


def vc_loads(vc_net="vc"):
    """What the core hangs on vc besides the loop capacitor: the idle pump, vtoi's gate and the wire."""
    return "\n".join([f"xpump idle idle cp_en idle {vc_net} vdd 0 charge_pump",
                      f"xvtoi {vc_net} i_main i_skip vcc vdd 0 vtoi",
                      f"xwire_vc {vc_net} 0 cparasitic c=5f",
                      pump.control("idle", [(0.0, 0)]), pump.control("cp_en", [(0.0, 0)])])


def loop_cap_run():
    """Preset from 0 V, then search, then preset again, with the core's loads on vc."""
    steps = ((2e-9, "preset"), (152e-9, "search"), (302e-9, "preset"))
    end = 452e-9
    points = {name: [] for name in ("preset", "search")}
    for index, (start, name) in enumerate(steps):
        stop = steps[index + 1][0] if index + 1 < len(steps) else end + 1e-9
        points[name] += [(start, 1), (stop, 0)]
    body = [pump.supplies(), vc_loads(),
            pump.control("preset", points["preset"]), pump.control("search", points["search"]),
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
    body = [pump.supplies(), vc_loads(),
            pump.control("preset", [(0.0, 0)]), pump.control("search", [(0.0, 0)]),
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
    body = [pump.supplies(), pump.control("flag_clr", clears), pump.control("cp_en", [(0.0, 0)]),
            pump.control("line_reset", [(0.0, 1)]), pump.control("arm", [(0.0, 0)]),
            pump.cml("ref", references), pump.cml("fb", feedbacks),
            "xrefc ref_p ref_n ref vcc vdd 0 cml2cmos",
            "xfbc fb_p fb_n fb vcc vdd 0 cml2cmos",
            "xpfd ref fb arm cp_en line_reset up dn vdd 0 pfd",
            "xdetector ref fb flag_clr early late ref_seen fb_seen vdd 0 lock_detector"]
    body += [f"xwire_{net} {net} 0 cparasitic c=5f" for net in ("ref", "fb", "up", "dn")]
    body.append(ngspice.stepping(TOLERANCE, DETECTOR_CEILING, end, first=5e-12, uic=False))
    run = ngspice.run(name, "\n".join(body), ["v(early)", "v(late)", "v(ref_seen)", "v(fb_seen)"])
    time = run["time"]
    level = pump.vdd() / 2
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
    """The controller's band search at the search level, each band it visits in the order it visits them on
    a deck of launches one period apart, the third read; returns the points by band, the band kept, and the
    decks' points and CPU seconds."""
    points = {band: [] for band in range(BANDS)}
    window_used = min(window_found.values())
    band, count, seconds, visited = 2, 0, 0.0, []
    while True:
        name = f"line_search_band{band}"
        (record,), found, used = running_line_deck(name, band, [(search, line.RUNNING_LAUNCH + 1)], "search")
        count, seconds = count + found, seconds + used
        delay = record.get("edge128")
        early = delay is not None and delay - PERIOD < -window_used
        late = delay is None or delay - PERIOD > window_used
        if delay is None:
            raise ValueError(f"{name}: the third launch gives no 128th edge at the search level")
        points[band].append((search, delay, record))
        visited.append(band)
        chosen, done = measure.search_step(band, early, late)
        if done:
            break
        band = chosen
    if chosen is None:
        raise ValueError(f"no band is early at the search level: bands {visited} tried")
    LOG.append(f"band search at {search:.4f} V: bands {visited} visited, band {chosen} kept")
    return points, chosen, count, seconds


def lock_pairs(band, points, goal, decks):
    """Decks in the band of two points either side of an estimate of the vc where 128 tD reaches goal, the
    first LOCK_SPREAD apart from the search point at the line bench's gain guess, the next line.GAIN_SPREAD
    either side of the secant, until a pair brackets the goal."""
    for attempt in range(1, LOCK_ATTEMPTS + 1):
        curve = [(vc, delay) for vc, delay, _ in points[band]]
        if attempt == 1:
            start = min(curve, key=lambda point: abs(point[1] - goal))
            estimate, spread = start[0] + (goal - start[1]) / line.GAIN_GUESS, LOCK_SPREAD
        else:
            estimate, spread = measure.secant(curve, goal, line.FAST_VC, LOCK_VC_LIMIT), line.GAIN_SPREAD
        estimate = round(min(max(estimate, line.FAST_VC + spread), LOCK_VC_LIMIT - spread), 4)
        name = f"line_lock{attempt}"
        groups = [(round(estimate - spread, 4), line.RUNNING_LAUNCH + 1), (round(estimate + spread, 4), 2)]
        records, count, seconds = running_line_deck(name, band, groups)
        decks.append((name, estimate, [band], count, seconds))
        pair = [(record["vc"], running_point(name, record), record) for record in records]
        points[band] += pair
        points[band].sort(key=lambda point: point[0])
        if pair[0][1] <= goal <= pair[1][1]:
            return
    raise ValueError(f"band {band}: no pair brackets 128 tD = {goal * 1e9:.4f} ns after {LOCK_ATTEMPTS} decks")


def line_points(levels, window_found):
    """128 tD of the bands that the search visits at the search level, then of the chosen band at the preset
    level and either side of the lock, all from launches one period apart; returns the points by band, the
    chosen band and the deck log."""
    search, preset = levels["search"], levels["preset"]
    points, band, count, seconds = searched_band(search, window_found)
    decks = [("line_search", search, [b for b in range(BANDS) if points[b]], count, seconds)]
    (record,), count, seconds = running_line_deck("line_preset", band, [(preset, line.RUNNING_LAUNCH + 1)])
    decks.append(("line_preset", preset, [band], count, seconds))
    points[band].append((preset, running_point("line_preset", record), record))
    points[band].sort(key=lambda point: point[0])
    lock_pairs(band, points, PERIOD, decks)
    return points, band, decks


def main():
    # the settling run and the ten periods are too long for CI; make settle and make cycles reach them
    # through the model bench's configuration
    bench = os.environ.get("MODEL_BENCH") or (sys.argv[1] if len(sys.argv) > 1 else "model")
    if bench == "cycles":
        return cycles()
    if bench == "settle":
        settle()
        return
    if bench != "model":
        raise ValueError(f"unknown bench {bench}")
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
    tables = pump.charge_tables(pump.GEARS, table_points(levels["search"], lock_vc), TABLE_ERRORS)
    zeros, overlaps, _ = pump.static_points()
    currents = pump.mismatch()
    step, guard, _, _ = pump.missing_reference()
    static_offset = float(np.interp(lock_vc, pump.VC_POINTS, zeros))
    reset_overlap = float(np.interp(lock_vc, pump.VC_POINTS, overlaps))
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
    curve of two or more points and holds a curve flat beyond its ends; the search reads it at that level. A
    band that the search never visits holds the nearest visited band's curve, which the model's search,
    visiting the same bands, never reads."""
    curves = {}
    for band in range(BANDS):
        ordered = sorted((vc, delay) for vc, delay, _ in points[band])
        if not ordered:
            continue
        if len(ordered) == 1:
            if ordered[0][0] != search_level:
                raise ValueError(f"band {band} has one point, not at the search level")
            ordered.append((search_level + SINGLE_SPAN, ordered[0][1]))
        curves[band] = {"vc": [vc for vc, _ in ordered], "delay": [delay for _, delay in ordered]}
    if not curves:
        raise ValueError("no band was measured")
    return [curves[band] if band in curves else curves[min(curves, key=lambda found: abs(found - band))]
            for band in range(BANDS)]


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


CYCLE_PERIODS = 10
# the reference period lengthens by this much from its first edge, so the first error steps early by it
PERIOD_STEP = 80e-12
# the near-lock points sit this far outside the errors that the step response passes through
LOCK_MARGIN = 25e-12
# a first guess of the line's gain near lock; it only places the first near-lock deck
GAIN_GUESS = 8e-9
# widest vc span of the two points that bracket the response; the model interpolates straight between them
LOCK_SPAN = 0.04
NEAR_LOCK_DECKS = 4
CORE_PROBES = {name: loop.PROBES[name] for name in
               ("vc", "feedback", "reference", "tap16", "launch", "gated", "supply_vcc", "supply_vdd")}
CYCLES_SOURCE = ("laps, power_mw and the transistor errors come from the whole core on schematic transistors "
                 "(dll_core, corner {corner}); the model errors come from the phase-domain model "
                 "(modulophase/model.py, period_step) on parameters that this run measured from schematic block "
                 "simulations at corner {corner}; correction_pct is the transistors' own, step_error_pct compares "
                 "the two responses each from its own first error (both start from the same vc), "
                 "step_error_unaligned_pct compares them as they stand")


def near_lock(band, points, low, high):
    """Decks of launches one period apart in the chosen band until two points, at most LOCK_SPAN apart,
    bracket 128 tD from low to high."""
    for attempt in range(NEAR_LOCK_DECKS + 1):
        curve = sorted((vc, delay) for vc, delay, _ in points[band])
        below = [point for point in curve if point[1] <= low]
        above = [point for point in curve if point[1] >= high]
        if below and above and above[0][0] - below[-1][0] <= LOCK_SPAN:
            return below[-1], above[0]
        if attempt == NEAR_LOCK_DECKS:
            break
        if not above or (below and high - below[-1][1] < above[0][1] - low):
            goal = high + LOCK_MARGIN
        else:
            goal = low - LOCK_MARGIN
        if len(curve) < 2:
            vc = curve[0][0] + (goal - curve[0][1]) / GAIN_GUESS
        else:
            vc = measure.secant(curve, goal, curve[0][0], LOCK_VC_LIMIT)
        vc = round(vc, 4)
        if any(abs(vc - point[0]) < 1e-4 for point in curve):
            break
        name = f"line_near{len(curve)}"
        (record,), _, _ = running_line_deck(name, band, [(vc, line.RUNNING_LAUNCH + 1)])
        points[band].append((vc, running_point(name, record), record))
    raise ValueError(f"band {band}: no two points within {LOCK_SPAN * 1e3:.0f} mV bracket 128 tD from "
                     f"{low * 1e9:.4f} to {high * 1e9:.4f} ns after {NEAR_LOCK_DECKS} decks")


def core_periods(band, vc, period):
    """Ten reference periods of the whole deck as loop.py builds it, in band with vc preset at vc and the
    reference period given from its first edge; returns the waveforms by probe, the vc preset and the first
    reference time."""
    start = loop.start_vc(vc)
    first = loop.FIRST_REFERENCE
    stop = first + CYCLE_PERIODS * period + period / 2 + 1e-9
    text = loop.core_deck(loop.control_levels(band=band, gear=0), first, period, loop.preset_lines(vc, start, "xdut."),
                          loop.saves(CORE_PROBES.values()), loop.analysis(stop))
    data = ngspice.run("cycles", text, list(CORE_PROBES.values()), minutes=120, vce=False)
    wave = dict(zip(CORE_PROBES, list(data.values())[1:]))
    wave["time"] = data["time"]
    return wave, start, first


def cycles():
    figures = {}
    period = PERIOD + PERIOD_STEP

    # search level, detector window and the pump, as the model bench measures them
    presets = loop_cap_run()
    levels = {"preset": presets["preset2"][0], "search": presets["search1"][0]}
    window_found = window()
    zeros, overlaps, _ = pump.static_points()
    currents = pump.mismatch()
    missing_step, _, _, _ = pump.missing_reference()
    static = lambda vc: float(np.interp(vc, pump.VC_POINTS, zeros))

    # band search at the search level
    search = levels["search"]
    points, band, _, _ = searched_band(search, window_found)

    # chosen band from the lock to the lock of the longer period
    guess = search + (PERIOD - points[band][0][1]) / GAIN_GUESS
    offset = static(guess)
    near_lock(band, points, PERIOD + offset, period + offset)
    curve = [(vc, delay) for vc, delay, _ in points[band]]
    low, high = measure.bracket(curve, PERIOD)
    crossing = measure.level_crossing([low[0], high[0]], [low[1], high[1]], PERIOD)
    offset = static(crossing)
    near_lock(band, points, PERIOD + offset, period + offset)

    # pump and vc node at the lock
    rows = np.array(currents)
    mapping = {
        "period": PERIOD,
        "bands": band_curves(points, search),
        "icp_up": float(np.interp(crossing, rows[:, 0], rows[:, 1])),
        "icp_down": float(np.interp(crossing, rows[:, 0], rows[:, 2])),
        "capacitance": capacitance_run(crossing - CAPACITANCE_STEP / 2, crossing + CAPACITANCE_STEP / 2),
        "reset_overlap": float(np.interp(crossing, pump.VC_POINTS, overlaps)),
        "static_offset": offset,
        "window": min(window_found.values()),
        "preset_level": levels["preset"],
        "search_level": search,
        "preset_time_constant": max(value[1] for value in presets.values()),
        "missing_reference_step": missing_step,
        "gear_ratio": BUILT_GEAR_RATIO,
        "source": SOURCE.format(corner=CORNER),
    }
    parameters = model.Parameters.from_mapping(mapping)
    chosen = model.chosen_band(parameters)
    if chosen != band:
        raise ValueError(f"the model's band search picks band {chosen}, the bench measured band {band}")
    lock = model.lock_point(parameters, band)
    block_minutes = ngspice.usage()["bench_cpu_minutes"]

    # the whole deck from lock, reference period stepped
    wave, start, first = core_periods(band, lock, period)
    time = wave["time"]
    references = loop.edges(time, wave["reference"], first)
    feedbacks = loop.edges(time, wave["feedback"], first)
    reference_times, errors = measure.pair_edges(references, feedbacks, end=time[-1])
    if errors.size != CYCLE_PERIODS:
        raise ValueError(f"{errors.size} paired edges, not {CYCLE_PERIODS}")
    launches = loop.edges(time, wave["launch"], first)
    launches = launches[launches < references[0] + (CYCLE_PERIODS + 0.25) * period]
    laps = measure.lap_counts(launches, loop.edges(time, wave["tap16"], first), 8 * PERIOD / 128)
    if laps.size != CYCLE_PERIODS:
        raise ValueError(f"tap 16 counted over {laps.size} periods, not {CYCLE_PERIODS}")
    supplies = [(wave["supply_vcc"], float(os.environ.get("SIGNOFF_VCC", "2.5"))),
                (wave["supply_vdd"], float(os.environ.get("SIGNOFF_VDD", "1.2")))]
    power = measure.supply_power(time, supplies, references[0], references[CYCLE_PERIODS])
    gated = loop.edges(time, wave["gated"], first)
    core_delay = measure.lap_edge(gated[0], loop.edges(time, wave["tap16"], gated[0]))
    points_count, seconds = ngspice.statistics("cycles")

    # the model on the same step
    modelled = model.period_step(parameters, band, PERIOD_STEP, CYCLE_PERIODS)
    difference, worst_period = measure.step_difference(errors, modelled, PERIOD_STEP)
    folder = ngspice.work_folder("cycles")
    np.savetxt(folder / "errors.txt", np.column_stack([reference_times, errors, modelled]),
               header="reference edge (s), transistor error (s), model error (s)")

    figures["laps"] = measure.worst_count(laps, 8)
    figures["correction_pct"] = 100 * measure.correction_share(errors, -PERIOD_STEP)
    figures["step_error_pct"] = 100 * difference
    figures["power_mw"] = power * 1e3
    figures["step_error_period"] = worst_period
    figures["step_error_unaligned_pct"] = 100 * measure.step_difference(errors, modelled, PERIOD_STEP, False)[0]
    figures["model_correction_pct"] = 100 * measure.correction_share(modelled, -PERIOD_STEP)
    figures["period_step_ps"] = PERIOD_STEP * 1e12
    figures["band"] = band
    figures["lock_vc_v"] = lock
    figures["vc_preset_v"] = start
    figures["vc_first_reference_v"] = float(np.interp(first, time, wave["vc"]))
    figures["vc_end_v"] = float(wave["vc"][-1])
    figures["core_delay128_first_ns"] = core_delay * 1e9
    figures["curve_delay128_lock_ns"] = parameters.delay(lock, band) * 1e9
    for index, (measured, predicted) in enumerate(zip(errors, modelled)):
        figures[f"error{index}_ps"] = measured * 1e12
        figures[f"model_error{index}_ps"] = predicted * 1e12
    figures["line_gain_ns_per_v"] = parameters.gain(lock, band) * 1e9
    figures["loop_gain_beta"] = model.loop_gain(parameters, band)
    for number, (vc, delay) in enumerate(sorted(curve)):
        figures[f"curve{number}_vc_v"] = vc
        figures[f"curve{number}_delay128_ns"] = delay * 1e9
    figures["icp_up_ua"] = parameters.icp_up * 1e6
    figures["icp_down_ua"] = parameters.icp_down * 1e6
    figures["capacitance_pf"] = parameters.capacitance * 1e12
    figures["reset_overlap_ps"] = parameters.reset_overlap * 1e12
    figures["static_offset_ps"] = parameters.static_offset * 1e12
    figures["block_cpu_minutes"] = block_minutes
    figures["deck_cpu_minutes"] = seconds / 60
    figures["ms_per_point"] = seconds / points_count * 1e3
    figures["points_per_period"] = points_count / ((time[-1] - time[0]) / period)
    usage = ngspice.usage()
    figures["cpu_minutes"] = usage["bench_cpu_minutes"]
    figures["memory_mb"] = usage["bench_memory_mb"]

    table = [f"{name}: {count} points, {seconds / 60:.2f} CPU minutes" for name, count, seconds in run_table()]
    (Path(os.environ.get("SIGNOFF_DIR", "build/benches")) / "cycles_runs.log").write_text("\n".join(LOG + table) + "\n")
    print(f"source: {CYCLES_SOURCE.format(corner=CORNER)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

# settle bench: the specification's settling run with the line and lap counter behavioural, fitted to this
# run's own line decks at the corner, and every other block of dll_core on transistors
SETTLE_PERIODS = 17
SETTLED_PERIODS = 8
SETTLE_CLEAR = loop.SETTLE
SETTLE_FIRST_REFERENCE = loop.FIRST_REFERENCE
SETTLE_CP_ENABLE = loop.CP_ENABLE
# the start: vc held where the fitted 128 tD is this much over the period, so the first error passes 100 ps
START_ERROR = 125e-12
FIRST_ERROR_MIN = 100e-12
# the near-lock decks aim at the start and just early of the lock; a first guess of the line gain aims the first
GAIN_GUESS = 10e-9
EARLY_TARGET = 40e-12
LATE_ENOUGH = 60e-12
NEAR_DECKS = 3
# the fit is used this far past the highest measured vc and no further
FIT_REACH = 0.02
# time step ceiling of the settling run; the behavioural line's edges are smooth functions of its phase. XSPICE
# devices cut a trtol over 1 to 1, and this run's tolerance is under it
SETTLE_STEP = 10e-12
# phase integrators: volts a cell delay, and the launch slots taken in turn
PHASE_SCALE = 0.01
# a slot starts where the pulse passes a third of its swing, so a pulse former still settling starts none;
# the line decks time the pulse at the same level
START_LEVEL = 0.1
# and only once vcc is up
POWER_GOOD = 0.9
SLOTS = 4
# a slot latches once its phase passes this many cell delays, and stops this many after lap 8 has passed
LATCH_PHASE = 2
STOP_PHASE = 8
SETTLE_EXTRA = {"pulse": "v(pulse_p)-v(pulse_n)", "step": "v(step_p)-v(step_n)", "width": "v(width_p)-v(width_n)",
                "fb_en": "v(fb_en_p)-v(fb_en_n)", "tap16_p": "v(tap16_p)", "launch_main_p": "v(launch_main_p)",
                "fb_en_p": "v(fb_en_p)", "arm": "v(arm)"}
SETTLE_PROBES = {"vc": "v(vc)",
                 "feedback": "v(xdut.feedback_p)-v(xdut.feedback_n)",
                 "reference": "v(xdut.reference_p)-v(xdut.reference_n)",
                 "tap16": "v(xdut.tap16_p)-v(xdut.tap16_n)",
                 "launch": "v(xdut.launch_main_p)-v(xdut.launch_main_n)",
                 "fb_en": "v(xdut.fb_en_p)-v(xdut.fb_en_n)",
                 "arm": "v(xdut.arm)"}
SETTLE_SOURCE = ("settling run at corner {corner}: line and lap counter behavioural, fitted to this run's line decks "
                 "at the corner; pulse_former, lap_gates, cml2cmos, pfd, charge_pump, loop_cap, vtoi and "
                 "lock_detector on transistors; selector and out_buffer left out, since the behavioural line "
                 "drives tap 16 only")


def settle_line_deck(name, vc, bands, timed=False):
    """A model bench line deck that also keeps the launch chain's inputs, the counter's outputs and single-ended
    levels; returns per launch the line deck record and, for a whole launch, its timing."""
    schedule = Launches(vc, bands)
    text = line.deck(schedule, schedule.time, line.vtoi_preset(name, vc))
    extra = " ".join(sorted(set(re.findall(r"v\(([\w.]+)\)", " ".join(SETTLE_EXTRA.values())))))
    if text.count("\n.save ") != 1:
        raise ValueError("the line deck's save line is not as expected")
    text = text.replace("\n.save ", f"\n.save {extra} ")
    probes = line.PROBES | SETTLE_EXTRA
    data = ngspice.run(name, text, list(probes.values()), minutes=40)
    points, seconds = ngspice.statistics(name)
    run = dict(zip(probes, [data[key] for key in data if key != "time"]))
    run["time"] = data["time"]
    LOG.append(f"{name}: vc {vc:.4f} V, bands {list(bands)}, {points} points, {seconds / 60:.2f} CPU minutes")
    found = []
    for entry in line.examine(run, schedule):
        if not entry["accepted"]:
            raise ValueError(f"{name}: the launch in band {entry['band']} was refused")
        rises = np.array(entry["edges"][TAPS - 1])
        record = {"band": entry["band"], "vc": vc, "laps": entry["laps"], "deck": name}
        if entry["laps"] >= LAPS:
            record["edge128"] = measure.lap_edge(entry["zero"], rises)
            if timed:
                record["timing"] = launch_timing(run, entry, record["edge128"])
        else:
            record["edge128"] = measure.lap_fit_edge(entry["zero"], rises)
            LOG.append(f"{name}: the launch in band {entry['band']} made {entry['laps']} laps at tap 16; its 128 tD "
                       f"is the straight fit of its tap 16 rises taken to lap {LAPS}")
        found.append(record)
    return found


def launch_timing(run, entry, delay128):
    """A whole launch's chain and counter timing in cell delays and seconds, and its output levels and edges."""
    time = run["time"]
    cell = delay128 / 128
    zero, main, skip = entry["zero"], entry["launch_main"], entry["launch_skip"]
    pulses = measure.crossings(time, run["pulse"], START_LEVEL, +1)
    pulses = pulses[(pulses < skip) & (pulses > main - 20 * cell)]
    steps = measure.crossings(time, run["step"], START_LEVEL, +1)
    steps = steps[(steps < skip) & (steps > main - 20 * cell)]
    if not pulses.size or not steps.size:
        raise ValueError(f"no pulse or step rise before the launch at {main * 1e9:.3f} ns")
    widths = measure.crossings(time, run["width"], 0.0, +1)
    widths = widths[widths > steps[-1]]
    if not widths.size:
        raise ValueError(f"no width rise after the step at {steps[-1] * 1e9:.3f} ns")
    skip_count, main_count, zero_count = measure.in_cell_delays(pulses[-1], [skip, main, zero], delay128)
    falls = measure.crossings(time, run["tap16"], 0.0, -1)
    falls = falls[falls > zero][:LAPS]
    fb_delay = measure.lap_event_delay(falls, measure.crossings(time, run["fb_en"], 0.0, +1), LAPS - 1)
    arm_delay = measure.lap_event_delay(falls, measure.crossings(time, run["arm"], pump.vdd() / 2, +1), 2)
    lap8 = zero + delay128
    fb_rise = falls[LAPS - 2] + fb_delay
    arm_rise = falls[1] + arm_delay
    return {
        "cell": cell,
        "skip": float(skip_count), "main": float(main_count), "zero": float(zero_count),
        "width": float(measure.in_cell_delays(steps[-1], [widths[0]], delay128)[0]),
        "tap16": measure.edge_shape(time, run["tap16_p"], lap8 - 4 * cell, lap8 + 4 * cell),
        "launch": measure.edge_shape(time, run["launch_main_p"], main - 4 * cell, main + 4 * cell),
        "counter": measure.edge_shape(time, run["fb_en_p"], fb_rise - 4 * cell, fb_rise + 4 * cell),
        "arm": measure.edge_shape(time, run["arm"], arm_rise - 4 * cell, arm_rise + 4 * cell),
        "fb_delay": fb_delay, "arm_delay": arm_delay,
    }


def settle_points(search_level, window_found):
    """The band search at the search level, then decks of the chosen band near the lock until one lies late by
    at least LATE_ENOUGH and one early; returns the chosen band and its records."""
    found = settle_line_deck("line_search", search_level, SEARCH_ORDER)
    at_search = {entry["band"]: entry for entry in found}
    delays = [at_search[band]["edge128"] for band in range(BANDS)]
    whole = [at_search[band]["laps"] >= LAPS for band in range(BANDS)]
    band = measure.search_band(delays, PERIOD, min(window_found.values()), whole)
    if band is None:
        raise ValueError(f"no band is early at the search level {search_level:.4f} V: 128 tD "
                         f"{np.round(np.array(delays) * 1e9, 4).tolist()} ns, whole {whole}")
    points = [at_search[band]]
    targets = {"late": PERIOD + START_ERROR, "early": PERIOD - EARLY_TARGET}
    for attempt in range(1, NEAR_DECKS + 1):
        near = [point for point in points if point["vc"] != search_level]
        late = any(point["edge128"] >= PERIOD + LATE_ENOUGH for point in near)
        early = any(point["edge128"] <= PERIOD for point in near)
        if late and early:
            break
        target = targets["late" if not late else "early"]
        curve = [(point["vc"], point["edge128"]) for point in points]
        if len(curve) < 2:
            vc = search_level + (target - curve[0][1]) / GAIN_GUESS
        else:
            vc = measure.secant(curve, target, search_level, LOCK_VC_LIMIT)
        vc = round(min(max(vc, search_level + 0.005), LOCK_VC_LIMIT), 4)
        if any(abs(point["vc"] - vc) < 1e-4 for point in points):
            raise ValueError(f"band {band}: the next near-lock point {vc:.4f} V repeats a measured one")
        (entry,) = settle_line_deck(f"line_near{attempt}", vc, [band], timed=True)
        if entry["laps"] < LAPS:
            raise ValueError(f"line_near{attempt}: the launch in the chosen band {band} at {vc:.4f} V made "
                             f"{entry['laps']} laps at tap 16, so the loop has no 128th edge there")
        points.append(entry)
    else:
        near = [point for point in points if point["vc"] != search_level]
        if not (any(point["edge128"] >= PERIOD + LATE_ENOUGH for point in near)
                and any(point["edge128"] <= PERIOD for point in near)):
            raise ValueError(f"band {band}: {NEAR_DECKS} near-lock decks found no early and late point")
    return band, sorted(points, key=lambda point: point["vc"])


def smooth_step(argument, width):
    return f"0.5*(1+tanh(({argument})/{width:.6g}))"


def lap_pulses(phase, first, width, laps, edge):
    """Sum of pulses of width cell delays starting at first, first + 16, ... of phase, in cell delays."""
    terms = [f"tanh(({phase}-{first + 16 * lap:.6g})/{edge:.6g})-tanh(({phase}-{first + 16 * lap + width:.6g})/{edge:.6g})"
             for lap in range(laps)]
    return "0.5*(" + "+".join(terms) + ")"


def behavioural_cells(coefficients, vc_range, timing, vcc, vdd):
    """The behavioural line and lap counter, fitted to the measured launch."""
    cell = timing["cell"]
    low_vc, high_vc = vc_range
    # 128 tD in ns against the clamped vc
    a2, a1, a0 = (np.concatenate([np.zeros(3 - len(coefficients)), coefficients]) * 1e9).tolist()
    tap_low, tap_high, tap_rise = timing["tap16"]
    launch_low, launch_high, launch_rise = timing["launch"]
    counter_low, counter_high, counter_rise = timing["counter"]
    _, arm_high, arm_rise = timing["arm"]
    # a tanh edge spans 1.386 of its width from 20 to 80 %
    tap_edge = tap_rise / 1.386 / cell
    launch_edge = launch_rise / 1.386 / cell
    width = timing["width"]
    stop = timing["zero"] + LAPS * TAPS + 8 + STOP_PHASE
    scale = 1 / PHASE_SCALE
    phases = [f"({scale:g}*v(phase{slot}))" for slot in range(SLOTS)]
    # a linear dac edge spans 0.6 of its ramp from 20 to 80 %
    counter_ramp, arm_ramp = counter_rise / 0.6, arm_rise / 0.6
    logic = 5e-12
    clock_delay = max(1e-12, timing["fb_delay"] - logic - counter_ramp / 2)
    arm_delay = max(1e-12, timing["arm_delay"] - clock_delay - 2 * logic - arm_ramp / 2)
    rate = 1e-12 * PHASE_SCALE * 1e9
    lines = [
        "* behavioural stand-ins: allowed only in the specification's settling run, whose line and lap counter",
        "* are behavioural and fitted to the line decks at the corner",
        ".model settle_cml_in adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)",
        f".model settle_cmos_in adc_bridge(in_low={0.4 * vdd:.4f} in_high={0.6 * vdd:.4f} rise_delay=1p fall_delay=1p)",
        ".model settle_slot_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=20p t_fall=20p)",
        f".model settle_counter_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 "
        f"t_rise={counter_ramp:.4g} t_fall={counter_ramp:.4g})",
        f".model settle_arm_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 "
        f"t_rise={arm_ramp:.4g} t_fall={arm_ramp:.4g})",
        f".model settle_and d_and(rise_delay={logic:.3g} fall_delay={logic:.3g} input_load=1e-15)",
        f".model settle_xor d_xor(rise_delay={logic:.3g} fall_delay={logic:.3g} input_load=1e-15)",
        ".model settle_inverter d_inverter(rise_delay=1p fall_delay=1p input_load=1e-15)",
        f".model settle_arm_delay d_buffer(rise_delay={arm_delay:.4g} fall_delay={arm_delay:.4g} input_load=1e-15)",
        f".model settle_toggle d_tff(clk_delay={clock_delay:.4g} set_delay=15p reset_delay=15p ic=0 "
        "rise_delay=1p fall_delay=1p)",
        ".model settle_flop_zero d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)",
        ".model settle_flop_one d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=1 rise_delay=1p fall_delay=1p)",
        ".model settle_latch d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p ic=0 "
        "rise_delay=1p fall_delay=1p)",
        ".model settle_high d_pullup(load=1e-15)",
        "",
        ".subckt settle_line pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1",
        "+ width_p width_n launch_skip_p launch_skip_n launch_main_p launch_main_n",
        "+ " + " ".join(f"tap{k}_p tap{k}_n" for k in range(1, TAPS + 1)) + " vcc vss vc",
        "* cell delays a ns from the fitted 128 tD of the chosen band, vc held inside the fit; vc is read",
        "* through 1 ps of filter, since the bare node made the first time step fail at power-up",
        "rvc vc vc_sense 1k",
        "cvc vc_sense 0 1f",
        f"bvc vc_held 0 v = 'min(max(v(vc_sense), {low_vc:.4f}), {high_vc:.4f})'",
        f"bpower power_good 0 v = '{smooth_step(f'v(vcc)-{POWER_GOOD * vcc:.4f}', 0.02)}'",
        f"bspeed speed 0 v = '128/({a2:.6g}*v(vc_held)*v(vc_held)+({a1:.6g})*v(vc_held)+({a0:.6g}))'",
        "bpulse pulse 0 v = 'v(pulse_p)-v(pulse_n)'",
        "bstep step 0 v = 'v(step_p)-v(step_n)'",
        "baccept accept 0 v = 'v(accept_p)-v(accept_n)'",
        "* launch slots in turn, stepped at the trailing edge of each pulse: next, running, finishing, clearing",
        "apulse_in [pulse accept] [pulse_d accept_d] settle_cml_in",
        "apulse_low pulse_d pulse_low settle_inverter",
    ]
    for slot in range(SLOTS):
        model = "settle_flop_one" if slot == 0 else "settle_flop_zero"
        lines.append(f"aring{slot} slot{(slot - 1) % SLOTS} pulse_low NULL NULL slot{slot} NULL {model}")
    for slot in range(SLOTS):
        lines += [f"aclock{slot} [pulse_d slot{slot}] clock{slot} settle_and",
                  f"aentered{slot} accept_d clock{slot} NULL NULL entered{slot} NULL settle_flop_zero"]
    lines.append("aslots [" + " ".join(f"slot{slot} entered{slot}" for slot in range(SLOTS)) + "] ["
                 + " ".join(f"next{slot} accepted{slot}" for slot in range(SLOTS)) + "] settle_slot_out")
    for slot in range(SLOTS):
        phase, clearing = phases[slot], f"v(next{(slot - 1) % SLOTS})"
        running = f"{smooth_step(f'{phase}-{LATCH_PHASE}', 0.2)}*{smooth_step(f'{stop:.6g}-{phase}', 0.2)}"
        lines += [
            f"* slot {slot}: its phase in cell delays runs from the pulse edge to past lap 8, then clears",
            f"bslot{slot} 0 phase{slot} i = '{rate:g}*v(speed)*(1-{clearing})"
            f"*max(v(next{slot})*v(power_good)*{smooth_step(f'v(pulse)-{START_LEVEL}', 0.02)}, {running})"
            f"-{clearing}*v(phase{slot})*0.05'",
            f"cslot{slot} phase{slot} 0 1p",
        ]
    lines += [
        "* width: the step delayed by the width chain",
        f"bwidth_phase 0 width_phase i = '{rate:g}*v(speed)*v(power_good)*{smooth_step(f'v(step)-{START_LEVEL}', 0.02)}"
        f"-(1-{smooth_step(f'v(step)-{START_LEVEL}', 0.02)})*v(width_phase)*0.05'",
        "cwidth_phase width_phase 0 1p",
        f"bwidth width_level 0 v = '{smooth_step(f'{scale:g}*v(width_phase)-{width:.4f}', launch_edge)}'",
    ]
    chain = {"launch_skip": timing["skip"], "launch_main": timing["main"]}
    for name, first in chain.items():
        terms = "+".join(lap_pulses(phase, first, width, 1, launch_edge) for phase in phases)
        lines.append(f"b{name} {name}_level 0 v = 'min(1, {terms})'")
    lines.append("* tap 16: a square of 16 cell delays over laps 1 to 8, its edges tanh-shaped near the crossings")
    for slot in range(SLOTS):
        lap = f"({phases[slot]}-{timing['zero'] + TAPS:.6g})"
        square = f"0.5*(1+tanh({TAPS / (2 * np.pi * tap_edge):.6g}*sin({2 * np.pi / TAPS:.6g}*{lap})))"
        laps = f"{smooth_step(f'{lap}+4', 0.5)}*{smooth_step(f'{LAPS * TAPS - 4}-{lap}', 0.5)}"
        lines.append(f"btap16_{slot} tap16_{slot} 0 v = 'v(accepted{slot})*{square}*{laps}'")
    lines.append("btap16 tap16_level 0 v = 'min(1, " + "+".join(f"v(tap16_{slot})" for slot in range(SLOTS)) + ")'")
    outputs = {"width": (launch_low, launch_high), "launch_skip": (launch_low, launch_high),
               "launch_main": (launch_low, launch_high), "tap16": (tap_low, tap_high)}
    lines.append("* outputs at the measured levels, in proportion to vcc while it ramps")
    for name, (low, high) in outputs.items():
        lines += [f"b{name}_p {name}_p 0 v = 'v(vcc)*({low / vcc:.5f}+{(high - low) / vcc:.5f}*v({name}_level))'",
                  f"b{name}_n {name}_n 0 v = 'v(vcc)*({high / vcc:.5f}-{(high - low) / vcc:.5f}*v({name}_level))'"]
    lines.append("* taps 1 to 15 held low: the selector is left out")
    for tap in range(1, TAPS):
        lines += [f"btap{tap}_p tap{tap}_p 0 v = 'v(vcc)*{tap_low / vcc:.5f}'",
                  f"btap{tap}_n tap{tap}_n 0 v = 'v(vcc)*{tap_high / vcc:.5f}'"]
    lines += [
        "* input pairs of the chain and gates, about 7 fF a base",
        "xload_pulse_p pulse_p vss cparasitic c=21f",
        "xload_pulse_n pulse_n vss cparasitic c=21f",
        "xload_step_p step_p vss cparasitic c=21f",
        "xload_step_n step_n vss cparasitic c=21f",
        "xload_sel_p sel_p vss cparasitic c=14f",
        "xload_sel_n sel_n vss cparasitic c=14f",
        "xload_accept_p accept_p vss cparasitic c=14f",
        "xload_accept_n accept_n vss cparasitic c=14f",
        "* the tail and follower gates of the 30 cells on each bias net, 64 um of 1 um gate a cell",
        "xload_main vcc i_main vss vss sg13_hv_nmos w=64u l=1u m=30",
        "xload_skip vcc i_skip vss vss sg13_hv_nmos w=64u l=1u m=30",
        ".ends settle_line",
        "",
        ".subckt settle_lap_counter tap16_p tap16_n launch_skip_p launch_skip_n launch_main_p launch_main_n line_reset",
        "+ sel_p sel_n accept_p accept_n fb_en_p fb_en_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n arm vcc vdd vss",
        "btap tap 0 v = 'v(tap16_p)-v(tap16_n)'",
        "bskip skip 0 v = 'v(launch_skip_p)-v(launch_skip_n)'",
        "bmain main 0 v = 'v(launch_main_p)-v(launch_main_n)'",
        "ainputs [tap skip main] [tap_d skip_d main_d] settle_cml_in",
        "areset_in [line_reset] [reset_d] settle_cmos_in",
        "ahigh one settle_high",
        "atap_low tap_d tap_fall settle_inverter",
        "amain_low main_d main_fall settle_inverter",
        "askip_low skip_d skip_low settle_inverter",
        "* binary count of trailing tap 16 edges, read out in Gray code",
        "ab0 one tap_fall NULL reset_d b0 b0_not settle_toggle",
        "ab1 b0 tap_fall NULL reset_d b1 b1_not settle_toggle",
        "ab01 [b0 b1] b01 settle_and",
        "ab2 b01 tap_fall NULL reset_d b2 b2_not settle_toggle",
        "ag1 [b2 b1] g1 settle_xor",
        "ag0 [b1 b0] g0 settle_xor",
        "* launched flag as the difference of two toggles",
        "alaunch accept_held main_fall NULL reset_d launched_a launched_a_not settle_toggle",
        "asix [b2 b1 b0_not] six settle_and",
        "aclear six tap_fall NULL reset_d cleared_b cleared_b_not settle_toggle",
        "al1 [launched_a cleared_b] l1 settle_xor",
        "al1_not l1 l1_not settle_inverter",
        "aaccept l1_not skip_low NULL reset_d accept_held accept_not settle_latch",
        "aseven [b2 b1 b0] seven settle_and",
        "aseven_not seven seven_not settle_inverter",
        "asel [l1 seven_not] sel settle_and",
        "atwo [b2_not b1 b0_not] two settle_and",
        "atwo_late two two_late settle_arm_delay",
        "aoutputs [sel accept_held seven b2 g1 g0] [sel_a accept_a seven_a g2_a g1_a g0_a] settle_counter_out",
        "aarm [two_late] [two_a] settle_arm_out",
    ]
    low, swing = counter_low / vcc, (counter_high - counter_low) / vcc
    for name, level in (("sel", "sel_a"), ("accept", "accept_a"), ("fb_en", "seven_a"), ("lap0", "g0_a"),
                        ("lap1", "g1_a"), ("lap2", "g2_a")):
        lines += [f"b{name}_p {name}_p 0 v = 'v(vcc)*({low:.5f}+{swing:.5f}*v({level}))'",
                  f"b{name}_n {name}_n 0 v = 'v(vcc)*({low + swing:.5f}-{swing:.5f}*v({level}))'"]
    lines += [f"barm arm 0 v = '{arm_high / vdd:.4f}*v(vdd)*v(two_a)'", ".ends settle_lap_counter"]
    return "\n".join(lines)


def settle_core():
    """dll_core as the product loads it, with the line and lap counter instances on the behavioural cells and the
    selector, its output buffer and its output wires left out."""
    text = (Path(__file__).resolve().parents[1] / "spice/dll_core.spice").read_text()
    statements = []
    for row in text.split("\n"):
        if row.startswith("+") and statements:
            statements[-1] += " " + row[1:].strip()
        else:
            statements.append(row)
    kept, changed = [], set()
    for statement in statements:
        words = statement.split()
        name = words[0] if words else ""
        if name in ("xselector", "xbuffer", "xwire_select_p", "xwire_select_n"):
            changed.add(name)
            continue
        if name == ".subckt" and words[1] == "dll_core":
            statement = statement.replace(".subckt dll_core", ".subckt settle_core", 1)
            changed.add(name)
        elif name == ".ends" and words[1:] == ["dll_core"]:
            statement = ".ends settle_core"
            changed.add(name)
        elif name == "xline" and words[-1] == "line":
            statement = " ".join(words[:-3] + ["vcc", "vss", "vc", "settle_line"])
            if words[-3:-1] != ["vcc", "vss"]:
                raise ValueError("dll_core's line instance does not end on vcc vss")
            changed.add(name)
        elif name == "xcounter" and words[-1] == "lap_counter":
            statement = " ".join(words[:-1] + ["settle_lap_counter"])
            changed.add(name)
        kept.append(statement)
    expected = {"xselector", "xbuffer", "xwire_select_p", "xwire_select_n", ".subckt", ".ends", "xline", "xcounter"}
    if changed != expected:
        raise ValueError(f"dll_core lacks {sorted(expected - changed)} as the settling run expects it")
    return "\n".join(kept)


def settle_controls(band):
    """Control inputs through kit buffers: the loop bench's levels with the chosen band and the gear low; the
    code inputs reach only the selector, which is left out, so they share one buffer."""
    levels = loop.control_levels(band=band, gear=0)
    lines = []
    for name, points in levels.items():
        if name.startswith("code"):
            continue
        wave = " ".join(f"{time:.4g} {{vdd*{level}}}" for time, level in points)
        lines += [f"vsource_{name} source_{name} 0 pwl({wave})",
                  f"xdriver_{name} {name} source_{name} vdd_bench 0 sg13g2_buf_1"]
    lines += ["vsource_code source_code 0 0", "xdriver_code code source_code vdd_bench 0 sg13g2_buf_1"]
    return "\n".join(lines)


def settle_deck(cells, band, held, start, stop):
    inputs = "band0 band1 preset search cp_en gear line_reset flag_clr " + " ".join(["code"] * 7)
    saves = sorted({found for probe in SETTLE_PROBES.values() for found in re.findall(r"[vi]\([\w.]+\)", probe)})
    return f"""
{cells}
{settle_core()}
vcc vcc 0 pwl(0 0 0.5n {{vcc}})
vdd vdd 0 pwl(0 0 0.5n {{vdd}})
vdd_bench vdd_bench 0 pwl(0 0 0.5n {{vdd}})

* reference through a kit buffer
vreference reference_source 0 pulse(0 {{vdd}} {SETTLE_FIRST_REFERENCE} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})
xreference_driver ref_clk reference_source vdd_bench 0 sg13g2_buf_4

{settle_controls(band)}

xdut ref_clk {inputs} slice_p slice_n vc early late ref_seen fb_seen vcc vdd 0 settle_core
* slice outputs, left open by the missing selector, held by kit resistors
xslice_p vcc slice_p 0 rppd w=1u l=4u
xslice_n vcc slice_n 0 rppd w=1u l=4u

{loop.preset_lines(held, start, "xdut.")}
.save {" ".join(saves)}
{ngspice.stepping(TOLERANCE, SETTLE_STEP, stop)}
"""


def settle():
    """Line decks at this corner, the fit, then the settling run from a preset error."""
    figures = {}
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    vdd = pump.vdd()
    presets = loop_cap_run()
    search_level = presets["search1"][0]
    window_found = window()
    band, points = settle_points(search_level, window_found)
    coefficients = measure.delay_fit([point["vc"] for point in points], [point["edge128"] for point in points])
    low_vc, high_vc = points[0]["vc"], points[-1]["vc"] + FIT_REACH
    lock_vc = measure.vc_for_delay(coefficients, PERIOD, low_vc, high_vc)
    held = measure.vc_for_delay(coefficients, PERIOD + START_ERROR, low_vc, high_vc)
    timed = [point for point in points if "timing" in point and point["vc"] != search_level]
    timing = min(timed, key=lambda point: abs(point["edge128"] - PERIOD))["timing"]
    line_seconds = sum(ngspice.statistics(point["deck"])[1] for point in {p["deck"]: p for p in points}.values())

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "settle_fit.json").write_text(json.dumps({
        "band": band, "search_level": search_level, "coefficients": coefficients.tolist(), "timing": timing,
        "points": [{"vc": point["vc"], "edge128": point["edge128"], "laps": point["laps"]} for point in points],
        "vc_range": [low_vc, high_vc], "lock_vc": lock_vc, "held": held}, indent=2) + "\n")
    start = loop.start_vc(held)
    end = SETTLE_FIRST_REFERENCE + SETTLE_PERIODS * PERIOD + PERIOD / 2 + 1e-9
    cells = behavioural_cells(coefficients, (low_vc, high_vc), timing, vcc, vdd)
    data = ngspice.run("settle", settle_deck(cells, band, held, start, end), list(SETTLE_PROBES.values()),
                       minutes=60, vce=False)
    time = data["time"]
    wave = dict(zip(SETTLE_PROBES, list(data.values())[1:]))
    references = loop.edges(time, wave["reference"], SETTLE_FIRST_REFERENCE)
    feedbacks = loop.edges(time, wave["feedback"], SETTLE_FIRST_REFERENCE)
    reference_times, errors = measure.pair_edges(references, feedbacks, end=time[-1])
    if errors.size < SETTLED_PERIODS + 1:
        raise ValueError(f"settle: {errors.size} paired edges, fewer than {SETTLED_PERIODS + 1}")
    first = errors[np.nonzero(reference_times > SETTLE_CP_ENABLE)[0][0]]
    error, wander = measure.settled_error(errors, SETTLED_PERIODS)
    start_time, stop_time = reference_times[-SETTLED_PERIODS - 1], reference_times[-1]
    launches = loop.edges(time, wave["launch"], SETTLE_FIRST_REFERENCE)
    launches = launches[(launches > start_time - PERIOD / 4) & (launches < stop_time + PERIOD / 4)]
    laps = measure.lap_counts(launches, loop.edges(time, wave["tap16"], SETTLE_FIRST_REFERENCE), 8 * timing["cell"])
    points_run, seconds = ngspice.statistics("settle")
    folder = ngspice.work_folder("settle")
    np.savetxt(folder / "lock.txt", np.column_stack([reference_times, errors]),
               header="reference edge (s), 128th edge minus reference (s)")
    window_mask = (time >= start_time) & (time <= stop_time)

    figures["settled_error_ps"] = abs(error) * 1e12
    figures["settled_error_signed_ps"] = error * 1e12
    figures["first_error_ps"] = first * 1e12
    figures["wander_ps"] = wander * 1e12
    figures["periods"] = errors.size
    figures["laps"] = measure.worst_count(laps, LAPS)
    figures["band"] = band
    figures["search_level_v"] = search_level
    for number, point in enumerate(points):
        figures[f"curve{number}_vc_v"] = point["vc"]
        figures[f"curve{number}_delay128_ns"] = point["edge128"] * 1e9
    figures["lock_vc_v"] = lock_vc
    figures["vc_held_v"] = held
    figures["vc_settled_v"] = float(np.mean(wave["vc"][window_mask]))
    figures["vc_lowest_v"] = float(np.min(wave["vc"][time > SETTLE_CP_ENABLE]))
    figures["line_gain_ns_per_v"] = float(np.polyval(np.polyder(coefficients), lock_vc)) * 1e9
    figures["launch_main_cells"] = timing["main"]
    figures["time_zero_cells"] = timing["zero"]
    figures["counter_fb_en_delay_ps"] = timing["fb_delay"] * 1e12
    figures["counter_arm_delay_ps"] = timing["arm_delay"] * 1e12
    figures["tap16_rise_ps"] = timing["tap16"][2] * 1e12
    figures["tap16_swing_mv"] = (timing["tap16"][1] - timing["tap16"][0]) * 1e3
    figures["cpu_minutes"] = seconds / 60
    figures["points_per_period"] = points_run / ((time[-1] - time[0]) / PERIOD)
    figures["line_cpu_minutes"] = line_seconds / 60
    figures |= ngspice.usage()
    (Path(os.environ.get("SIGNOFF_DIR", "build/benches")) / "settle_runs.log").write_text("\n".join(LOG) + "\n")
    print(f"source: {SETTLE_SOURCE.format(corner=CORNER)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if first < FIRST_ERROR_MIN:
        raise ValueError(f"settle: the first error {first * 1e12:.1f} ps is under {FIRST_ERROR_MIN * 1e12:.0f} ps")
    if laps.size != SETTLED_PERIODS or np.any(laps != LAPS):
        raise ValueError(f"settle: tap 16 rises per settled period {laps.tolist()}, not {LAPS} in each")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print("\n".join(LOG), file=sys.stderr)
        print(f"bench_cpu_minutes = {ngspice.usage()['bench_cpu_minutes']:.4g}", file=sys.stderr)
        print(f"{sys.argv[1] if len(sys.argv) > 1 else 'model'} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
