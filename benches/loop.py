import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 8e-9
# the whole deck does not find a DC operating point, so it starts from zero with the slow nets preset and
# line_reset held until every bias has settled
SETTLE = 30e-9
FIRST_REFERENCE = SETTLE + 3e-9
PERIODS = int(os.environ.get("LOOP_PERIODS", "37"))
BAND = int(os.environ.get("LOOP_BAND", "2"))
# band 2 locks near vc 0.55 V in the line bench at tt; 0.025 V below it the line is about 170 ps early
VC_START = float(os.environ.get("LOOP_VC_START", "0.525"))
CODE = 37
SETTLED_PERIODS = 8
# a fixture file of behavioural blocks, for closing the loop before the transistor blocks exist
FIXTURE = os.environ.get("LOOP_FIXTURE", "")


def preset_nodes(vc):
    """Node voltages of vtoi and the charge pump at the preset vc, from an operating point of the two alone.

    Their compensation and bias nets settle over hundreds of ns from zero, far longer than the settle time.
    """
    log = ngspice.run_log("loop_preset", f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vvc vc 0 {vc}
vidle idle 0 0
xvtoi vc i_main i_skip vcc vdd 0 vtoi
xpump idle idle idle vc vdd 0 charge_pump
""", ["op", "print all"])
    found = {f"xdut.{name}": float(value) for name, value in
             re.findall(r"(?m)^((?:xvtoi|xpump)\.[\w.]+|i_main|i_skip) = (\S+)$", log)}
    if not {"xdut.i_main", "xdut.i_skip", "xdut.xpump.rep", "xdut.xpump.cz"} <= set(found):
        raise SystemExit("loop: the preset operating point lacks vtoi's or the pump's nets")
    return found


def controls():
    """Control inputs through kit buffers: reset until the biases settle, then the pump."""
    levels = {
        "line_reset": [(0, 1), (SETTLE, 1), (SETTLE + 50e-12, 0)],
        "preset": [(0, 0)],
        "cp_en": [(0, 0), (SETTLE + 1e-9, 0), (SETTLE + 1.05e-9, 1)],
        "flag_clr": [(0, 1), (SETTLE, 1), (SETTLE + 50e-12, 0)],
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


def deck(stop, preset):
    codes = " ".join(f"code{k}" for k in range(7))
    fixture = f'.include "{ROOT / FIXTURE}"' if FIXTURE else ""
    return f"""
{fixture}
.include "{ROOT}/spice/dll_core.spice"
vcc vcc 0 pwl(0 0 0.5n {{vcc}})
vdd vdd 0 pwl(0 0 0.5n {{vdd}})
vdd_bench vdd_bench 0 pwl(0 0 0.5n {{vdd}})

* reference through a kit buffer
vreference reference_source 0 pulse(0 {{vdd}} {FIRST_REFERENCE} 40p 40p {PERIOD / 2 - 40e-12} {PERIOD})
xreference_driver ref_clk reference_source vdd_bench 0 sg13g2_buf_4

{controls()}

xdut ref_clk band0 band1 preset cp_en line_reset flag_clr {codes} slice_p slice_n vc early late ref_seen fb_seen
+ vcc vdd 0 dll_core

* slice clock load, 100 fF a side
xload_p slice_p 0 cap_cmim w=8.2u l=8.2u
xload_n slice_n 0 cap_cmim w=8.2u l=8.2u

* preset voltages; the kit's cap_cmim holds its charge on an inner node behind 55 mohm
.ic v(vc)={VC_START} {" ".join(f"v(xdut.xcap.xc{unit}.1)={VC_START}" for unit in range(1, 5))}
.ic {" ".join(f"v({node})={value:.5f}" for node, value in preset.items())}
.option klu
.tran 0.5p {stop} 0 5p uic
"""


def main():
    preset = preset_nodes(VC_START)
    stop = FIRST_REFERENCE + PERIODS * PERIOD + 1e-9
    probes = ["v(vc)", "v(xdut.feedback_p)-v(xdut.feedback_n)", "v(xdut.reference_p)-v(xdut.reference_n)",
              "v(xdut.tap16_p)-v(xdut.tap16_n)", "v(xdut.launch_main_p)-v(xdut.launch_main_n)",
              "v(slice_p)-v(slice_n)", "v(xdut.up)", "v(xdut.dn)", "i(vcc)", "i(vdd)"]
    data = ngspice.run("loop", deck(stop, preset), probes, minutes=110)
    time = data["time"]
    vc, feedback, reference, tap16, launch, slice_clock, up, down, supply_vcc, supply_vdd = list(data.values())[1:]

    feedback_edges = measure.crossings(time, feedback, 0.0, +1)
    reference_edges = measure.crossings(time, reference, 0.0, +1)
    if feedback_edges.size < SETTLED_PERIODS + 2 or reference_edges.size < SETTLED_PERIODS + 2:
        raise SystemExit(f"loop: {feedback_edges.size} feedback and {reference_edges.size} reference edges")
    # each 128th edge is paired with the launch that follows the one that made it
    reference_after = reference_edges[reference_edges > feedback_edges[0] - PERIOD / 2]
    errors = measure.paired_errors(reference_after, feedback_edges)
    error, wander = measure.settled_error(reference_after, feedback_edges, SETTLED_PERIODS)
    np.savetxt(ngspice.work_folder("loop") / "lock.txt", np.column_stack([reference_after, errors]),
               header="launch edge (s), 128th edge minus launch (s)")
    grid = np.arange(time[0], time[-1], 100e-12)
    np.savetxt(ngspice.work_folder("loop") / "vc.txt", np.column_stack([grid, np.interp(grid, time, vc)]),
               header="time (s), vc (V)")

    window = (time >= reference_edges[-SETTLED_PERIODS - 1]) & (time <= reference_edges[-1])
    tap_rises = measure.crossings(time[window], tap16[window], 0.0, +1)
    launches = measure.crossings(time[window], launch[window], 0.0, +1)
    laps = tap_rises.size / (launches.size - 1) if launches.size > 1 else float("nan")
    slices = measure.crossings(time[window], slice_clock[window], 0.0, +1)
    vcc_level, vdd_level = (float(os.environ.get(name, default)) for name, default in
                            (("SIGNOFF_VCC", "2.5"), ("SIGNOFF_VDD", "1.2")))
    energy = -(np.trapezoid(supply_vcc[window], time[window]) * vcc_level
               + np.trapezoid(supply_vdd[window], time[window]) * vdd_level)
    power = energy / (time[window][-1] - time[window][0])
    points, seconds = ngspice.statistics("loop")

    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.3f}")
    print(f"initial_error_signed_ps = {errors[0] * 1e12:.3f}")
    print(f"settled_error_ps = {abs(error) * 1e12:.3f}")
    print(f"settled_error_signed_ps = {error * 1e12:.3f}")
    print(f"wander_ps = {wander * 1e12:.3f}")
    print(f"laps = {laps:.3f}")
    print(f"slice_edges_per_period = {slices.size / max(launches.size - 1, 1):.3f}")
    print(f"vc_settled_v = {np.mean(vc[window]):.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"cpu_minutes = {seconds / 60:.2f}")
    print(f"ms_per_point = {seconds / points * 1e3:.3f}")
    print(f"points_per_period = {points / ((time[-1] - time[0]) / PERIOD):.0f}")


if __name__ == "__main__":
    main()
