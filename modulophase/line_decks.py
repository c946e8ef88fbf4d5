import os
import re

import numpy as np

from modulophase import core_decks, measure, ngspice, thermal

TAPS = 16
BANDS = 4
LAPS = 8
LOCK_DELAY = 62.5e-12
PERIOD = 8e-9
FAST_VC, MIDDLE_VC, SLOW_VC = 0.30, 0.60, 0.90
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
CODE = 37
# the truncation-error control sets the step, under a ceiling for the idle start, at the whole core deck's
# settings in every bench; on the cycles bench's line decks at tt half the tolerance moved no tap 16 rise by more
# than 0.52 ps. Against trtol 0.3 two mismatch samples at the lock point moved DNL and INL by at most 0.0015 LSB
# and the lock delay by 0.006 ps, in 0.58 times the CPU minutes
TOLERANCE = float(os.environ.get("LINE_TOLERANCE", "3"))
CEILING = 50e-12
MODEL_STEPPING = (float(os.environ.get("MODEL_LINE_TOLERANCE", str(TOLERANCE))), CEILING)
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
TAP_NAMES = [f"tap{k}" for k in range(1, TAPS + 1)]
VTOI_NETS = ["i_main", "i_skip", "xvtoi.bias", "xvtoi.center", "xvtoi.source_main", "xvtoi.source_skip"]
TAP_LIST = " ".join(f"tap{k}_p tap{k}_n" for k in range(1, TAPS + 1))
# the bench's log, one list for every deck module in the process
LOG = []
LINE_SETTLE = SETTLE
# launches in one deck are spaced so that lap 8 has left tap 16 before the band changes
LAUNCH_LEAD = 0.2e-9
SWITCH_MARGIN = 0.3e-9
# the band switches of all 30 line cells hang on one kit buffer each: band0 settles in about 5 ns, band1
# (twice the switch width) was still moving the lap time by 2 ps a lap 6 ns after its edge
BAND0_SETTLE = 10e-9
BAND_SETTLE = 20e-9
LOCK_VC_LIMIT = 0.9
# near-lock decks: the points sit this far outside the errors that a step response passes through
LOCK_MARGIN = 25e-12
# a first guess of the line's gain near lock; it only places the first near-lock deck
GAIN_GUESS = 8e-9
# widest vc span of the two points that bracket the response; the model interpolates straight between them
LOCK_SPAN = 0.04
NEAR_LOCK_DECKS = 4
# memory decks: the spacing of launches one period apart steps once each way and holds for two launches, so
# that each launch's prior error (the 128th edge of the launch before against its own time zero) changes while
# vc stays put, and the second launch at each spacing tells a lasting term from a passing one
MEMORY_STEP = 40e-12
MEMORY_SPACINGS = (PERIOD, PERIOD, PERIOD + MEMORY_STEP, PERIOD + MEMORY_STEP, PERIOD - MEMORY_STEP,
                   PERIOD - MEMORY_STEP)
# the early side alone, where a period step of the reference puts the error: the spacing steps up twice and
# comes back, so that a drift shows against the first launches at the period
MEMORY_EARLY_SPACINGS = (PERIOD, PERIOD + MEMORY_STEP, PERIOD + MEMORY_STEP, PERIOD + 2 * MEMORY_STEP,
                         PERIOD + 2 * MEMORY_STEP, PERIOD)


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


def deck(schedule, stop, preset, tolerance=TOLERANCE, ceiling=CEILING, save=None):
    codes = " ".join(f"code{k}" for k in range(7))
    save = f".save {saved()}" if save is None else save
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
{save}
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


class Launches(Schedule):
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
                delay = guess(previous["band"], vc)
                passed = previous["reference"] + LAUNCH_LEAD + (7 + LAPS * TAPS + 8) * delay
                wait = BAND_SETTLE if (band ^ previous["band"]) & 2 else BAND0_SETTLE
                self.switches.append((passed + SWITCH_MARGIN, band))
                self.time = passed + SWITCH_MARGIN + wait
            self.band = band
            self.launches.append({"reference": self.time, "kind": "full", "band": band, "vc": vc})
        delay = guess(bands[-1], vc)
        self.time += LAUNCH_LEAD + (7 + LAPS * TAPS + 2) * delay

    def levels(self):
        """The line bench's control waveforms with the band stepped at each switch and reset for this settle."""
        bands = [(0.0, self.launches[0]["band"])] + self.switches
        return super().levels() | {"line_reset": [(0.0, 1), (self.settle, 0)],
                                   "band0": [(time, band & 1) for time, band in bands],
                                   "band1": [(time, band >> 1 & 1) for time, band in bands]}


def warm_preset(name, vc):
    """vtoi's nets and the lap counter's bias net at this vc."""
    return vtoi_preset(name, vc) | core_decks.counter_bias()


