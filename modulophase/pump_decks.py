import os
import re
from pathlib import Path

import numpy as np

from modulophase import measure as signals
from modulophase import ngspice

PERIOD = 8e-9
WIDTH = 0.5e-9
START = 1e-9
ARM_DELAY = 2.5e-9
ARM_WIDTH = 1e-9
EDGE = 30e-12
VC_POINTS = (0.35, 0.6, 0.85)
MISMATCH_POINTS = (0.35, 0.475, 0.6, 0.725, 0.85)
SLOPE = -0.08e-15 / 1e-12   # net charge per offset near zero, a first guess (C/s)
BRACKET_MARGIN = 4e-12
ATTEMPTS = 3
PAIR_START = 3e-9
ARM_FIRST = 1e-9
VC_START = 0.6
GEARS = (0, 1)
# charge table: 128th edge errors from 100 ps to 4 ns late and 3 ns early, and small ones for the slope at the
# zero; at ff the up guard ends a 4 ns UP pulse at 3.80 ns, and after a 3.63 ns one (3.5 ns early) the next
# pair gets no pulse, so the pump is held off
TABLE_ERRORS = tuple(sign * value * 1e-12 for value in (2000, 1000, 200, 100, 50, 25, 10)
                     for sign in (-1, 1)) + (-3e-9, 0.0, 4e-9)
# the ends of vc's range and the typical lock; the model bench takes its own tables at its search level and lock;
# at five points the tables took 23 to 29 CPU minutes a corner
TABLE_VC = (0.35, 0.55, 0.85)
# the first pair starts this long after the start, the first arm a nanosecond before it
TABLE_LEAD = 2e-9
# trtol 3 came within 0.015 fC of trtol 1 at seven errors from -4 ns to +1 ns, 0.55 V, tt, both gears, on
# 30 % fewer points
TABLE_TOLERANCE = float(os.environ.get("PUMP_TABLE_TOLERANCE", "3"))
# step control: ngspice's truncation-error tolerance sets the step on the edges, the ceiling in the quiet stretches
TOLERANCE = float(os.environ.get("PUMP_TOLERANCE", "1"))
CEILING = float(os.environ.get("PUMP_CEILING", "50e-12"))
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def vdd():
    return float(os.environ.get("SIGNOFF_VDD", "1.2"))


def pwl(points, low, high):
    """Waveform text of a 0/1 signal from (time, level) points with straight edges of EDGE."""
    text, level = [f"0 {low}"], 0
    for instant, new in points:
        text += [f"{instant - EDGE / 2:.6e} {high if level else low}", f"{instant + EDGE / 2:.6e} {high if new else low}"]
        level = new
    return " ".join(text)


def pulse_train(rises, width):
    return [point for rise in rises for point in ((rise, 1), (rise + width, 0))]


def cml(name, rises):
    """Top-level CML edges: an ideal waveform through a 1 kohm kit resistor on each side."""
    points = pulse_train(rises, WIDTH)
    return "\n".join([
        f"v{name}_ps {name}_ps 0 pwl({pwl(points, '{vcc-0.3}', '{vcc}')})",
        f"v{name}_ns {name}_ns 0 pwl({pwl(points, '{vcc}', '{vcc-0.3}')})",
        f"x{name}_pr {name}_ps {name}_p 0 rppd w=1u l=4u",
        f"x{name}_nr {name}_ns {name}_n 0 rppd w=1u l=4u"])


def control(name, points):
    """A CMOS control input: an ideal waveform through a kit buffer on vdd."""
    return "\n".join([f"v{name}_src {name}_src 0 pwl({pwl(points, 0, '{vdd}')})",
                      f"x{name}_buf {name} {name}_src vdd 0 sg13g2_buf_1"])


def steady(name, level):
    """A CMOS control input held at 0 or 1 from the operating point on, through a kit buffer on vdd."""
    return "\n".join([f"v{name}_src {name}_src 0 {'{vdd}' if level else 0}",
                      f"x{name}_buf {name} {name}_src vdd 0 sg13g2_buf_1"])


