import functools
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 8e-9
DELAY = PERIOD / 128
# the whole deck does not find a DC operating point, so it starts from zero with the slow nets preset and
# line_reset held until every bias has settled; i_skip is still 2.7 mV low at 25 ns and within 0.5 mV at 30 ns
SETTLE = 30e-9
FIRST_REFERENCE = SETTLE + 3e-9
CP_ENABLE = SETTLE + 1.05e-9
# paired periods after the first reference: in the acquisition gear the pump's charge grows slower than the
# error, so from over 100 ps the error falls by about 6 to 12 ps a period to a few ps in about 20 periods, and
# the last 8 give the settled figure
PERIODS = int(os.environ.get("LOOP_PERIODS", "32"))
# the band that the search picks at tt
BAND = int(os.environ.get("LOOP_BAND", "3"))
# the pump's acquisition gear, held for the whole run: 1 as in ACQUIRE, where the product acquires from a
# large error, 0 as when LOCKED
GEAR = int(os.environ.get("LOOP_GEAR", "1"))
# vc held at 0.549 V gives a first error of +125 ps in band 3 at tt, 0.545 V +81 ps; +144 ps or later
# loses the next launch, since tap 16's lap 7 pulse then ends too near it
VC_HELD = float(os.environ.get("LOOP_VC_HELD", "0.548"))
# step control: the truncation-error tolerance sets the step while the line runs, the ceiling in the quiet
# start; over four periods trtol 3 came within 1.0 ps of trtol 1.5, trtol 4 1.3 ps off trtol 2, and trtol 5
# stopped with a time step too small at line_reset's release
TOLERANCE = float(os.environ.get("LOOP_TOLERANCE", "3"))
CEILING = float(os.environ.get("LOOP_CEILING", "50e-12"))
CODE = 37
SETTLED_PERIODS = 8
# the loop must acquire from at least this far late
FIRST_ERROR_MIN = 100e-12
# a fixture file of behavioural blocks, for closing the loop before the transistor blocks exist
FIXTURE = os.environ.get("LOOP_FIXTURE", "")
PROBES = {
    "vc": "v(vc)",
    "feedback": "v(xdut.feedback_p)-v(xdut.feedback_n)",
    "reference": "v(xdut.reference_p)-v(xdut.reference_n)",
    "tap16": "v(xdut.tap16_p)-v(xdut.tap16_n)",
    "launch": "v(xdut.launch_main_p)-v(xdut.launch_main_n)",
    "gated": "v(xdut.xline.gated_main_p)-v(xdut.xline.gated_main_n)",
    "dummy": "v(xdut.dummy_p)-v(xdut.dummy_n)",
    "slice": "v(slice_p)-v(slice_n)",
    "supply_vcc": "i(vcc)",
    "supply_vdd": "i(vdd)",
} | {f"tap{k}": f"v(xdut.tap{k}_p)-v(xdut.tap{k}_n)" for k in range(1, 17)}


@functools.lru_cache
def preset_nodes(vc):
    """Node voltages of vtoi and the charge pump at the preset vc, from an operating point of the two alone.

    Their compensation and bias nets settle over hundreds of ns from zero, far longer than the settle time.
    """
    found = {f"xdut.{name}": value for name, value in ngspice.node_voltages("loop_preset", f"""
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vvc vc 0 {vc}
vidle idle 0 0
xvtoi vc i_main i_skip vcc vdd 0 vtoi
xpump idle idle idle idle vc vdd 0 charge_pump
""", r"(?:xvtoi|xpump)\.[\w.]+|i_main|i_skip").items()}
    if not {"xdut.i_main", "xdut.i_skip", "xdut.xpump.rep", "xdut.xpump.cz"} <= set(found):
        raise SystemExit("loop: the preset operating point lacks vtoi's or the pump's nets")
    return found


def vc_blocks(held, start, stop):
    """Pump, loop capacitor and vtoi from the preset nets, with the bench's supply ramp."""
    return f"""
vcc vcc 0 pwl(0 0 0.5n {{vcc}})
vdd vdd 0 pwl(0 0 0.5n {{vdd}})
vdd_bench vdd_bench 0 pwl(0 0 0.5n {{vdd}})
{controls()}
vsource_idle source_idle 0 0
xdriver_idle idle source_idle vdd_bench 0 sg13g2_buf_1
xpump idle idle cp_en {control_nets()['gear']} vc vdd 0 charge_pump
xcap vc {control_nets()['preset']} {control_nets()['search']} vdd 0 loop_cap
xvtoi vc i_main i_skip vcc vdd 0 vtoi
xwire_vc vc 0 cparasitic c=5f
{preset_lines(held, start, "")}
.save v(vc)
{analysis(stop)}
"""


def capacitor_units():
    """The cap_cmim units of loop_cap on vc, by instance name, read from its netlist."""
    units = re.findall(r"(?m)^(xc\d+) vc vss cap_cmim\b", (ROOT / "spice/loop_cap.spice").read_text())
    if not units:
        raise ValueError("loop_cap holds no cap_cmim on vc")
    return units


