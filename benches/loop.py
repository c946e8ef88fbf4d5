import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, ngspice  # noqa: E402
from modulophase.core_decks import (CEILING, FIRST_REFERENCE, PERIOD, PROBES, SETTLE, TOLERANCE,  # noqa: E402
                                    control_levels, edges, preset_lines, reference_source, start_vc, stepped_deck,
                                    warm_holds)

DELAY = PERIOD / 128
# the reference period lengthens by the step after the warm-up, so every later reference edge comes the step
# later than the warm-up's period would put it and the loop must move vc until 128 tD is T again; a step of phase
# alone would lengthen one period only, one paired error that the loop need not correct. The step seen at the
# reference path is about 0.3 ps more, as vc rises
STEP = 105e-12
WARM_PERIOD = PERIOD - STEP
# warm-up: the line runs at the warm-up period with vc held near its lock there and the pump off, as while the
# controller searches, then with the pump on in the acquisition gear. Every thermal node starts at its running
# rise and the lap counter's bias at its operating point. With cp_en held low all run the paired errors went
# 55.4, 9.8, -5.7 and -14.2 ps in the four warm-up periods and stayed within 1 ps of -100 from the third
# period after the step (a patch to a copy, tt); the first launch has no pulse ahead of it in the ring
PUMP_OFF_PERIODS = 2
WARM_PERIODS = 4
# vc held here puts the line near its lock at the warm-up period after the warm-up, in band 3 at tt: at 0.5335 V
# the error was -19 ps after six periods with the pump off and still falling, and the line gains about 10.4 ns/V
WARM_VC = float(os.environ.get("LOOP_WARM_VC", "0.5365"))
# the pump comes on a quarter period after a reference edge, after that edge's pair and before the next launch
# arms the phase detector at lap 2
PUMP_ON_DELAY = PERIOD / 4
# paired periods from the step: at tt in the acquisition gear the error went -103.2, -101.1, -89.5, -77.8, -67.8
# ps, falling by 12 to 22 % of itself a period after the first, was within a tenth of the step after 14 periods
# and settled near +4 ps; the last 8 give the settled figure. 27 periods took 80.7 CPU minutes on a loaded
# machine, over the loop run's 80, so the run stops two periods sooner
PERIODS = int(os.environ.get("LOOP_PERIODS", "25"))
SETTLED_PERIODS = 8
# the loop must correct at least this much
STEP_MIN = 100e-12
# the lap control's recirculate select, for the source of an alternation between odd and even periods
LOOP_PROBES = PROBES | {"select": "v(xdut.sel_p)-v(xdut.sel_n)"}


def reference_rises():
    """Source rises of the reference: the warm-up periods, then periods of T from the step on."""
    warm = FIRST_REFERENCE + np.arange(WARM_PERIODS + 1) * WARM_PERIOD
    return np.concatenate([warm, warm[-1] + np.arange(1, PERIODS + 1) * PERIOD])


