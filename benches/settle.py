import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import core_decks, measure, ngspice, pump_decks  # noqa: E402
from modulophase.block_runs import early_window, loop_cap_run  # noqa: E402
from modulophase.line_decks import CORNER, LAPS, LOG, PERIOD  # noqa: E402
from modulophase.settle_decks import (SETTLE_FIRST_REFERENCE, SETTLE_GEAR, SETTLE_PROBES,  # noqa: E402
                                      SETTLE_STEP, SETTLE_TOLERANCE, cell_parameters, settle_deck,
                                      settle_points)

# the specification's settling run with the line and lap counter behavioural, fitted to this
# run's own line decks at the corner, and every other block of dll_core on transistors
# paired periods after the first reference, in the LOCKED gear: the first periods at tt remove 8 % of the error a
# period, so it falls from about 115 ps to under 12 ps, where it moves by under a picosecond a period, in about 27;
# the last 8 give the settled figure
# at ss the first periods remove about 2 % of the error a period (-112 to -33 ps in 34 periods, signoff sim of
# 64443a6), so the run there is longer
SETTLE_PERIODS = int(os.environ.get("SETTLE_PERIODS", 50 if CORNER == "ss" else 34))
SETTLED_PERIODS = 8
SETTLE_CLEAR = core_decks.SETTLE
SETTLE_CP_ENABLE = core_decks.CP_ENABLE
# the start: vc held where the fitted 128 tD is this far from the period, so the first error passes 100 ps. It
# starts early: the second launch needs accept from lap 7 of the first before the skip gate latches, and the
# transistor counter gives accept 297 ps after lap 7's trailing edge at tt but 456 ps at ss, where a start more
# than about 25 ps late loses the second launch (the loop bench lost it from +144 ps at tt)
START_ERROR = -115e-12
FIRST_ERROR_MIN = 100e-12
# the fit is used this far past the lowest and highest measured vc and no further
FIT_REACH = 0.02
SETTLE_SOURCE = ("settling run at corner {corner}: line and lap counter behavioural, fitted to this run's line decks "
                 "at the corner; pulse_former, lap_gates, cml2cmos, pfd, charge_pump, loop_cap, vtoi and "
                 "lock_detector on transistors; selector and out_buffer left out, since the behavioural line "
                 "drives tap 16 only")