# every deck this bench ran, in order
DECKS = []


def simulate(name, body, probes):
    DECKS.append(name)
    return ngspice.run(name, body, probes)


def analysis(stop):
    """Options and transient line of every pump deck, from its operating point."""
    return ngspice.stepping(TOLERANCE, CEILING, stop, uic=False)


def supplies():
    return "\n".join([f'.include "{STDCELL}"', "vcc vcc 0 {vcc}", "vdd vdd 0 {vdd}"])


def chain(tag, ref_rises, fb_rises, arm_rises, vc_net, gear_net="gear", preset_net="pump_preset"):
    """Both converters, the PFD and the pump; the caller closes vc."""
    lines = [cml(f"ref{tag}", ref_rises), cml(f"fb{tag}", fb_rises),
             control(f"arm{tag}", pulse_train(arm_rises, ARM_WIDTH)),
             f"xrefc{tag} ref{tag}_p ref{tag}_n ref{tag} vcc vdd 0 cml2cmos",
             f"xfbc{tag} fb{tag}_p fb{tag}_n fb{tag} vcc vdd 0 cml2cmos",
             f"xpfd{tag} ref{tag} fb{tag} arm{tag} cp_en line_reset up{tag} dn{tag} vdd 0 pfd",
             f"xpump{tag} up{tag} dn{tag} cp_en {gear_net} {preset_net} {vc_net} vdd 0 charge_pump"]
    lines += [f"xcw{net}{tag} {net}{tag} 0 cparasitic c=3f" for net in ("ref", "fb", "up", "dn")]
    return "\n".join(lines)


def common_controls(end, gear=0):
    """cp_en, line_reset and, unless gear is None, the gear through kit buffers; the gear holds from the
    operating point on, since it switches the gear slices' current sources, whose bias settles slowly."""
    gears = [] if gear is None else [steady("gear", gear)]
    return "\n".join([control("cp_en", [(0.2e-9, 1)]), *gears, control("line_reset", [(end + 1e-9, 0)]),
                      steady("pump_preset", 0)])


def static_run(name, points):
    """Net pump charge of the second pair and its up/dn pulses for each (vc, offset) point, vc held.

    The first pair (fb of one launch meeting the next reference) leaves the pump in its
    running state; the second pair, one period later, is measured over a window of one period."""
    refs = [PAIR_START, PAIR_START + PERIOD]
    arms = [ARM_FIRST, refs[0] + ARM_DELAY]
    end = refs[1] + PERIOD / 2
    body = [supplies(), common_controls(end)]
    # vc is the boundary between the pump and the loop capacitor; a bench source holds it at each point
    for index, (vc, offset) in enumerate(points):
        body.append(chain(index, refs, [rise + offset for rise in refs], arms, f"vc{index}"))
        body.append(f"vhold{index} vc{index} 0 {vc}")
    body.append(analysis(end + 0.2e-9))
    probes = [f"i(vhold{index})" for index in range(len(points))] + \
        [f"v({net}{index})" for index in range(len(points)) for net in ("up", "dn")]
    run = simulate(name, "\n".join(body), probes)
    time = run["time"]
    level = vdd() / 2
    results = []
    for index, (vc, offset) in enumerate(points):
        charge = signals.charge(time, run[f"i(vhold{index})"], refs[1] - PERIOD / 2, end)
        up = [pulse for pulse in signals.pulses(time, run[f"v(up{index})"], level) if pulse[0] > refs[1] - PERIOD / 2]
        dn = [pulse for pulse in signals.pulses(time, run[f"v(dn{index})"], level) if pulse[0] > refs[1] - PERIOD / 2]
        if len(up) != 1 or len(dn) != 1:
            raise ValueError(f"vc {vc}, offset {offset * 1e12:.1f} ps: {len(up)} up and {len(dn)} dn pulses, not one each")
        overlap = min(up[0][1], dn[0][1]) - max(up[0][0], dn[0][0])
        results.append((charge, overlap))
    return results


