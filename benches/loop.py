import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, ngspice  # noqa: E402
from modulophase.core_decks import (CEILING, CP_ENABLE, FIRST_REFERENCE, PERIOD, PROBES, SETTLE,  # noqa: E402
                                    TOLERANCE, VC_HELD, deck, edges, start_vc)

DELAY = PERIOD / 128
# paired periods after the first reference: in the acquisition gear the pump's charge grows slower than the
# error, so from over 100 ps the error falls by about 6 to 12 ps a period to a few ps in about 20 periods, and
# the last 8 give the settled figure
PERIODS = int(os.environ.get("LOOP_PERIODS", "32"))
SETTLED_PERIODS = 8
# the loop must acquire from at least this far late
FIRST_ERROR_MIN = 100e-12


def main():
    preset_vc = start_vc(VC_HELD)
    # the last pair's window closes half a period after its reference edge
    end = FIRST_REFERENCE + PERIODS * PERIOD + PERIOD / 2 + 1e-9
    # no collector-to-emitter saves: the loop runs at tt only, and they would keep two vectors of every npn13G2
    data = ngspice.run("loop", deck(end, preset_vc, PROBES.values()), list(PROBES.values()), minutes=100, vce=False)
    time = data["time"]
    wave = dict(zip(PROBES, list(data.values())[1:]))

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
    print(f"trtol = {TOLERANCE:g}")
    print(f"step_ceiling_ps = {CEILING * 1e12:g}")
    print(f"points = {points}")
    print(f"start_points = {start_points}")
    print(f"running_points_per_ns = {running_density * 1e-9:.1f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    print(f"ms_per_point = {seconds / points * 1e3:.3f}")
    print(f"points_per_period = {points / ((time[-1] - time[0]) / PERIOD):.0f}")
    print("paired errors (ps): " + ", ".join(f"{value * 1e12:.2f}" for value in errors))
    for name, value in ngspice.usage().items():
        print(f"{name} = {value:.2f}")
    if errors.size < SETTLED_PERIODS + 1:
        raise SystemExit(f"loop: {errors.size} paired edges, fewer than {SETTLED_PERIODS + 1}")
    first = errors[np.nonzero(reference_times > CP_ENABLE)[0][0]]
    error, _ = measure.settled_error(errors, SETTLED_PERIODS)
    wander, change = measure.settling(errors, SETTLED_PERIODS)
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

    print(f"vc_preset_v = {preset_vc:.4f}")
    print(f"vc_release_v = {np.interp(SETTLE, time, wave['vc']):.4f}")
    print(f"first_error_ps = {first * 1e12:.3f}")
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
    if first < FIRST_ERROR_MIN:
        raise SystemExit(f"loop: the first error {first * 1e12:.1f} ps is under {FIRST_ERROR_MIN * 1e12:.0f} ps")
    if laps.size != SETTLED_PERIODS or np.any(laps != 8):
        raise SystemExit(f"loop: tap 16 rises per settled period {laps.tolist()}, not 8 in each of {SETTLED_PERIODS}")


if __name__ == "__main__":
    main()
