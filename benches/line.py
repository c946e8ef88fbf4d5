"""Line bench: tuning range per band, band overlap, lock point, line gain, and launches over eight laps."""
import csv
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, ngspice  # noqa: E402

TAPS = 16
BANDS = 4
LAPS = 8
LOCK_DELAY = 62.5e-12
PERIOD = 8e-9
FAST_VC, MIDDLE_VC, SLOW_VC = 0.30, 0.60, 0.90
GAIN_STEP = 0.03
# a mismatch sample runs only the lock deck, at the lock point at tt: two short decks in band 2 gave 59.68 ps
# at 0.550 V and 63.25 ps at 0.593 V
SAMPLE_BAND, SAMPLE_VC = 2, 0.584
# accept instant: the launched flag falls about 121.4 tD after a launch's time zero at tt, and the next time
# zero comes about 108 ps after its launch_skip edge
ACCEPT_SPACING = 7.70e-9
ACCEPT_STEPS = (100e-12, 30e-12, -30e-12, -100e-12)
# after lap 8 of the launch before a refused one
ANCHOR_SPACING = 1.6e-9
# the whole line finds no DC operating point, so each deck starts from zero with vtoi's nets preset and
# line_reset held until every bias has settled
RAMP = 0.5e-9
SETTLE = 30e-9
FIRST_LAUNCH = SETTLE + 1e-9
# long enough for the pulse former, short enough for a second edge 1.6 ns later
REFERENCE_HIGH = 1e-9
EDGE = 40e-12
# the whole sweep is a make target whose decks may run side by side, one thread each; the signoff bench runs
# its decks one after another
SWEEP = bool(os.environ.get("LINE_SWEEP"))
WORKERS = int(os.environ.get("LINE_WORKERS", "8")) if SWEEP else 1
CODE = 37
# the truncation-error control sets the step, under a ceiling for the idle start; on the fast-end deck at tt half
# the tolerance moved no tap 16 rise by more than 0.26 ps, for 21 % more points
TOLERANCE = 0.3
CEILING = 50e-12
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
TAP_NAMES = [f"tap{k}" for k in range(1, TAPS + 1)]
VTOI_NETS = ["i_main", "i_skip", "xvtoi.bias", "xvtoi.center", "xvtoi.source_main", "xvtoi.source_skip"]
TAP_LIST = " ".join(f"tap{k}_p tap{k}_n" for k in range(1, TAPS + 1))
LOG = []


