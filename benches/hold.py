import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import block_runs, line_decks, measure, ngspice  # noqa: E402

PERIOD = 8e-9
LAPS = 8
ENDS = (-40.0, 125.0)
# vc's working range; the band search's level sits inside it by the delay's temperature drift
RANGE = (0.35, 0.85)
SOURCE = ("schematic line decks (loaded as in the core) at the typical process and supplies: the controller's "
          "binary band search at this run's temperature, then the chosen band at both ends of vc's range at the "
          "other end of the temperature range and at the top of the range here")


def temperature():
    try:
        value = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise ValueError("SIGNOFF_TEMP is missing or garbled") from None
    if value not in ENDS:
        raise ValueError(f"the hold bench runs at {ENDS[0]:g} or {ENDS[1]:g} C, not {value:g} C")
    return value


def at(label, value, header):
    """Point the runs that follow at their own folder and at the corner's models at this temperature."""
    folder = Path(os.environ["SIGNOFF_DIR"]) / label
    folder.mkdir(parents=True, exist_ok=True)
    moved = folder / "header.spice"
    moved.write_text(ngspice.header_at(header.read_text(), value))
    os.environ["SIGNOFF_HEADER"] = str(moved)
    os.environ["SIGNOFF_DIR"] = str(folder)


def delay(name, vc, band):
    """128 tD of one launch; a launch that dies before lap 8 gives the loop no 128th edge, so it fails."""
    found, _, _ = line_decks.line_deck(name, vc, [band])
    if found[0]["laps"] < LAPS:
        raise ValueError(f"{name}: the launch in band {band} at {vc:.3f} V made {found[0]['laps']} laps at tap 16")
    return found[0]["edge128"]


def search(level, window):
    """The controller's binary search, most significant bit first, each trial a launch at the search level;
    band 0 is tried last only when every other band is too slow. Returns the band and the trials' delays."""
    trials, chosen = {}, 0
    for bit in (1, 0):
        band = chosen | 1 << bit
        trials[band] = delay(f"trial_band{band}", level, band)
        if trials[band] - PERIOD < -window:
            chosen = band
    if chosen == 0:
        trials[0] = delay("trial_band0", level, 0)
        if trials[0] - PERIOD >= -window:
            return None, trials
    return chosen, trials


def main():
    header, _ = ngspice.environment_files()
    own = temperature()
    other = ENDS[1] if own == ENDS[0] else ENDS[0]
    base = os.environ["SIGNOFF_DIR"]
    figures = {}

    # band search here
    at("here", own, header)
    level = block_runs.loop_cap_run()["search1"][0]
    window = min(block_runs.window().values())
    band, trials = search(level, window)
    for index, value in trials.items():
        figures[f"trial_band{index}_delay128_ns"] = value * 1e9
    if band is None:
        raise ValueError(f"{own:g} C: no band is early at the search level {level:.4f} V")
    top = delay("top_here", RANGE[1], band)

    # the same band at the other end of the temperature range
    os.environ["SIGNOFF_DIR"] = base
    at("other", other, header)
    low, high = (delay(f"{name}_other", vc, band) for name, vc in zip(("bottom", "top"), RANGE))
    cases = [(f"band {band} chosen at {own:g} C, at {own:g} C", trials[band], top),
             (f"band {band} chosen at {own:g} C, at {other:g} C", low, high)]
    margin, worst = measure.hold_margin(cases, PERIOD)

    figures |= {"band": band, "search_level_v": level, "window_ps": window * 1e12,
                "delay128_top_here_ns": top * 1e9, "delay128_bottom_other_ns": low * 1e9,
                "delay128_top_other_ns": high * 1e9, "margin_ps": margin * 1e12}
    vce, where = ngspice.vce_figures()
    figures |= vce
    figures |= ngspice.usage()
    print(f"source: {SOURCE}")
    print(f"worst case: {worst}; the search level stands for the bottom of the range here; {where}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    ngspice.bench_main("hold", main, line_decks.LOG)