def main():
    """Line decks at this corner, the fit, then the settling run from a preset error."""
    figures = {}
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    vdd = pump_decks.vdd()
    presets = loop_cap_run()
    search_level = presets["search1"][0]
    band, points = settle_points(search_level, early_window())
    coefficients = measure.delay_fit([point["vc"] for point in points], [point["edge128"] for point in points])
    low_vc, high_vc = points[0]["vc"] - FIT_REACH, points[-1]["vc"] + FIT_REACH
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
    start = core_decks.start_vc(held)
    end = SETTLE_FIRST_REFERENCE + SETTLE_PERIODS * PERIOD + PERIOD / 2 + 1e-9
    parameters = cell_parameters(coefficients, (low_vc, high_vc), timing, vcc, vdd)
    data = ngspice.run("settle", settle_deck(parameters, band, held, start, end), list(SETTLE_PROBES.values()),
                       minutes=90, vce=False)
    time = data["time"]
    wave = dict(zip(SETTLE_PROBES, list(data.values())[1:]))
    references = core_decks.edges(time, wave["reference"], SETTLE_FIRST_REFERENCE)
    feedbacks = core_decks.edges(time, wave["feedback"], SETTLE_FIRST_REFERENCE)
    reference_times, errors = measure.pair_edges(references, feedbacks, end=time[-1])
    if errors.size < SETTLED_PERIODS + 1:
        raise ValueError(f"settle: {errors.size} paired edges, fewer than {SETTLED_PERIODS + 1}")
    first = errors[np.nonzero(reference_times > SETTLE_CP_ENABLE)[0][0]]
    error, _ = measure.settled_error(errors, SETTLED_PERIODS)
    wander, change = measure.settling(errors, SETTLED_PERIODS)
    start_time, stop_time = reference_times[-SETTLED_PERIODS - 1], reference_times[-1]
    launches = core_decks.edges(time, wave["launch"], SETTLE_FIRST_REFERENCE)
    launches = launches[(launches > start_time - PERIOD / 4) & (launches < stop_time + PERIOD / 4)]
    laps = measure.lap_counts(launches, core_decks.edges(time, wave["tap16"], SETTLE_FIRST_REFERENCE),
                              8 * timing["cell"])
    points_run, seconds = ngspice.statistics("settle")
    folder = ngspice.work_folder("settle")
    np.savetxt(folder / "lock.txt", np.column_stack([reference_times, errors]),
               header="reference edge (s), 128th edge minus reference (s)")
    window_mask = (time >= start_time) & (time <= stop_time)

    figures["settled_error_ps"] = abs(error) * 1e12
    figures["settled_error_signed_ps"] = error * 1e12
    figures["first_error_ps"] = first * 1e12
    figures["wander_ps"] = wander * 1e12
    figures["last_change_ps"] = change * 1e12
    figures["periods"] = errors.size
    figures["gear"] = SETTLE_GEAR
    figures["laps"] = measure.worst_count(laps, LAPS)
    figures["band"] = band
    figures["search_level_v"] = search_level
    for number, point in enumerate(points):
        figures[f"curve{number}_vc_v"] = point["vc"]
        figures[f"curve{number}_delay128_ns"] = point["edge128"] * 1e9
    figures["lock_vc_v"] = lock_vc
    figures["vc_held_v"] = held
    figures["vc_release_v"] = float(np.interp(SETTLE_CLEAR, time, wave["vc"]))
    figures["vc_settled_v"] = float(np.mean(wave["vc"][window_mask]))
    figures["vc_lowest_v"] = float(np.min(wave["vc"][time > SETTLE_CP_ENABLE]))
    figures["line_gain_ns_per_v"] = float(np.polyval(np.polyder(coefficients), lock_vc)) * 1e9
    figures["launch_main_cells"] = timing["main"]
    figures["time_zero_cells"] = timing["zero"]
    figures["counter_fb_en_delay_ps"] = timing["fb_delay"] * 1e12
    figures["counter_arm_delay_ps"] = timing["arm_delay"] * 1e12
    figures["counter_accept_delay_ps"] = timing["accept_delay"] * 1e12
    figures["gate_latch_cells"] = timing["latch"]
    figures["tap16_rise_ps"] = timing["tap16"][2] * 1e12
    figures["tap16_swing_mv"] = (timing["tap16"][1] - timing["tap16"][0]) * 1e3
    figures["trtol"] = SETTLE_TOLERANCE
    figures["step_ceiling_ps"] = SETTLE_STEP * 1e12
    figures["points"] = points_run
    figures["transient_minutes"] = seconds / 60
    figures["points_per_period"] = points_run / ((time[-1] - time[0]) / PERIOD)
    figures["line_transient_minutes"] = line_seconds / 60
    figures |= ngspice.usage()
    (Path(os.environ.get("SIGNOFF_DIR", "build/benches")) / "settle_runs.log").write_text("\n".join(LOG) + "\n")
    print(f"source: {SETTLE_SOURCE.format(corner=CORNER)}")
    print("paired errors (ps): " + ", ".join(f"{value * 1e12:.2f}" for value in errors))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if abs(first) < FIRST_ERROR_MIN:
        raise ValueError(f"settle: the first error {first * 1e12:.1f} ps is under {FIRST_ERROR_MIN * 1e12:.0f} ps "
                         "in size")
    if laps.size != SETTLED_PERIODS or np.any(laps != LAPS):
        raise ValueError(f"settle: tap 16 rises per settled period {laps.tolist()}, not {LAPS} in each")


if __name__ == "__main__":
    ngspice.bench_main("settle", main, LOG)
