"""Line bench: tuning range per band, band overlap, lock point, line gain, and launches over eight laps."""
import csv
import os
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, ngspice  # noqa: E402
from modulophase.line_decks import (BANDS, CORNER, FAST_VC, LAPS, LOCK_DELAY, LOG, MIDDLE_VC, PROBES,  # noqa: E402
                                    SLOW_VC, TAP_NAMES, TAPS, accept_deck, deck, examine, lock_deck,
                                    simulated, single_deck, vtoi_preset)

GAIN_STEP = 0.03
# a mismatch sample runs only the lock deck, at the lock point at tt: two short decks in band 2 gave 59.68 ps
# at 0.550 V and 63.25 ps at 0.593 V
SAMPLE_BAND, SAMPLE_VC = 2, 0.584
# the whole sweep is a make target whose decks may run side by side, one thread each; the signoff bench runs
# its decks one after another
SWEEP = bool(os.environ.get("LINE_SWEEP"))
WORKERS = int(os.environ.get("LINE_WORKERS", "8")) if SWEEP else 1


def simulate(name, schedule, stop, preset_vc):
    started = clock.time()
    data = simulated(name, deck(schedule, stop, vtoi_preset(name, preset_vc)))
    points, seconds = ngspice.statistics(name)
    LOG.append(f"{name}: {points} points, {seconds:.1f} s transient, {clock.time() - started:.1f} s wall")
    columns = [data[key] for key in data if key != "time"]
    run = dict(zip(PROBES, columns))
    run["time"] = data["time"]
    return run, points, seconds


def checked(entries):
    """Launch figures of a deck's whole launches: fewest laps, pulses after lap 8, runts, and failures."""
    failures = []
    for entry in entries:
        label = (f"{entry['kind']} launch at {entry['reference'] * 1e9:.3f} ns "
                 f"(band {entry['band']}, vc {entry['vc']:.3f})")
        if entry["gate_runts"]:
            failures.append(f"{label}: a runt entered the line")
        if not entry["accepted"]:
            if entry["kind"] not in ("r4", "anchor"):
                failures.append(f"{label}: refused")
            continue
        if entry["kind"] == "short":
            continue
        if not entry["whole"]:
            failures.append(f"{label}: pulses per tap {entry['counts']}")
        if entry["runts"]:
            failures.append(f"{label}: {len(entry['runts'])} runt pulses")
    return failures


def run_deck(job):
    name, schedule, preset_vc = job
    return simulate(name, schedule, schedule.time, preset_vc)


def lock_figures(entries, figures):
    """DNL, INL, launch spacing, lap 8 width and the R3 offsets from a lock deck."""
    lock = entries[0]
    if not lock["accepted"] or not lock["whole"]:
        return
    ordered = np.array([lock["zero"]] + [lock["edges"][k][lap] for lap in range(LAPS) for k in range(TAPS)])
    dnl, inl = measure.dnl_inl(ordered)
    step = (ordered[-1] - ordered[0]) / (LAPS * TAPS)
    tap16 = [w for w in lock["widths"] if w[0] == TAP_NAMES[-1]]
    figures.update({"lock_delay_ps": lock["delay"] * 1e12, "lock_step_ps": step * 1e12, "dnl_lsb": dnl,
                    "inl_lsb": inl,
                    "launch_spacing_error_ps": (lock["launch_main"] - lock["launch_skip"] - step) * 1e12,
                    "lap8_width_ps": tap16[LAPS - 1][2] * 1e12 if len(tap16) >= LAPS else float("nan")})
    offsets = []
    previous = lock
    for entry in entries[1:]:
        if entry["kind"] != "r3" or not entry["accepted"] or not previous.get("whole"):
            continue
        lap8 = [w for w in previous["widths"] if w[0] == TAP_NAMES[-1]]
        if len(lap8) >= LAPS:
            offsets.append(entry["gated_fall"] - (lap8[LAPS - 1][1] + lap8[LAPS - 1][2]))
        previous = entry
    if offsets:
        figures["r3_offset_min_ps"] = min(offsets) * 1e12
        figures["r3_offset_max_ps"] = max(offsets) * 1e12
    figures["r3_whole"] = sum(1 for e in entries if e["kind"] == "r3" and e["accepted"] and e["whole"])


def accept_figures(entries, figures):
    accepted = [e for e in entries if e["kind"] == "r4" and e["accepted"]]
    refused = [e for e in entries if e["kind"] == "r4" and not e["accepted"]]
    figures["r4_accepted"] = len(accepted)
    figures["r4_refused"] = len(refused)
    lines = []
    base = None
    for entry in entries:
        if entry["kind"] == "r4" and base is not None:
            offset = (entry["launch_skip"] - base["launched_fall"]) * 1e12
            lines.append(f"r4 launch_skip minus launched fall {offset:.1f} ps: "
                         + ("accepted" if entry["accepted"] else "refused")
                         + (f", pulses per tap {entry['counts']}" if entry["accepted"] else ""))
        if entry["accepted"]:
            base = entry
    LOG.extend(lines)


def simulate_all(jobs):
    """Run the decks, side by side only in the make target, and examine each deck's launches."""
    with ThreadPoolExecutor(min(WORKERS, len(jobs))) as pool:
        results = list(pool.map(run_deck, jobs))
    examined = []
    for (name, schedule, _), (run, points, seconds) in zip(jobs, results):
        examined.append((name, examine(run, schedule), points, seconds))
    return examined


