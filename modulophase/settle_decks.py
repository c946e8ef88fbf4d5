import os
import re
from pathlib import Path

import numpy as np

from modulophase import core_decks, line_decks, measure, ngspice, pump_decks
from modulophase.line_decks import LAPS, LOCK_VC_LIMIT, LOG, PERIOD, TAPS, Launches

SETTLE_GEAR = 0
SETTLE_FIRST_REFERENCE = core_decks.FIRST_REFERENCE
# the line decks run at the whole core deck's step settings, as the cycles bench's
LINE_STEPPING = (core_decks.TOLERANCE, core_decks.CEILING)
# the near-lock decks aim late and just early of the lock; a first guess of the line gain aims the first
GAIN_GUESS = 10e-9
LATE_TARGET = 80e-12
EARLY_TARGET = 40e-12
LATE_ENOUGH = 60e-12
NEAR_DECKS = 3
# time step ceiling and tolerance of the settling run; the behavioural line's edges are smooth functions of its
# phase. XSPICE devices cut a trtol over 1 to 1. At tt trtol 0.3 took 98,760 points and 20.9 CPU minutes for
# 34 periods, and its first four errors came within 0.03 ps of trtol 0.15
SETTLE_STEP = float(os.environ.get("SETTLE_CEILING", "10e-12"))
SETTLE_TOLERANCE = float(os.environ.get("SETTLE_TOLERANCE", "0.6"))
# KLU's factorisation gave NaN at this deck's first step (from 5 fs, with the pump of seven slices) where Sparse 1.3
# passes with the same deck
SETTLE_SOLVER = "sparse"
# the behavioural line and lap counter, with the fit as parameters
CELLS = Path(__file__).resolve().parents[1] / "benches" / "fixtures" / "settle_cells.spice"
# the behavioural line starts a launch where the pulse passes this level, as the line decks time the pulse
START_LEVEL = 0.1
SETTLE_EXTRA = {"pulse": "v(pulse_p)-v(pulse_n)", "step": "v(step_p)-v(step_n)", "width": "v(width_p)-v(width_n)",
                "fb_en": "v(fb_en_p)-v(fb_en_n)", "tap16_p": "v(tap16_p)", "launch_main_p": "v(launch_main_p)",
                "fb_en_p": "v(fb_en_p)", "arm": "v(arm)",
                "latch": "v(xline.xgate1.ckd_p)-v(xline.xgate1.ckd_n)"}
SETTLE_PROBES = {"vc": "v(vc)",
                 "feedback": "v(xdut.feedback_p)-v(xdut.feedback_n)",
                 "reference": "v(xdut.reference_p)-v(xdut.reference_n)",
                 "tap16": "v(xdut.tap16_p)-v(xdut.tap16_n)",
                 "launch": "v(xdut.launch_main_p)-v(xdut.launch_main_n)",
                 "fb_en": "v(xdut.fb_en_p)-v(xdut.fb_en_n)",
                 "arm": "v(xdut.arm)"}