def static_points():
    """Offset of zero net charge at each vc, between two offsets that bracket it.

    The first run takes offset 0 at every vc (the reset overlap is read there); the second
    offset is the zero predicted from the charge slope, pushed a little beyond it. A third run
    moves out along the measured slope where the second did not bracket."""
    zero_run = static_run("static_zero", [(vc, 0.0) for vc in VC_POINTS])
    found = {vc: [(0.0, charge)] for vc, (charge, _) in zip(VC_POINTS, zero_run)}
    overlaps = [overlap for _, overlap in zero_run]
    slopes = {vc: SLOPE for vc in VC_POINTS}
    for attempt in range(1, ATTEMPTS + 1):
        open_points = [vc for vc in VC_POINTS if not bracketed(found[vc])]
        if not open_points:
            break
        offsets = []
        for vc in open_points:
            offset, charge = found[vc][-1]
            target = offset - charge / slopes[vc]
            step = target - offset
            offsets.append(target + np.sign(step) * max(BRACKET_MARGIN, 0.5 * abs(step)))
        results = static_run(f"static_bracket{attempt}", list(zip(open_points, offsets)))
        for vc, offset, (charge, _) in zip(open_points, offsets, results):
            last_offset, last_charge = found[vc][-1]
            if offset != last_offset and (charge - last_charge) / (offset - last_offset) < 0:
                slopes[vc] = (charge - last_charge) / (offset - last_offset)
            found[vc].append((offset, charge))
    zeros = []
    for vc in VC_POINTS:
        pair = bracketed(found[vc])
        if not pair:
            raise ValueError(f"vc {vc}: no offset bracket of zero charge in {found[vc]}")
        zeros.append(signals.zero_offset(np.array([point[0] for point in pair]), np.array([point[1] for point in pair])))
    return zeros, overlaps, found


def bracketed(points):
    """The two nearest offsets whose charges change sign, sorted by offset, or None."""
    ordered = sorted(points)
    pairs = [(a, b) for a, b in zip(ordered, ordered[1:]) if np.sign(a[1]) != np.sign(b[1])]
    return min(pairs, key=lambda pair: abs(pair[1][0] - pair[0][0])) if pairs else None


def charge_tables(gears, vc_points=TABLE_VC, errors=TABLE_ERRORS):
    """Net charge into vc a period against the 128th edge's error, vc held at each point, in each gear.

    One deck for each error holds a chain for each gear and vc. Each chain runs two pairs a period apart and
    the second is measured; its 128th edges come error after the references, and the PFD is armed before the
    first pair and in the middle of the gap between the two. Returns, for each gear,
    {"vc": [V], "error": [s], "charge": [[C] for each vc]}; a positive charge raises vc."""
    errors = sorted(errors)
    points = [(gear, vc) for gear in gears for vc in vc_points]

    def deck(error):
        refs = [TABLE_LEAD + max(0.0, -error) + k * PERIOD for k in range(2)]
        arms = [ARM_FIRST, refs[0] + (PERIOD + error) / 2]
        end = refs[1] + error / 2 + PERIOD / 2
        body = [supplies(), common_controls(end, gear=None)]
        body += [steady(f"gear{level}", level) for level in gears]
        for index, (gear, vc) in enumerate(points):
            body.append(chain(index, refs, [rise + error for rise in refs], arms, f"vc{index}", f"gear{gear}"))
            body.append(f"vhold{index} vc{index} 0 {vc}")
        body.append(ngspice.stepping(TABLE_TOLERANCE, CEILING, end + 0.2e-9, uic=False))
        probes = [f"i(vhold{index})" for index in range(len(points))] + \
            [f"v({net}{index})" for index in range(len(points)) for net in ("up", "dn")]
        run = simulate(f"charge_table_{'m' if error < 0 else 'p'}{abs(error) * 1e12:.0f}ps", "\n".join(body), probes)
        time = run["time"]
        level = vdd() / 2
        start = refs[1] + error / 2 - PERIOD / 2
        charges = []
        for index, point in enumerate(points):
            counts = [len([pulse for pulse in signals.pulses(time, run[f"v({net}{index})"], level)
                           if pulse[0] > start]) for net in ("up", "dn")]
            if counts != [1, 1]:
                raise ValueError(f"gear {point[0]}, vc {point[1]}, error {error * 1e12:.0f} ps: {counts[0]} up and "
                                 f"{counts[1]} dn pulses, not one each")
            charges.append(signals.pair_charge(time, run[f"i(vhold{index})"], refs[1], error, PERIOD))
        return charges

    # one deck an error, each on its own
    by_error = ngspice.parallel([lambda error=error: deck(error) for error in errors])
    found = {point: [charges[index] for charges in by_error] for index, point in enumerate(points)}
    return {gear: {"vc": list(vc_points), "error": errors, "charge": [found[gear, vc] for vc in vc_points]}
            for gear in gears}