def preset_lines(held, start, prefix):
    nodes = {node.removeprefix("xdut."): value for node, value in preset_nodes(held).items()}
    # every unit's inner plate, or a unit left at zero takes its share of vc's charge
    inner = " ".join(f"v({prefix}xcap.{unit}.1)={start:.5f}" for unit in capacitor_units())
    return "\n".join([f".ic v(vc)={start:.5f} {inner}",
                      ".ic " + " ".join(f"v({prefix}{node})={value:.5f}" for node, value in nodes.items())])


def start_vc(held):
    """The vc preset that holds vc at held once the biases are up.

    vtoi's steering gate sits on vc and its channel forms as vcc ramps; ngspice takes no .ic on the
    transistors' inner nodes, so that charge comes off the loop capacitor, about 26 mV at 0.5 V.
    """
    start = held
    for step in range(2):
        data = ngspice.run(f"loop_start{step}", vc_blocks(held, start, SETTLE), ["v(vc)"])
        start += held - data["v(vc)"][-1]
    return start


def control_levels(settle=None, band=None, gear=None):
    """Each control input's waveform: reset until the biases settle, then the pump."""
    settle = SETTLE if settle is None else settle
    band = BAND if band is None else band
    gear = GEAR if gear is None else gear
    cp_enable = settle + CP_ENABLE - SETTLE
    levels = {
        "line_reset": [(0, 1), (settle, 1), (settle + 50e-12, 0)],
        "preset": [(0, 0)],
        "search": [(0, 0)],
        "cp_en": [(0, 0), (cp_enable - 50e-12, 0), (cp_enable, 1)],
        "gear": [(0, gear)],
        "flag_clr": [(0, 1), (settle, 1), (settle + 50e-12, 0)],
        "band0": [(0, band & 1)],
        "band1": [(0, band >> 1 & 1)],
    }
    return levels | {f"code{bit}": [(0, CODE >> bit & 1)] for bit in range(7)}


def control_nets(levels=None):
    """The net of each control input: code bits of one level share one kit buffer.

    The other inputs keep a buffer each: preset and search reach vc, and a band input's glitch at power-up
    sets the charge of the off band capacitors.
    """
    first = {}
    nets = {}
    for name, points in (levels or control_levels()).items():
        key = tuple(points) if name.startswith("code") else name
        nets[name] = first.setdefault(key, name)
    return nets


def controls(levels=None):
    """Control inputs through kit buffers."""
    levels = levels or control_levels()
    lines = []
    for name, points in levels.items():
        if control_nets(levels)[name] != name:
            continue
        wave = " ".join(f"{time:.4g} {{vdd*{level}}}" for time, level in points)
        lines.append(f"vsource_{name} source_{name} 0 pwl({wave})")
        lines.append(f"xdriver_{name} {name} source_{name} vdd_bench 0 sg13g2_buf_1")
    return "\n".join(lines)


def saves(probes):
    """Only the vectors that the probes read, so the run keeps no other node."""
    return ".save " + " ".join(sorted({found for probe in probes for found in re.findall(r"[vi]\([\w.]+\)", probe)}))


def analysis(stop):
    """Options and transient line of every loop deck."""
    return ngspice.stepping(TOLERANCE, CEILING, stop)


def deck(stop, start, probes):
    return core_deck(control_levels(), FIRST_REFERENCE, PERIOD, preset_lines(VC_HELD, start, "xdut."),
                     saves(probes), analysis(stop))


def core_deck(levels, first_reference, period, initial, save, analysis):
    """The whole core with its bench: reference and controls through kit buffers, slice loads, and the
    initial conditions, saves and analysis lines given."""
    net = control_nets(levels)
    inputs = " ".join(net[name] for name in ["band0", "band1", "preset", "search", "cp_en", "gear", "line_reset", "flag_clr"])
    codes = " ".join(net[f"code{k}"] for k in range(7))
    fixture = f'.include "{ROOT / FIXTURE}"' if FIXTURE else ""
    return f"""
{fixture}
.include "{ROOT}/spice/dll_core.spice"
vcc vcc 0 pwl(0 0 0.5n {{vcc}})
vdd vdd 0 pwl(0 0 0.5n {{vdd}})
vdd_bench vdd_bench 0 pwl(0 0 0.5n {{vdd}})

* reference through a kit buffer
vreference reference_source 0 pulse(0 {{vdd}} {first_reference} 40p 40p {period / 2 - 40e-12} {period})
xreference_driver ref_clk reference_source vdd_bench 0 sg13g2_buf_4

{controls(levels)}

xdut ref_clk {inputs} {codes} slice_p slice_n vc early late ref_seen fb_seen
+ vcc vdd 0 dll_core

* slice clock load, 100 fF a side
xload_p slice_p 0 cap_cmim w=8.2u l=8.2u
xload_n slice_n 0 cap_cmim w=8.2u l=8.2u

* preset voltages; the kit's cap_cmim holds its charge on an inner node behind 55 mohm
{initial}
{save}
{analysis}
"""


def edges(time, signal, start):
    found = measure.crossings(time, signal, 0.0, +1)
    return found[found > start]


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