def sweep_table(examined):
    """Cell delay of each accepted sweep launch, by band, sorted by vc."""
    table = {}
    for _, entries, _, _ in examined:
        for entry in entries:
            if entry["accepted"] and entry["kind"] == "full":
                table.setdefault(entry["band"], []).append((entry["vc"], entry["delay"]))
    for band in table:
        table[band].sort()
    return table


def end_delays(table, figures):
    try:
        figures["delay_min_ps"] = dict(table[0])[FAST_VC] * 1e12
        figures["delay_max_ps"] = dict(table[BANDS - 1])[SLOW_VC] * 1e12
    except KeyError:
        raise ValueError("a launch at an end of the tuning range was refused") from None


def whole_sweep(figures, rows):
    """Every band at three vc points, the lock point, its gain and the launch tests (make line-sweep)."""
    jobs = [(f"line_band{band}_vc{round(vc * 1000):04d}", single_deck(band, vc), vc)
            for band in range(BANDS) for vc in (FAST_VC, MIDDLE_VC, SLOW_VC)]
    examined = simulate_all(jobs)
    table = sweep_table(examined)
    rows += [(band, vc, delay) for band, points in table.items() for vc, delay in points]
    end_delays(table, figures)
    overlap = []
    for band in range(BANDS - 1):
        slow = np.interp(0.85, [p[0] for p in table[band]], [p[1] for p in table[band]])
        fast = np.interp(0.35, [p[0] for p in table[band + 1]], [p[1] for p in table[band + 1]])
        overlap.append(slow - fast)
    figures["band_overlap_ps"] = min(overlap) * 1e12
    crossings = {band: measure.level_crossing(*zip(*table[band]), LOCK_DELAY) for band in table}
    candidates = [(abs(vc - 0.6), band) for band, vc in crossings.items() if np.isfinite(vc)]
    if not candidates:
        raise ValueError("62.5 ps is inside no band")
    _, band = min(candidates)
    vc = round(crossings[band], 3)
    figures["lock_band"] = band
    figures["lock_vc_sweep"] = vc
    jobs = [("line_lock", lock_deck(band, vc), vc),
            ("line_gain", single_deck(band, vc + GAIN_STEP, "short"), vc + GAIN_STEP)]
    if CORNER == "tt":
        jobs.append(("line_accept", accept_deck(band, vc), vc))
    later = simulate_all(jobs)
    for name, entries, _, _ in later:
        if name == "line_lock":
            lock_figures(entries, figures)
        elif name == "line_accept":
            accept_figures(entries, figures)
    gained = [entry for entry in later[1][1] if entry["accepted"]]
    if gained and "lock_delay_ps" in figures:
        slope = (gained[0]["delay"] - figures["lock_delay_ps"] * 1e-12) / GAIN_STEP
        figures["line_gain_ns_per_v"] = 128 * slope * 1e9
        figures["lock_vc"] = vc + (LOCK_DELAY - figures["lock_delay_ps"] * 1e-12) / slope
        rows += [(band, vc, figures["lock_delay_ps"] * 1e-12), (band, vc + GAIN_STEP, gained[0]["delay"])]
    return examined + later


def main():
    figures, rows = {}, []
    if os.environ.get("SIGNOFF_SEED"):
        examined = simulate_all([("line_lock", single_deck(SAMPLE_BAND, SAMPLE_VC, "lock"), SAMPLE_VC)])
        lock_figures(examined[0][1], figures)
        if "dnl_lsb" not in figures:
            lock = examined[0][1][0]
            widths = " ".join(f"{width * 1e12:.0f}" for name, _, width in lock.get("widths", []) if name == "tap16")
            raise ValueError(f"the launch at the lock point did not make 8 whole laps: pulses per tap "
                             f"{lock.get('counts')}, tap 16 widths {widths} ps")
    elif SWEEP:
        examined = whole_sweep(figures, rows)
    else:
        # the ends of the tuning range; the whole sweep takes about 250 CPU minutes and is a make target
        jobs = [(f"line_band{band}_vc{round(vc * 1000):04d}", single_deck(band, vc), vc)
                for band, vc in ((0, FAST_VC), (BANDS - 1, SLOW_VC))]
        examined = simulate_all(jobs)
        table = sweep_table(examined)
        rows += [(band, vc, delay) for band, points in table.items() for vc, delay in points]
        end_delays(table, figures)
    entries = [entry for _, found, _, _ in examined for entry in found]
    failures = checked(entries)
    whole = [entry for entry in entries if entry["accepted"] and entry["kind"] != "short"]
    full = [entry for entry in whole if entry["kind"] in ("full", "lock")]
    if full:
        figures["launch_laps_min"] = min(entry["laps"] for entry in full)
    figures["pulses_after_lap8"] = sum(entry["extra"] for entry in whole)
    figures["runt_pulses"] = sum(len(entry["runts"]) for entry in whole) + \
        sum(len(entry["gate_runts"]) for entry in entries)
    figures["points"] = sum(points for _, _, points, _ in examined)
    vce, where = ngspice.vce_figures()
    figures |= vce
    figures |= ngspice.usage()

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches"))
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc_v", "delay_ps"])
        for band, vc, delay in sorted(rows):
            writer.writerow([band, f"{vc:.4f}", f"{delay * 1e12:.3f}"])
    (folder / "line_runs.log").write_text("\n".join(LOG + failures) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(where)
    # the launch rows judge these; the run itself has worked
    for failure in failures:
        print(f"launch test: {failure}", file=sys.stderr)


if __name__ == "__main__":
    ngspice.bench_main("line", main, LOG)