def settle_line_deck(name, vc, bands, timed=False):
    """A model bench line deck that also keeps the launch chain's inputs, the counter's outputs and single-ended
    levels; returns per launch the line deck record and, for a whole launch, its timing."""
    schedule = Launches(vc, bands)
    text = line_decks.deck(schedule, schedule.time, line_decks.vtoi_preset(name, vc), *LINE_STEPPING)
    extra = " ".join(sorted(set(re.findall(r"v\(([\w.]+)\)", " ".join(SETTLE_EXTRA.values())))))
    if text.count("\n.save ") != 1:
        raise ValueError("the line deck's save line is not as expected")
    text = text.replace("\n.save ", f"\n.save {extra} ")
    probes = line_decks.PROBES | SETTLE_EXTRA
    data = ngspice.run(name, text, list(probes.values()), minutes=40)
    points, seconds = ngspice.statistics(name)
    run = dict(zip(probes, [data[key] for key in data if key != "time"]))
    run["time"] = data["time"]
    LOG.append(f"{name}: vc {vc:.4f} V, bands {list(bands)}, {points} points, {seconds / 60:.2f} transient minutes")
    found = []
    for entry in line_decks.examine(run, schedule):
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
    # the skip gate latches accept where its delayed clock turns
    latch = measure.first_near(measure.crossings(time, run["latch"], 0.0, +1), skip, 2 * cell, 4 * cell)
    skip_count, main_count, zero_count, latch_count = measure.in_cell_delays(
        pulses[-1], [skip, main, zero, latch], delay128)
    falls = measure.crossings(time, run["tap16"], 0.0, -1)
    falls = falls[falls > zero][:LAPS]
    fb_delay = measure.lap_event_delay(falls, measure.crossings(time, run["fb_en"], 0.0, +1), LAPS - 1)
    arm_delay = measure.lap_event_delay(falls, measure.crossings(time, run["arm"], pump_decks.vdd() / 2, +1), 2)
    accept_delay = measure.lap_event_delay(falls, measure.crossings(time, run["accept"], 0.0, +1), LAPS - 1)
    lap8 = zero + delay128
    fb_rise = falls[LAPS - 2] + fb_delay
    arm_rise = falls[1] + arm_delay
    return {
        "cell": cell,
        "skip": float(skip_count), "main": float(main_count), "zero": float(zero_count),
        "latch": float(latch_count),
        "width": float(measure.in_cell_delays(steps[-1], [widths[0]], delay128)[0]),
        "tap16": measure.edge_shape(time, run["tap16_p"], lap8 - 4 * cell, lap8 + 4 * cell),
        "launch": measure.edge_shape(time, run["launch_main_p"], main - 4 * cell, main + 4 * cell),
        "counter": measure.edge_shape(time, run["fb_en_p"], fb_rise - 4 * cell, fb_rise + 4 * cell),
        "arm": measure.edge_shape(time, run["arm"], arm_rise - 4 * cell, arm_rise + 4 * cell),
        "fb_delay": fb_delay, "arm_delay": arm_delay, "accept_delay": accept_delay,
    }


def settle_points(search_level, window):
    """The controller's band trials at the search level, a deck each, then decks of the chosen band near the lock
    until one lies late by at least LATE_ENOUGH and one early; returns the chosen band and its records."""
    at_search, trials = {}, {}
    while True:
        band, done = measure.band_trial(trials, PERIOD, window)
        if done:
            break
        # the cycles bench's own trial deck, so that the two runs at a corner share it
        (found,), _, _ = line_decks.line_deck(f"line_trial{band}", search_level, [band], LINE_STEPPING)
        entry = {key: found[key] for key in ("band", "vc", "laps", "edge128")} | {"deck": f"line_trial{band}"}
        at_search[band] = entry
        trials[band] = (entry["edge128"], entry["laps"] >= LAPS)
    if band is None:
        raise ValueError(f"no band is early at the search level {search_level:.4f} V: 128 tD " + ", ".join(
            f"band {key} {value[0] * 1e9:.4f} ns" for key, value in sorted(trials.items())))
    points = [at_search[band]]
    targets = {"late": PERIOD + LATE_TARGET, "early": PERIOD - EARLY_TARGET}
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


def cell_parameters(coefficients, vc_range, timing, vcc, vdd):
    """The fit as the parameters of the behavioural line and lap counter (benches/fixtures/settle_cells.spice)."""
    cell = timing["cell"]
    # 128 tD in ns against the clamped vc
    a2, a1, a0 = (np.concatenate([np.zeros(3 - len(coefficients)), coefficients]) * 1e9).tolist()
    tap_low, tap_high, tap_rise = timing["tap16"]
    launch_low, launch_high, launch_rise = timing["launch"]
    counter_low, counter_high, counter_rise = timing["counter"]
    _, arm_high, arm_rise = timing["arm"]
    # a tanh edge spans 1.386 of its width from 20 to 80 %, a linear dac edge 0.6 of its ramp
    counter_ramp, arm_ramp = counter_rise / 0.6, arm_rise / 0.6
    # the counter's gates take 5 ps each
    logic = 5e-12
    clock_delay = max(1e-12, timing["fb_delay"] - logic - counter_ramp / 2)
    arm_delay = max(1e-12, timing["arm_delay"] - clock_delay - 2 * logic - arm_ramp / 2)
    # accept after lap 7: the toggle, its gate, an inverter of 1 ps and the latch's 10 ps
    accept_delay = max(1e-12, timing["accept_delay"] - clock_delay - logic - 11e-12 - counter_ramp / 2)
    line_values = {"a2": a2, "a1": a1, "a0": a0, "vc_low": vc_range[0], "vc_high": vc_range[1], "supply": vcc,
                   "skip": timing["skip"], "main": timing["main"], "zero": timing["zero"], "width": timing["width"],
                   "gate_latch": timing["latch"],
                   "launch_edge": launch_rise / 1.386 / cell, "tap_edge": tap_rise / 1.386 / cell,
                   "launch_low": launch_low, "launch_high": launch_high, "tap_low": tap_low, "tap_high": tap_high}
    counter_values = {"supply": vcc, "logic_supply": vdd, "counter_low": counter_low, "counter_high": counter_high,
                      "arm_high": arm_high, "counter_ramp": counter_ramp, "arm_ramp": arm_ramp,
                      "clock_delay": clock_delay, "arm_delay": arm_delay, "accept_delay": accept_delay}
    text = lambda values: " ".join(f"{name}={value:.6g}" for name, value in values.items())
    return text(line_values), text(counter_values)