def charge_table(gear, vc_points=TABLE_VC, errors=TABLE_ERRORS):
    """The charge table of one gear; see charge_tables."""
    return charge_tables((gear,), vc_points, errors)[gear]


def mismatch(gear=0):
    """Up and down currents in the middle of 2 ns single pulses, vc held at each point, in one gear."""
    up_start, dn_start, length = 20e-9, 60e-9, 2e-9
    body = [supplies(), control("cp_en", [(0.2e-9, 1)]), steady("gear", gear), steady("pump_preset", 0),
            control("up", [(up_start, 1), (up_start + length, 0)]),
            control("dn", [(dn_start, 1), (dn_start + length, 0)])]
    for index, vc in enumerate(MISMATCH_POINTS):
        body += [f"xpump{index} up dn cp_en gear pump_preset vc{index} vdd 0 charge_pump", f"vhold{index} vc{index} 0 {vc}"]
    body.append(analysis(dn_start + 10e-9))
    run = simulate(f"mismatch_gear{gear}", "\n".join(body), [f"i(vhold{index})" for index in range(len(MISMATCH_POINTS))])
    time = run["time"]
    results = []
    for index, vc in enumerate(MISMATCH_POINTS):
        current = run[f"i(vhold{index})"]
        currents = [sign * signals.charge(time, current, start + 0.5e-9, start + 1.5e-9) / 1e-9
                    for start, sign in ((up_start, 1), (dn_start, -1))]
        up, down = currents
        results.append((vc, up, down, 100 * (up - down) / (0.5 * (up + down))))
    return results


def missing_reference(gear=0):
    """One reference edge missing: the up guard ends the pulse; vc floats on the loop capacitor."""
    refs = [START + k * PERIOD for k in range(3)]
    fbs = [START + k * PERIOD for k in range(1, 3)]
    arms = [rise + ARM_DELAY for rise in refs[:2]]
    end = refs[2] + PERIOD + 1e-9
    body = [supplies(), common_controls(end, gear), control("preset", [(end + 1e-9, 0)]),
            chain("", refs[:2], fbs, arms, "vc", preset_net="preset"),
            "xloop vc preset 0 vdd 0 loop_cap",
            f".ic v(vc)={VC_START}",
            analysis(end + 0.2e-9)]
    probes = ["v(vc)", "v(up)", "v(dn)", "v(ref_p)-v(ref_n)", "v(ref)"]
    run = simulate(f"missing_reference_gear{gear}", "\n".join(body), probes)
    time = run["time"]
    level = vdd() / 2
    before = float(np.interp(refs[2] - 1e-9, time, run["v(vc)"]))
    after = float(np.interp(end, time, run["v(vc)"]))
    up = [pulse for pulse in signals.pulses(time, run["v(up)"], level) if pulse[0] > refs[2] - 1e-9]
    if len(up) != 1:
        raise ValueError(f"{len(up)} up pulses after the missing reference edge, not one")
    differential = run["v(ref_p)-v(ref_n)"]
    inputs = signals.crossings(time, differential, 0.0, +1)
    outputs = signals.crossings(time, run["v(ref)"], level, +1)
    delay = outputs[0] - inputs[0]
    falls = signals.crossings(time, run["v(ref)"], level, -1) - signals.crossings(time, differential, 0.0, -1)[:1]
    return after - before, up[0][1] - up[0][0], delay, falls[0]


