import os

import numpy as np

from modulophase import core_decks, line_decks, measure, ngspice
from modulophase.line_decks import LAPS, PERIOD, TAPS

# the specification's ten periods from the model's lock, the pump on in the LOCKED gear throughout: four at the
# period, three after a small step of the period, three after a large one. From the warm start the first period
# moves by about 30 ps, since no pulse runs ahead of the first launch, and the periods from the third on by 2.4 ps
# or less (CI's run of 71dc852, six periods at T), so the steps come after the fourth
LOCKED_PERIODS = 4
SMALL_STEP = 80e-12
SMALL_PERIODS = 3
LARGE_STEP = 1e-9
LARGE_PERIODS = 3
STEPS = [0.0] * LOCKED_PERIODS + [SMALL_STEP] * SMALL_PERIODS + [SMALL_STEP + LARGE_STEP] * LARGE_PERIODS
PERIODS = len(STEPS)
# the line decks run at the core deck's own step settings (core_decks.TOLERANCE under core_decks.CEILING); a deck
# at half the tolerance checks them (doc/step_settings.rst)
LINE_STEPPING = (float(os.environ.get("CYCLES_LINE_TOLERANCE", core_decks.TOLERANCE)), core_decks.CEILING)
# in its three periods the large step moves vc only part of the way to its lock (the model's 128 tD reached T +
# 148 ps at tt and T + 185 ps at ff), mostly inside the near-lock points. A deck past the large step's lock runs
# only when the model's periods leave the measured curve, and aims this far beyond that lock, since the line's gain
# falls with vc and at ff a first deck aimed 50 ps beyond fell short
LARGE_MARGIN = 150e-12
LARGE_DECKS = 2
# a reference edge rises and falls in this time, as the core deck's pulse source
REFERENCE_EDGE = 40e-12
CORE_PROBES = {name: core_decks.PROBES[name] for name in
               ("vc", "feedback", "reference", "launch", "gated", "supply_vcc", "supply_vdd")} | {
    f"tap{k}": core_decks.PROBES[f"tap{k}"] for k in range(1, TAPS + 1)} | {"fb": "v(xdut.fb)", "ref": "v(xdut.ref)"}


def band_search(search, window):
    """The controller's binary band search, one line deck a trial at the search level, on the detector's
    early threshold; returns the chosen band and each trial's point by band."""
    points = {band: [] for band in range(line_decks.BANDS)}
    trials = {}
    while True:
        band, done = measure.band_trial(trials, PERIOD, window)
        if done:
            break
        found, _, _ = line_decks.line_deck(f"line_trial{band}", search, [band], LINE_STEPPING)
        trials[band] = (found[0]["edge128"], found[0]["laps"] >= LAPS)
        points[band].append((search, found[0]["edge128"], found[0]))
    if band is None:
        raise ValueError("no band is early at the search level: 128 tD " + ", ".join(
            f"band {key} {value[0] * 1e9:.4f} ns" for key, value in sorted(trials.items())))
    return band, points


def large_step_points(band, points, target, warm=None):
    """Decks in the chosen band until a point lies past target, so the model's curve spans the large step."""
    for attempt in range(LARGE_DECKS + 1):
        curve = sorted((vc, delay) for vc, delay, _ in points[band])
        if curve[-1][1] >= target:
            return
        if attempt == LARGE_DECKS:
            break
        vc = round(measure.secant(curve, target + LARGE_MARGIN, curve[0][0], line_decks.LOCK_VC_LIMIT), 4)
        if any(abs(vc - point[0]) < 1e-4 for point in curve):
            break
        name = f"line_large{attempt}"
        found, _, _ = line_decks.line_deck(name, vc, [band], LINE_STEPPING, warm)
        if found[0]["laps"] < LAPS:
            raise ValueError(f"{name}: the launch in band {band} at {vc:.4f} V made {found[0]['laps']} laps at tap 16")
        points[band].append((vc, found[0]["edge128"], found[0]))
    raise ValueError(f"band {band}: no point reaches 128 tD {target * 1e9:.4f} ns after {LARGE_DECKS} decks")


def reference_times(first):
    """Rising edges of the reference: the first at first, then one period of T + step for each step."""
    return first + np.concatenate([[0.0], np.cumsum(PERIOD + np.array(STEPS))])


def core_periods(band, vc):
    """The whole deck as core_decks.py builds it, in band with vc preset at vc, and the reference stepped as
    STEPS; returns the waveforms by probe, the vc preset and the reference's rising edges."""
    start = core_decks.start_vc(vc)
    first = core_decks.FIRST_REFERENCE
    rises = reference_times(first)
    # the last pair's window closes half the median period after its reference edge, which reaches the PFD's
    # input path a few hundred ps after the source's
    stop = rises[-1] + np.median(np.diff(rises)) / 2 + 1e-9
    levels = core_decks.control_levels(band=band, gear=0)
    initial = core_decks.preset_lines(vc, start, "xdut.", True)
    reference = core_decks.reference_source(rises, REFERENCE_EDGE)
    # every thermal node starts at its running rise, from the same deck's first period
    holds, nodes, heat = core_decks.warm_holds("cycles", levels, first, PERIOD, initial, reference)
    text = core_decks.core_deck(levels, first, PERIOD, initial, core_decks.saves(CORE_PROBES.values()),
                                core_decks.analysis(stop), reference)
    data = ngspice.run("cycles", text + "\n" + holds, list(CORE_PROBES.values()), minutes=120, vce=False)
    wave = dict(zip(CORE_PROBES, list(data.values())[1:]))
    wave["time"] = data["time"]
    wave["thermal_rises"] = heat
    return wave, start, rises

