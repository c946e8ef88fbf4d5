import functools
import os
import re
from pathlib import Path

from modulophase import measure, ngspice, thermal

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 8e-9
# the whole deck does not find a DC operating point, so it starts from zero with the slow nets preset and
# line_reset held until every bias has settled; i_skip is still 2.7 mV low at 25 ns and within 0.5 mV at 30 ns
SETTLE = 30e-9
FIRST_REFERENCE = SETTLE + 3e-9
CP_ENABLE = SETTLE + 1.05e-9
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
xpump idle idle idle idle idle vc vdd 0 charge_pump
""", r"(?:xvtoi|xpump)\.[\w.]+|i_main|i_skip").items()}
    if not {"xdut.i_main", "xdut.i_skip", "xdut.xpump.rep", "xdut.xpump.cz"} <= set(found):
        raise SystemExit("loop: the preset operating point lacks vtoi's or the pump's nets")
    return found


@functools.lru_cache
def counter_bias():
    """The lap counter's bias net, from an operating point of the counter alone with its inputs idle.

    Its 125 um resistor charges the mirror gates of every latch over about 100 ns, so from zero it was still
    rising 60 mV over the first five periods after a 30 ns settle, and the counter's currents with it."""
    found = ngspice.node_voltages("counter_bias", """
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vhigh high 0 {vcc}
vlow low 0 {vcc-0.3}
vreset line_reset 0 {vdd}
xcounter low high low high low high line_reset
+ sel_p sel_n accept_p accept_n fb_en_p fb_en_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n arm vcc vdd 0 lap_counter
""", r"xcounter\.nb")
    if "xcounter.nb" not in found:
        raise ngspice.SimulationError("the lap counter's operating point lacks its bias net")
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
xpump idle idle cp_en {control_nets()['gear']} {control_nets()['preset']} vc vdd 0 charge_pump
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


def preset_lines(held, start, prefix, counter=False):
    nodes = {node.removeprefix("xdut."): value for node, value in preset_nodes(held).items()}
    # every unit's inner plate, or a unit left at zero takes its share of vc's charge
    inner = " ".join(f"v({prefix}xcap.{unit}.1)={start:.5f}" for unit in capacitor_units())
    # the lap counter on transistors
    nodes |= counter_bias() if counter else {}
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


def control_levels(settle=None, band=None, gear=None, cp_enable=None):
    """Each control input's waveform: reset until the biases settle, then the pump from cp_enable."""
    settle = SETTLE if settle is None else settle
    band = BAND if band is None else band
    gear = GEAR if gear is None else gear
    cp_enable = settle + CP_ENABLE - SETTLE if cp_enable is None else cp_enable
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
    return core_deck(control_levels(), FIRST_REFERENCE, PERIOD, preset_lines(VC_HELD, start, "xdut.", True),
                     saves(probes), analysis(stop))


def reference_source(rises, edge=40e-12):
    """A reference source rising at each of rises and falling halfway to the next, the pulse source's shape;
    the last pulse is as long as the interval before it."""
    if len(rises) < 2 or any(later - earlier <= 2 * edge for earlier, later in zip(rises, rises[1:])):
        raise ValueError("the reference needs two or more rises, each more than two edges after the last")
    points = ["0 0"]
    for rise, following in zip(rises, list(rises[1:]) + [2 * rises[-1] - rises[-2]]):
        fall = rise + (following - rise) / 2
        points += [f"{rise:.6e} 0", f"{rise + edge:.6e} {{vdd}}", f"{fall:.6e} {{vdd}}", f"{fall + edge:.6e} 0"]
    return f"vreference reference_source 0 pwl({' '.join(points)})"


def stepped_deck(stop, held, start, probes, rises, cp_enable):
    """The whole core with vc preset to hold held, the reference rising at rises and the pump enabled at
    cp_enable."""
    return core_deck(control_levels(cp_enable=cp_enable), rises[0], PERIOD, preset_lines(held, start, "xdut.", True),
                     saves(probes), analysis(stop), reference_source(rises))


def core_deck(levels, first_reference, period, initial, save, analysis, reference=None):
    """The whole core with its bench: reference and controls through kit buffers, slice loads, and the
    initial conditions, saves and analysis lines given; reference replaces the periodic reference source."""
    net = control_nets(levels)
    inputs = " ".join(net[name] for name in ["band0", "band1", "preset", "search", "cp_en", "gear", "line_reset", "flag_clr"])
    codes = " ".join(net[f"code{k}"] for k in range(7))
    fixture = f'.include "{ROOT / FIXTURE}"' if FIXTURE else ""
    if reference is None:
        reference = (f"vreference reference_source 0 pulse(0 {{vdd}} {first_reference} 40p 40p "
                     f"{period / 2 - 40e-12} {period})")
    return f"""
{fixture}
.include "{ROOT}/spice/dll_core.spice"
vcc vcc 0 pwl(0 0 0.5n {{vcc}})
vdd vdd 0 pwl(0 0 0.5n {{vdd}})
vdd_bench vdd_bench 0 pwl(0 0 0.5n {{vdd}})

* reference through a kit buffer
{reference}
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


def warm_holds(name, levels, first_reference, period, initial, reference=None, first_period=None):
    """Holds that start every npn13G2's thermal node of the whole deck at its running rise, let go at the
    first reference edge; returns them with the nodes and rises (K).

    The rises come from the same deck run through its settle and its first period (first_period, the period
    when None) with every thermal node held at zero: rth times each device's mean power over that period.
    Started cold, each node warms over about ten periods, the line's 128 tD falling over 100 ps."""
    stop = first_reference + (first_period or period)
    build = lambda save: core_deck(levels, first_reference, period, initial, save, analysis(stop + 0.2e-9),
                                   reference)
    nodes, rises = thermal.warm_targets(f"{name}_thermal", build, first_reference, stop)
    return thermal.hold_lines(nodes, rises, release=first_reference), nodes, rises


def edges(time, signal, start):
    found = measure.crossings(time, signal, 0.0, +1)
    return found[found > start]