# cold start: the loop from rst_n release, its 128th edge made from the line's measured curve at vc
COLD_STOP = 1.8e-6
# vc is read for this stretch, this long after each reference edge, when that pair's pulses are over
COLD_READ = 4e-9
COLD_READ_WIDTH = 0.5e-9
COLD_PHASE_RESET = 10e-12
# the grid of time steps where a 128th edge can rise: on it the edge's crossing came within 0.6 ps of the
# lead, 0.1 ps on a 10 ps grid, which costs about four time points a corner
COLD_GRID = 20e-12
COLD_GRID_MARGIN = 40e-12
COLD_GRID_LATE = 0.3e-9
COLD_RAMP = 2e-9
COLD_CONTROL_EDGE = 200e-12
# the PFD is held until ACQUIRE, so the converters' edges start at its entry
COLD_FIRST_REFERENCE = 6e-9
COLD_ARM_LEAD = 5e-9
# the edges set the step; a 250 ps ceiling in the quiet stretches
COLD_CEILING = 250e-12
# a pair counts only with cp_en high from this long before its arm to this long after its last edge
COLD_PAIR_MARGIN = 1e-9
COLD_PROBES = ("v(vc)", "v(xpump.rep)", "i(vmeter)", "v(ref_p)-v(ref_n)", "v(fb_p)-v(fb_n)")
CONTROLS = ("preset", "search", "cp_en", "gear", "line_reset")


def driven(name, points, edge=COLD_CONTROL_EDGE):
    """A control input as dll_ctrl drives it: an ideal waveform with edges of edge through 1 kohm."""
    text, level = ["0 0"], 0
    for instant, new in points:
        if new != level and instant <= 0:
            text, level = [f"0 {{vdd*{new}}}"], new
        elif new != level:
            text += [f"{instant:.6e} {{vdd*{level}}}", f"{instant + edge:.6e} {{vdd*{new}}}"]
            level = new
    return "\n".join([f"v{name}_src {name}_src 0 pwl({' '.join(text)})",
                      f"x{name}_r {name}_src {name} 0 rppd w=1u l=4u"])


def ramped(sources):
    """CML sources that rise from 0 V with the supplies."""
    return re.sub(r"pwl\(0 (\S+)", rf"pwl(0 0 {COLD_RAMP:.3e} \1", sources)


def cold_controls(cycles):
    """Each control's (instant, level) points from dll_ctrl's outputs, given as (start, outputs) a cycle."""
    if not cycles:
        raise ValueError("no control cycles")
    return {name: [(start, int(getattr(outputs, name))) for start, outputs in cycles] for name in CONTROLS}


def acquire_entry(cycles):
    """Start of the first cycle in ACQUIRE: cp_en and gear high, no preset or search."""
    for start, outputs in cycles:
        if outputs.cp_en and outputs.gear and not (outputs.preset or outputs.search):
            return start
    raise ValueError("the controls never enter ACQUIRE")


def enabled_spans(cycles):
    """(start, end) of each stretch with cp_en high and line_reset low, the PFD free."""
    return signals.free_spans([start for start, _ in cycles],
                              [bool(outputs.cp_en) and not outputs.line_reset for _, outputs in cycles])


def curve_source(curve, period=PERIOD):
    """A behavioural lead of the 128th edge on its reference edge, 128 tD - T in ns, from vc's read level;
    held flat beyond the curve's ends, as the model holds a curve."""
    ordered = sorted(curve)
    if len(ordered) < 2 or len({vc for vc, _ in ordered}) != len(ordered):
        raise ValueError("the line's curve needs two or more points at distinct vc")
    points = [(ordered[0][0] - 1, ordered[0][1])] + ordered + [(ordered[-1][0] + 1, ordered[-1][1])]
    table = ", ".join(f"{vc:.6g}, {(delay - period) * 1e9:.6g}" for vc, delay in points)
    return f"blead lead 0 v = pwl(v(vc_read), {table})"