def warm_line(name, vc, band, stepping=MODEL_STEPPING):
    """The running rise of every npn13G2 of a line deck: one launch at this band and vc with the lap counter's
    bias preset and every thermal node held at zero, rth times each device's mean power over the period from
    the launch. Returns the nodes and rises, for line_deck's warm start."""
    schedule = Launches(vc, [band])
    start = schedule.launches[0]["reference"]
    build = lambda save: deck(schedule, start + PERIOD + 0.2e-9, warm_preset(name, vc), *stepping, save=save)
    nodes, rises = thermal.warm_targets(name, build, start, start + PERIOD)
    LOG.append(f"{name}: {len(nodes)} thermal nodes at vc {vc:.4f} V in band {band}, largest rise {rises.max():.3f} K")
    return nodes, rises


def launched(name, schedule, stepping=MODEL_STEPPING, warm=None):
    """Run a schedule's deck under stepping, from a warm start with warm (nodes and rises from warm_line); returns
    the waveforms by probe, the time points and the transient seconds."""
    vc = schedule.vc
    if warm is None:
        text = deck(schedule, schedule.time, vtoi_preset(name, vc), *stepping)
    else:
        text = deck(schedule, schedule.time, warm_preset(name, vc), *stepping) + "\n" + thermal.hold_lines(
            *warm, release=schedule.launches[0]["reference"])
    data = simulated(name, text)
    points, seconds = ngspice.statistics(name)
    run = dict(zip(PROBES, [data[key] for key in data if key != "time"]))
    run["time"] = data["time"]
    return run, points, seconds


def line_deck(name, vc, bands, stepping=MODEL_STEPPING, warm=None):
    """One line deck under stepping (tolerance, ceiling); returns per launch its band, 128th edge against
    gated_main (s) and tap 16 rises. With warm (nodes and rises from warm_line) the lap counter's bias is
    preset and every thermal node starts at its rise, let go at the first launch."""
    schedule = Launches(vc, bands)
    run, points, seconds = launched(name, schedule, stepping, warm)
    LOG.append(f"{name}: vc {vc:.4f} V, bands {list(bands)}, {points} points, {seconds / 60:.2f} transient minutes")
    found = []
    for entry in examine(run, schedule):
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


def near_lock(band, points, low, high, stepping=MODEL_STEPPING, warm=None):
    """Decks in the chosen band until two points, at most LOCK_SPAN apart, bracket 128 tD from low to high."""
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
        found, _, _ = line_deck(name, vc, [band], stepping, warm)
        if found[0]["laps"] < LAPS:
            raise ValueError(f"{name}: the launch in the chosen band {band} at {vc:.4f} V made {found[0]['laps']} "
                             f"laps at tap 16, so the loop has no 128th edge there")
        points[band].append((vc, found[0]["edge128"], found[0]))
    raise ValueError(f"band {band}: no two points within {LOCK_SPAN * 1e3:.0f} mV bracket 128 tD from "
                     f"{low * 1e9:.4f} to {high * 1e9:.4f} ns after {NEAR_LOCK_DECKS} decks")


class Spaced(Launches):
    """Launches one period apart at one band and vc: the first into the empty line, each later one its spacing
    after the one before."""

    def __init__(self, vc, band, spacings, settle=LINE_SETTLE):
        super().__init__(vc, [band], settle)
        if not len(spacings):
            raise ValueError("a spaced deck needs one or more spacings")
        for spacing in spacings:
            if not ACCEPT_SPACING < spacing < 2 * PERIOD:
                raise ValueError(f"a spacing of {spacing * 1e9:.4f} ns would be refused or leave the line empty")
            end = self.launch("running", spacing)
        self.finish(end)


def spaced_deck(name, vc, band, spacings, stepping=MODEL_STEPPING, warm=None):
    """One deck of launches one period apart (Spaced); returns per launch its reference edge, time zero, 128th
    edge against its time zero and tap 16 pulse widths lap by lap (s), then the time points and transient seconds.
    Every launch must be accepted and make every lap at tap 16."""
    schedule = Spaced(vc, band, spacings)
    run, points, seconds = launched(name, schedule, stepping, warm)
    LOG.append(f"{name}: vc {vc:.4f} V, band {band}, {len(schedule.launches)} launches, {points} points, "
               f"{seconds / 60:.2f} transient minutes")
    return spaced_records(name, run, schedule), points, seconds


def spaced_records(name, run, schedule):
    """spaced_deck's records of each launch from a run's waveforms."""
    found = []
    for index, entry in enumerate(examine(run, schedule)):
        if not entry["accepted"]:
            raise ValueError(f"{name}: launch {index} at {entry['reference'] * 1e9:.3f} ns was refused")
        if entry["laps"] != LAPS:
            raise ValueError(f"{name}: launch {index} made {entry['laps']} laps at tap 16, not {LAPS}")
        edge = measure.lap_edge(entry["zero"], entry["edges"][TAPS - 1])
        widths = [width for tap, _, width in entry["widths"] if tap == TAP_NAMES[-1]]
        found.append({"reference": entry["reference"], "zero": entry["zero"], "edge128": edge,
                      "whole": entry["whole"], "tap16_widths": widths})
        LOG.append(f"{name}: launch {index}: time zero {entry['zero'] * 1e9:.4f} ns, 128 tD {edge * 1e9:.4f} ns")
    return found