def settle_core(line_parameters, counter_parameters):
    """dll_core as the product loads it, with the line and lap counter instances on the behavioural cells with
    these parameters and the selector, its output buffer and its output wires left out."""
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
            statement = " ".join(words[:-3] + ["vcc", "vss", "vc", "settle_line", line_parameters])
            if words[-3:-1] != ["vcc", "vss"]:
                raise ValueError("dll_core's line instance does not end on vcc vss")
            changed.add(name)
        elif name == "xcounter" and words[-1] == "lap_counter":
            statement = " ".join(words[:-1] + ["settle_lap_counter", counter_parameters])
            changed.add(name)
        kept.append(statement)
    expected = {"xselector", "xbuffer", "xwire_select_p", "xwire_select_n", ".subckt", ".ends", "xline", "xcounter"}
    if changed != expected:
        raise ValueError(f"dll_core lacks {sorted(expected - changed)} as the settling run expects it")
    return "\n".join(kept)


def settle_controls(band):
    """Control inputs through kit buffers: the loop bench's levels with the chosen band and the gear low, as
    when LOCKED; the code inputs reach only the selector, which is left out, so they share one buffer."""
    levels = core_decks.control_levels(band=band, gear=SETTLE_GEAR)
    lines = []
    for name, points in levels.items():
        if name.startswith("code"):
            continue
        wave = " ".join(f"{time:.4g} {{vdd*{level}}}" for time, level in points)
        lines += [f"vsource_{name} source_{name} 0 pwl({wave})",
                  f"xdriver_{name} {name} source_{name} vdd_bench 0 sg13g2_buf_1"]
    lines += ["vsource_code source_code 0 0", "xdriver_code code source_code vdd_bench 0 sg13g2_buf_1"]
    return "\n".join(lines)


def settle_deck(parameters, band, held, start, stop):
    core = settle_core(*parameters)
    # the instance takes dll_core's ports in their order: each on the net of its name, the code bits on one
    ports = next(row for row in core.split("\n") if row.startswith(".subckt settle_core")).split()[2:]
    nets = " ".join("code" if re.fullmatch(r"code\d", port) else "0" if port == "vss" else port for port in ports)
    saves = sorted({found for probe in SETTLE_PROBES.values() for found in re.findall(r"[vi]\([\w.]+\)", probe)})
    return f"""
.include "{CELLS}"
{core}
vcc vcc 0 pwl(0 0 0.5n {{vcc}})
vdd vdd 0 pwl(0 0 0.5n {{vdd}})
vdd_bench vdd_bench 0 pwl(0 0 0.5n {{vdd}})

* reference through a kit buffer
vreference reference_source 0 pulse(0 {{vdd}} {SETTLE_FIRST_REFERENCE} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})
xreference_driver ref_clk reference_source vdd_bench 0 sg13g2_buf_4

{settle_controls(band)}

xdut {nets} settle_core
* slice outputs, left open by the missing selector, held by kit resistors
xslice_p vcc slice_p 0 rppd w=1u l=4u
xslice_n vcc slice_n 0 rppd w=1u l=4u

{core_decks.preset_lines(held, start, "xdut.")}
.save {" ".join(saves)}
{ngspice.stepping(SETTLE_TOLERANCE, SETTLE_STEP, stop, solver=SETTLE_SOLVER)}
"""