def edge_maker(first, period=PERIOD):
    """The 128th edge as CML, through 1 kohm on each side as the reference: vc is read COLD_READ after each
    reference edge, and the next 128th edge rises at its reference edge plus the lead at that level. The
    phase node ramps 1 V a ns from half a period before each reference edge, so the edge rises where the
    phase reaches half a period plus the lead, with EDGE, and falls WIDTH later."""
    ramp = period - COLD_PHASE_RESET
    reads = f"pulse(0 1 {first - period + COLD_READ:.6e} 20p 20p {COLD_READ_WIDTH - 20e-12:.4e} {period:.6e})"
    middle = period / 2 * 1e9
    rise = f"min(max((v(phase) - {middle:g} - v(lead)) / {EDGE * 1e9:g} + 0.5, 0), 1)"
    fall = f"min(max(({middle + WIDTH * 1e9:g} + v(lead) - v(phase)) / {EDGE * 1e9:g} + 0.5, 0), 1)"
    swing = "0.3 * v(vcc) / {vcc}"
    return "\n".join([
        "evc_copy vc_copy 0 vc 0 1",
        f"vread read 0 {reads}",
        "sread vc_copy vc_read read 0 reader",
        ".model reader sw vt=0.5 vh=0.1 ron=100 roff=1e15",
        "cread vc_read 0 1p",
        f"vphase phase 0 pulse(0 {ramp * 1e9:g} {first - period / 2:.6e} {ramp:.6e} {COLD_PHASE_RESET:.3g} 0 "
        f"{period:.6e})",
        f"bfb_ps fb_ps 0 v = v(vcc) - {swing} * (1 - {rise} * {fall})",
        f"bfb_ns fb_ns 0 v = v(vcc) - {swing} * {rise} * {fall}",
        "xfb_pr fb_ps fb_p 0 rppd w=1u l=4u",
        "xfb_nr fb_ns fb_n 0 rppd w=1u l=4u"])


def grid_span(curve, period=PERIOD):
    """Leads (s) between which a 128th edge's crossing lands on the grid: the curve's least lead to its most,
    held to COLD_GRID_LATE, since the loop meets no lead far past the pump's zero."""
    leads = [delay - period for _, delay in curve]
    return min(leads) - COLD_GRID_MARGIN, min(max(leads), COLD_GRID_LATE) + COLD_GRID_MARGIN


def edge_grid(refs, curve, period=PERIOD):
    """A source whose corners fall every COLD_GRID over the grid's span on each reference edge: the
    behavioural edge sets no time step of its own, and on coarser steps its crossing moved by up to 15 ps."""
    low, high = grid_span(curve, period)
    corners = np.arange(0.0, high - low, COLD_GRID)
    points = [f"{reference + low + corner:.6e} {index % 2}" for reference in refs
              for index, corner in enumerate(corners)]
    lines = [" ".join(points[start:start + 12]) for start in range(0, len(points), 12)]
    return "\n".join(["vgrid grid 0 pwl(0 0", *[f"+ {line}" for line in lines], "+ )", "rgrid grid 0 1meg"])