def vtoi_preset(name, vc):
    """vtoi's nets at this vc, from an operating point of vtoi alone; they settle slowly from zero."""
    found = ngspice.node_voltages(f"{name}_preset", f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vvc vc 0 {vc:.4f}
xvtoi vc i_main i_skip vcc vdd 0 vtoi
""", r"xvtoi\.[\w.]+|i_main|i_skip")
    if not set(VTOI_NETS) <= set(found):
        raise ngspice.SimulationError("line: the preset operating point lacks vtoi's nets")
    return {"vc": vc} | {net: found[net] for net in VTOI_NETS}


def wave(points, scale="vdd"):
    """pwl text of a 0/1 level list [(time, level)], edges of EDGE."""
    text, level = [f"0 {{{scale}*{points[0][1]}}}"], points[0][1]
    for instant, new in points[1:]:
        if new == level:
            continue
        text += [f"{instant:.5e} {{{scale}*{level}}}", f"{instant + EDGE:.5e} {{{scale}*{new}}}"]
        level = new
    return " ".join(text)


class Schedule:
    """Reference edges of one deck, at one band and vc held from the start."""

    def __init__(self, band, vc):
        self.band, self.vc = band, vc
        self.launches = []
        self.time = FIRST_LAUNCH

    def launch(self, kind, spacing=None):
        """One reference edge, spacing after the last one or now; returns when its last lap has passed."""
        if spacing is not None:
            self.time = self.launches[-1]["reference"] + spacing
        delay = guess(self.band, self.vc)
        self.launches.append({"reference": self.time, "kind": kind, "band": self.band, "vc": self.vc})
        zero = self.time + 0.2e-9 + 7 * delay
        if kind == "short":
            return zero + 20 * delay
        return zero + (LAPS * TAPS + 20) * delay + 0.3e-9

    def finish(self, end):
        self.time = max(self.time, end)

    def levels(self):
        """Each control input's waveform: reset until the biases settle, the band held, the code static."""
        levels = {"line_reset": [(0.0, 1), (SETTLE, 0)], "band0": [(0.0, self.band & 1)],
                  "band1": [(0.0, self.band >> 1 & 1)]}
        return levels | {f"code{bit}": [(0.0, CODE >> bit & 1)] for bit in range(7)}

    def sources(self):
        reference = [(0.0, 0)]
        for launch in self.launches:
            reference += [(launch["reference"], 1), (launch["reference"] + REFERENCE_HIGH, 0)]
        levels = self.levels()
        lines = [f"vreference_source reference_source 0 pwl({wave(reference)})",
                 "xreference_driver ref_clk reference_source vdd_bench 0 sg13g2_buf_4",
                 f"vvc_source vc_source 0 {self.vc:.4f}",
                 "xvc_source vc_source vc 0 rppd w=1u l=4u"]
        for name, points in levels.items():
            lines.append(f"vsource_{name} source_{name} 0 pwl({wave(points)})")
            lines.append(f"xdriver_{name} {name} source_{name} vdd_bench 0 sg13g2_buf_1")
        return "\n".join(lines)


def guess(band, vc):
    """A generous cell delay for the length of a launch window."""
    scale = {"ss": 1.25, "ff": 0.9}.get(CORNER, 1.0)
    return scale * (52e-12 + 9e-12 * band) * (1 + 0.45 * (vc - FAST_VC) / (SLOW_VC - FAST_VC))


def deck(schedule, stop, preset, tolerance=TOLERANCE, ceiling=CEILING):
    codes = " ".join(f"code{k}" for k in range(7))
    return f"""
vcc vcc 0 pwl(0 0 {RAMP} {{vcc}})
vdd vdd 0 pwl(0 0 {RAMP} {{vdd}})
vdd_bench vdd_bench 0 pwl(0 0 {RAMP} {{vdd}})
{schedule.sources()}

* launch path
xpulse ref_clk width_p width_n step_p step_n pulse_p pulse_n vcc vdd 0 pulse_former
xline pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1
+ width_p width_n launch_skip_p launch_skip_n launch_main_p launch_main_n {TAP_LIST} vcc 0 line
xcounter tap16_p tap16_n launch_skip_p launch_skip_n launch_main_p launch_main_n line_reset
+ sel_p sel_n accept_p accept_n fb_en_p fb_en_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n arm vcc vdd 0 lap_counter
xvtoi vc i_main i_skip vcc vdd 0 vtoi

* phase detector gates and converters
xfeedback_gate tap16_p tap16_n fb_en_p fb_en_n feedback_p feedback_n vcc 0 lap_gate
xreference_gate launch_main_p launch_main_n vcc enable_low reference_p reference_n vcc 0 lap_gate
xfeedback_converter feedback_p feedback_n fb vcc vdd 0 cml2cmos
xreference_converter reference_p reference_n ref vcc vdd 0 cml2cmos
xenable_drop vcc enable_base enable_low 0 npn13G2 Nx=1
xenable_base vcc enable_base 0 rppd w=0.5u l=2u
xenable_load enable_low 0 0 rppd w=0.5u l=40u
* arm input of the phase detector, its arming flop held in reset
xarm_load arm vdd 0 arm_q vdd 0 pfd_dff

* slice 0 and its load, 100 fF a side
xselector {TAP_LIST} lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n launch_main_p launch_main_n {codes}
+ select_p select_n vcc vdd 0 selector
xbuffer select_p select_n slice_p slice_n vcc 0 out_buffer
xload_p slice_p 0 cap_cmim w=8.2u l=8.2u
xload_n slice_n 0 cap_cmim w=8.2u l=8.2u

* wire loads as in the core
{wires()}

.ic {" ".join(f"v({node})={value:.5f}" for node, value in preset.items())}
.save {saved()}
{ngspice.stepping(tolerance, ceiling, stop)}
"""


def wires():
    loads = {name: 3 for name in ("pulse", "step", "width", "sel", "accept", "fb_en", "feedback", "reference",
                                  "select")}
    loads |= {"launch_main": 10, "lap0": 10, "lap1": 10, "lap2": 10}
    lines = [f"xwire_{name}_{side} {name}_{side} 0 cparasitic c={value}f"
             for name, value in loads.items() for side in "pn"]
    lines += [f"xwire_{name} {name} 0 cparasitic c=5f" for name in ("fb", "ref", "arm", "vc")]
    return "\n".join(lines)


PROBES = {**{name: f"v({name}_p)-v({name}_n)" for name in TAP_NAMES + ["launch_skip", "launch_main", "sel",
                                                                         "accept", "slice"]},
          "gated_main": "v(xline.gated_main_p)-v(xline.gated_main_n)",
          "gated_skip": "v(xline.gated_skip_p)-v(xline.gated_skip_n)",
          "launched": "v(xcounter.l1_p)-v(xcounter.l1_n)",
          "vc": "v(vc)", "i_main": "v(i_main)", "i_skip": "v(i_skip)"}


def saved():
    return " ".join(sorted(set(re.findall(r"v\(([\w.]+)\)", " ".join(PROBES.values())))))


def simulated(name, text):
    return ngspice.run(name, text, list(PROBES.values()), minutes=40)


def simulate(name, schedule, stop, preset_vc):
    started = clock.time()
    data = simulated(name, deck(schedule, stop, vtoi_preset(name, preset_vc)))
    points, seconds = ngspice.statistics(name)
    LOG.append(f"{name}: {points} points, {seconds:.1f} s transient, {clock.time() - started:.1f} s wall")
    columns = [data[key] for key in data if key != "time"]
    run = dict(zip(PROBES, columns))
    run["time"] = data["time"]
    return run, points, seconds


def examine(run, schedule, lock_delay=None):
    """Each launch of a deck: accepted or refused, its time zero, first-pass delay and pulses per tap."""
    t = run["time"]
    rises = {name: measure.crossings(t, run[name], 0.0, +1) for name in TAP_NAMES}
    main_rises = measure.crossings(t, run["launch_main"], 0.0, +1)
    skip_rises = measure.crossings(t, run["launch_skip"], 0.0, +1)
    gated = measure.pulses(t, run["gated_main"])
    gated_skip = measure.pulses(t, run["gated_skip"])
    launched_falls = measure.crossings(t, run["launched"], 0.0, -1)
    found = []
    for launch in schedule.launches:
        reference = launch["reference"]
        found.append(dict(launch) | measure.launch_entry(reference, main_rises, skip_rises, gated, gated_skip))
    accepted = [entry for entry in found if entry["accepted"]]
    for index, entry in enumerate(accepted):
        zero = entry["zero"]
        if entry["kind"] in ("full", "short", "lock"):
            first = [edges[edges > zero][0] if np.any(edges > zero) else np.nan for edges in rises.values()]
            entry["delay"] = measure.cell_delay(first)
        else:
            entry["delay"] = lock_delay or accepted[0]["delay"]
        delay = entry["delay"]
        following = accepted[index + 1]["zero"] if index + 1 < len(accepted) else t[-1] + TAPS * delay
        entry |= measure.launch_tally(list(rises.values()), zero, following, delay, LAPS)
        widths = []
        for tap, name in enumerate(TAP_NAMES, start=1):
            low, high = measure.launch_window(tap, zero, following, delay)
            widths += [(name, rise, fall - rise) for rise, fall in measure.pulses(t, run[name]) if low <= rise < high]
        entry["widths"] = widths
        entry["runts"] = measure.runts(widths, delay, LAPS)
        falls = launched_falls[launched_falls > zero]
        entry["launched_fall"] = falls[0] if falls.size else np.nan
    for entry in found:
        delay = entry.get("delay") or lock_delay or LOCK_DELAY
        entry["gate_runts"] = measure.runts([("gate", rise, fall - rise) for rise, fall in entry["gates"]], delay, LAPS)
    return found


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


def single_deck(band, vc, kind="full"):
    """One launch into the empty line at this band and vc; a short one covers the first pass only."""
    schedule = Schedule(band, vc)
    schedule.finish(schedule.launch(kind))
    return schedule


def lock_deck(band, vc):
    """A launch into the empty line, then launches at lap 8's trailing edge and 50 ps either side (R3)."""
    schedule = Schedule(band, vc)
    schedule.launch("lock")
    for spacing in (PERIOD, PERIOD + 50e-12, PERIOD - 50e-12):
        end = schedule.launch("r3", spacing)
    schedule.finish(end)
    return schedule


def accept_deck(band, vc):
    """Second launches swept across the accept instant (R4); a refused one is followed by a launch into the
    line emptied after lap 8."""
    schedule = Schedule(band, vc)
    end = schedule.launch("lock")
    for step in ACCEPT_STEPS:
        end = schedule.launch("r4", ACCEPT_SPACING + step)
        if step < 0:
            end = schedule.launch("anchor", ANCHOR_SPACING)
    schedule.finish(end)
    return schedule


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
