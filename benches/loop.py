import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 8e-9
FIRST_REFERENCE = 20e-9
PERIODS = int(os.environ.get("LOOP_PERIODS", "48"))
BAND = int(os.environ.get("LOOP_BAND", "1"))
CODE = 37
SETTLED_PERIODS = 8


def controls():
    """Control inputs through kit buffers: reset and preset first, then the pump."""
    release = 12e-9
    levels = {
        "line_reset": [(0, 1), (4e-9, 1), (4.05e-9, 0)],
        "preset": [(0, 1), (release, 1), (release + 50e-12, 0)],
        "cp_en": [(0, 0), (release + 1e-9, 0), (release + 1.05e-9, 1)],
        "flag_clr": [(0, 1), (4e-9, 1), (4.05e-9, 0)],
        "band0": [(0, BAND & 1)],
        "band1": [(0, BAND >> 1 & 1)],
    }
    levels |= {f"code{bit}": [(0, CODE >> bit & 1)] for bit in range(7)}
    lines = []
    for name, points in levels.items():
        wave = " ".join(f"{time:.4g} {{vdd*{level}}}" for time, level in points)
        lines.append(f"vsource_{name} source_{name} 0 pwl({wave})")
        lines.append(f"xdriver_{name} {name} source_{name} vdd_bench 0 sg13g2_buf_1")
    return "\n".join(lines)


def deck(stop):
    taps = " ".join(f"tap{k}_p tap{k}_n" for k in range(1, 17))
    codes = " ".join(f"code{k}" for k in range(7))
    return f"""
.include "{ROOT}/spice/dll_core.spice"
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vdd_bench vdd_bench 0 {{vdd}}

* reference through a kit buffer
vreference reference_source 0 pulse(0 {{vdd}} {FIRST_REFERENCE} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})
xreference_driver ref_clk reference_source vdd_bench 0 sg13g2_buf_4

{controls()}

xdut ref_clk band0 band1 preset cp_en line_reset flag_clr {codes} slice_p slice_n vc early late ref_seen fb_seen
+ vcc vdd 0 dll_core

* slice clock load
xload_p slice_p 0 cap_cmim w=8.2u l=8.2u
xload_n slice_n 0 cap_cmim w=8.2u l=8.2u

.tran 0.5p {stop} 0 2p
"""


def main():
    stop = FIRST_REFERENCE + PERIODS * PERIOD + 2e-9
    probes = ["v(vc)", "v(xdut.feedback_p)-v(xdut.feedback_n)", "v(xdut.reference_p)-v(xdut.reference_n)",
              "v(xdut.tap16_p)-v(xdut.tap16_n)", "v(xdut.launch_main_p)-v(xdut.launch_main_n)",
              "v(slice_p)-v(slice_n)", "i(vcc)", "i(vdd)"]
    data = ngspice.run("loop", deck(stop), probes, minutes=55)
    time = data["time"]
    vectors = list(data.values())[1:]
    vc, feedback, reference, tap16, launch, slice_clock, supply_vcc, supply_vdd = vectors

    feedback_edges = measure.crossings(time, feedback, 0.0, +1)
    reference_edges = measure.crossings(time, reference, 0.0, +1)
    if feedback_edges.size < SETTLED_PERIODS + 2 or reference_edges.size < SETTLED_PERIODS + 2:
        raise SystemExit(f"loop: {feedback_edges.size} feedback and {reference_edges.size} reference edges")
    # each 128th edge is paired with the launch that follows the one that made it
    reference_after = reference_edges[reference_edges > feedback_edges[0] - PERIOD / 2]
    error, wander = measure.settled_error(reference_after, feedback_edges, SETTLED_PERIODS)

    last = time >= reference_edges[-SETTLED_PERIODS - 1]
    tap_rises = measure.crossings(time[last], tap16[last], 0.0, +1)
    launches = measure.crossings(time[last], launch[last], 0.0, +1)
    laps = tap_rises.size / max(launches.size - 1, 1) if launches.size > 1 else float("nan")
    window = (time >= reference_edges[-SETTLED_PERIODS - 1]) & (time <= reference_edges[-1])
    power = -(np.trapezoid(supply_vcc[window], time[window]) * float(os.environ.get("SIGNOFF_VCC", "2.5"))
              + np.trapezoid(supply_vdd[window], time[window]) * float(os.environ.get("SIGNOFF_VDD", "1.2")))
    power /= time[window][-1] - time[window][0]
    points, seconds = ngspice.statistics("loop")
    simulated_periods = (time[-1] - FIRST_REFERENCE) / PERIOD

    errors = measure.paired_errors(reference_after, feedback_edges)
    np.savetxt(ngspice.work_folder("loop") / "lock.txt", np.column_stack([reference_after, errors]),
               header="launch edge (s), 128th edge minus launch (s)")
    print(f"settled_error_ps = {abs(error) * 1e12:.3f}")
    print(f"settled_error_signed_ps = {error * 1e12:.3f}")
    print(f"wander_ps = {wander * 1e12:.3f}")
    print(f"laps = {laps:.3f}")
    print(f"vc_settled_v = {np.mean(vc[window]):.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    print(f"ms_per_point = {seconds / points * 1e3:.3f}")
    print(f"points_per_period = {points / simulated_periods:.0f}")


if __name__ == "__main__":
    main()