def main():
    preset_vc = start_vc(WARM_VC)
    rises = reference_rises()
    # the last pair's window closes half a period after its reference edge
    end = rises[-1] + PERIOD / 2 + 1e-9
    cp_enable = rises[PUMP_OFF_PERIODS] + PUMP_ON_DELAY
    # every thermal node starts at its running rise, from the same deck's first period
    holds, nodes, heat = warm_holds("loop", control_levels(cp_enable=cp_enable), rises[0], PERIOD,
                                    preset_lines(WARM_VC, preset_vc, "xdut.", True), reference_source(rises),
                                    rises[1] - rises[0])
    text = stepped_deck(end, WARM_VC, preset_vc, LOOP_PROBES.values(), rises, cp_enable) + "\n" + holds
    data = ngspice.run("loop", text, list(LOOP_PROBES.values()), minutes=170)
    time = data["time"]
    wave = dict(zip(LOOP_PROBES, list(data.values())[1:]))

    # power-up crossings come before the first launch and are dropped
    references = edges(time, wave["reference"], FIRST_REFERENCE)
    feedbacks = edges(time, wave["feedback"], FIRST_REFERENCE)
    reference_times, errors = measure.pair_edges(references, feedbacks, end=time[-1])
    folder = ngspice.work_folder("loop")
    np.savetxt(folder / "lock.txt", np.column_stack([reference_times, errors]),
               header="launch edge (s), 128th edge minus launch (s)")

    # step figures first, so that a short run for a step check still gives them
    points, seconds = ngspice.statistics("loop")
    start_points, _ = measure.time_points(time, time[0], SETTLE)
    _, running_density = measure.time_points(time, FIRST_REFERENCE, time[-1])
    print(f"thermal_nodes = {len(nodes)}")
    print(f"thermal_rise_max_k = {heat.max():.4f}")
    print(f"thermal_rise_mean_k = {heat.mean():.4f}")
    print(f"thermal_transient_minutes = {ngspice.statistics('loop_thermal')[1] / 60:.2f}")
    print(f"trtol = {TOLERANCE:g}")
    print(f"step_ceiling_ps = {CEILING * 1e12:g}")
    print(f"points = {points}")
    print(f"start_points = {start_points}")
    print(f"running_points_per_ns = {running_density * 1e-9:.1f}")
    print(f"transient_minutes = {seconds / 60:.2f}")
    print(f"ms_per_point = {seconds / points * 1e3:.3f}")
    print(f"points_per_period = {points / ((time[-1] - time[0]) / PERIOD):.0f}")
    print("paired errors (ps): " + ", ".join(f"{value * 1e12:.2f}" for value in errors))
    for name, value in ngspice.usage().items():
        print(f"{name} = {value:.2f}")
    figures, where = ngspice.vce_figures()
    print(f"npn_vce_max_v = {figures['npn_vce_max_v']:.4f}")
    print(where)
    # the step's first pair is the reference edge that ends the first period of T, a path delay after its source
    stepped = np.nonzero(reference_times > rises[WARM_PERIODS + 1] - PERIOD / 2)[0]
    if not stepped.size:
        raise SystemExit("loop: no paired edge after the step")
    warm, response = errors[:stepped[0]], errors[stepped[0]:]
    pump_off = np.count_nonzero(reference_times < cp_enable + PERIOD / 2)
    if warm.size != WARM_PERIODS or pump_off != PUMP_OFF_PERIODS:
        raise SystemExit(f"loop: {warm.size} paired warm-up edges, {pump_off} with the pump off, where "
                         f"{WARM_PERIODS} and {PUMP_OFF_PERIODS} are launched")
    step = measure.period_step(references, reference_times[stepped[0]] - PERIOD / 2)
    print("warm-up errors (ps), pump off then on: " + ", ".join(f"{value * 1e12:.2f}" for value in warm))
    print(f"warm_off_last_change_ps = {(warm[PUMP_OFF_PERIODS - 1] - warm[PUMP_OFF_PERIODS - 2]) * 1e12:.3f}")
    print(f"warm_last_error_ps = {warm[-1] * 1e12:.3f}")
    print(f"vc_step_v = {np.interp(rises[WARM_PERIODS], time, wave['vc']):.4f}")
    print(f"reference_step_ps = {step * 1e12:.3f}")
    print("errors from the step (ps): " + ", ".join(f"{value * 1e12:.2f}" for value in response))
    if response.size < SETTLED_PERIODS + 1:
        raise SystemExit(f"loop: {response.size} paired edges from the step, fewer than {SETTLED_PERIODS + 1}")
    first = response[0]
    tenth = measure.periods_to_fraction(response, step)
    error, _ = measure.settled_error(errors, SETTLED_PERIODS)
    wander, change = measure.settling(errors, SETTLED_PERIODS)
    alternation = measure.odd_even_difference(errors[-SETTLED_PERIODS:])
    grid = np.arange(time[0], time[-1], 100e-12)
    np.savetxt(folder / "vc.txt", np.column_stack([grid, np.interp(grid, time, wave["vc"])]),
               header="time (s), vc (V)")

    # settled periods: from the launch that made the first settled 128th edge to the last paired reference
    start, stop = reference_times[-SETTLED_PERIODS - 1], reference_times[-1]
    launches = edges(time, wave["launch"], FIRST_REFERENCE)
    launches = launches[(launches > start - PERIOD / 4) & (launches < stop + PERIOD / 4)]
    laps = measure.lap_counts(launches, edges(time, wave["tap16"], FIRST_REFERENCE), 8 * DELAY)
    slices = measure.lap_counts(launches, edges(time, wave["slice"], FIRST_REFERENCE), 8 * DELAY)
    supplies = [(wave["supply_vcc"], float(os.environ.get("SIGNOFF_VCC", "2.5"))),
                (wave["supply_vdd"], float(os.environ.get("SIGNOFF_VDD", "1.2")))]
    power = measure.supply_power(time, supplies, start, stop)
    window = (time >= start) & (time <= stop)

    # edge 0 at gated_main: the last whole period, and each gate's delay from launch_main
    gated = measure.once_a_period(edges(time, wave["gated"], FIRST_REFERENCE), start, stop, PERIOD)
    taps = [edges(time, wave[f"tap{k}"], FIRST_REFERENCE) for k in range(1, 17)]
    steps = measure.period_edges(gated[-2], gated[-1], taps)
    dnl, inl = measure.dnl_inl(steps)
    dummies = edges(time, wave["dummy"], FIRST_REFERENCE)
    dummies = dummies[(dummies > start) & (dummies < stop + PERIOD / 4)]

    # the launches that made the settled 128th edges: each one's delay from its source edge, its 128 tD and
    # the select's rise and fall after it, whose alternations add up to the error's
    made = measure.once_a_period(edges(time, wave["gated"], FIRST_REFERENCE), reference_times[-SETTLED_PERIODS - 1],
                                 reference_times[-2], PERIOD)
    sources = np.array([measure.first_near(rises, launch, PERIOD / 4, 1e-12) for launch in made])
    tap16 = edges(time, wave["tap16"], FIRST_REFERENCE)
    select_rises = measure.crossings(time, wave["select"], 0.0, +1)
    select_falls = measure.crossings(time, wave["select"], 0.0, -1)
    parts = {
        "launch": made - sources,
        "ring": np.array([measure.lap_edge(launch, tap16) for launch in made]),
        "select_rise": np.array([measure.first_near(select_rises, launch, 0.0, PERIOD) - launch for launch in made]),
        "select_fall": np.array([measure.first_near(select_falls, launch, 0.0, PERIOD) - launch for launch in made]),
    }
    if made.size != SETTLED_PERIODS:
        raise SystemExit(f"loop: {made.size} launches made the {SETTLED_PERIODS} settled 128th edges")

    print(f"vc_preset_v = {preset_vc:.4f}")
    print(f"vc_release_v = {np.interp(SETTLE, time, wave['vc']):.4f}")
    print(f"first_error_ps = {first * 1e12:.3f}")
    if tenth is not None:
        print(f"tenth_periods = {tenth}")
    print(f"settled_error_ps = {abs(error) * 1e12:.3f}")
    print(f"settled_error_signed_ps = {error * 1e12:.3f}")
    print(f"wander_ps = {wander * 1e12:.3f}")
    print(f"last_change_ps = {abs(change) * 1e12:.3f}")
    print(f"last_change_signed_ps = {change * 1e12:.3f}")
    print(f"laps = {measure.worst_count(laps, 8)}")
    print(f"slice_edges = {measure.worst_count(slices, 1)}")
    print(f"vc_settled_v = {np.mean(wave['vc'][window]):.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"wrap_step_ps = {(steps[-1] - steps[-2]) * 1e12:.3f}")
    print(f"step_ps = {(steps[-1] - steps[0]) / 128 * 1e12:.3f}")
    print(f"dnl_lsb = {dnl:.4f}")
    print(f"inl_lsb = {inl:.4f}")
    print(f"launch_gate_ps = {measure.gate_delay(gated, launches) * 1e12:.3f}")
    print(f"dummy_gate_ps = {measure.gate_delay(dummies, launches) * 1e12:.3f}")
    print(f"odd_even_ps = {alternation * 1e12:.3f}")
    for name, values in parts.items():
        print(f"odd_even_{name}_ps = {measure.odd_even_difference(values) * 1e12:.3f}")
    print(f"odd-even difference: even less odd settled periods, counted from paired period "
          f"{errors.size - SETTLED_PERIODS}")
    if step < STEP_MIN:
        raise SystemExit(f"loop: the reference step {step * 1e12:.1f} ps is under {STEP_MIN * 1e12:.0f} ps")
    if tenth is None:
        raise SystemExit(f"loop: the error is still outside a tenth of the {step * 1e12:.1f} ps step at the end")
    if laps.size != SETTLED_PERIODS or np.any(laps != 8):
        raise SystemExit(f"loop: tap 16 rises per settled period {laps.tolist()}, not 8 in each of {SETTLED_PERIODS}")


if __name__ == "__main__":
    main()