def cold_start(curve, cycles, name="cold_start", stop=COLD_STOP):
    """Converters, PFD, pump, loop capacitor and vtoi from power-up with no initial condition, the controls
    as dll_ctrl drives them (cycles, from rst_n release) and the loop closed through the line's measured
    curve (vc, 128 tD): each 128th edge leads its reference edge by 128 tD - T at vc as read once a period.

    Returns the run, the reference edges and the ACQUIRE entry."""
    entry = acquire_entry(cycles)
    first = entry + COLD_FIRST_REFERENCE
    refs = [first + k * PERIOD for k in range(int((stop - first) / PERIOD))]
    arms = [rise - COLD_ARM_LEAD for rise in refs]
    body = [f'.include "{STDCELL}"',
            f"vcc vcc 0 pwl(0 0 {COLD_RAMP:.3e} {{vcc}})",
            f"vdd vdd 0 pwl(0 0 {COLD_RAMP:.3e} {{vdd}})",
            ramped(cml("ref", refs)), curve_source(curve), edge_maker(first), edge_grid(refs, curve),
            control("arm", pulse_train(arms, ARM_WIDTH)),
            *[driven(net, points) for net, points in cold_controls(cycles).items()],
            "xrefc ref_p ref_n ref vcc vdd 0 cml2cmos",
            "xfbc fb_p fb_n fb vcc vdd 0 cml2cmos",
            "xpfd ref fb arm cp_en line_reset up dn vdd 0 pfd",
            "xpump up dn cp_en gear preset pump_vc vdd 0 charge_pump",
            "* the pump's charge into vc",
            "vmeter pump_vc vc 0",
            "xcap vc preset search vdd 0 loop_cap",
            "xvtoi vc i_main i_skip vcc vdd 0 vtoi",
            *[f"xcw{net} {net} 0 cparasitic c={value}" for net, value in
              (("ref", "5f"), ("fb", "5f"), ("up", "5f"), ("dn", "5f"), ("arm", "5f"), ("vc", "5f"))],
            # the probes alone: with every node kept, a cold start at tt held 3 GB
            ".save " + " ".join(sorted({net for probe in COLD_PROBES for net in re.findall(r"[vi]\([\w.]+\)", probe)})),
            ngspice.stepping(TABLE_TOLERANCE, COLD_CEILING, stop + 0.2e-9)]
    run = simulate(name, "\n".join(body), list(COLD_PROBES))
    return run, refs, entry


def cold_figures(run, refs, entry, cycles, curve=None, stop=COLD_STOP):
    """Replica offset at the ACQUIRE entry; each paired 128th edge's error (from the CML inputs' crossings)
    and vc at its reference edge; and, for the pairs that the PFD takes whole with cp_en high from their arm,
    their net charge (C, positive raises vc), error, vc and the replica node's drop under vc, in order.
    Given the curve, an edge off its time-step grid fails."""
    time = run["time"]
    at = lambda vector, instant: float(np.interp(instant, time, run[vector]))
    references = signals.crossings(time, run["v(ref_p)-v(ref_n)"], 0.0, +1)
    feedbacks = signals.crossings(time, run["v(fb_p)-v(fb_n)"], 0.0, +1)
    if references.size != len(refs) or np.max(np.abs(references - np.asarray(refs))) > EDGE:
        raise ValueError(f"{references.size} reference crossings against {len(refs)} reference edges")
    paired, errors = signals.nearest_pairs(references, feedbacks, end=min(stop, time[-1]))
    if curve is not None:
        low, high = grid_span(curve)
        off = signals.outside_span(errors, low + COLD_GRID_MARGIN / 2, high - COLD_GRID_MARGIN / 2)
        if off:
            raise ValueError(f"{len(off)} 128th edges off the time-step grid, the first {off[0] * 1e12:.0f} ps")
    spans = enabled_spans(cycles)
    # the PFD takes a pair only if cp_en is high from its arm on
    whole = [(reference, error) for reference, error in zip(paired, errors)
             if signals.inside_span(spans, min(reference - COLD_ARM_LEAD, reference + error) - COLD_PAIR_MARGIN,
                                    max(reference, reference + error) + COLD_PAIR_MARGIN)]
    if not whole:
        raise ValueError("no pair falls whole inside ACQUIRE")
    return {"replica_offset": at("v(xpump.rep)", entry) - at("v(vc)", entry),
            "vc_entry": at("v(vc)", entry), "references": paired.tolist(), "errors": errors.tolist(),
            "vc": [at("v(vc)", reference) for reference in paired],
            "pair_references": [reference for reference, _ in whole],
            "pair_errors": [error for _, error in whole],
            "pair_vc": [at("v(vc)", reference) for reference, _ in whole],
            "charges": [signals.pair_charge(time, run["i(vmeter)"], reference, error, PERIOD)
                        for reference, error in whole],
            "replica_below": [at("v(vc)", reference) - at("v(xpump.rep)", reference) for reference, _ in whole]}
