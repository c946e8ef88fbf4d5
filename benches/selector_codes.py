import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import line_decks, measure, ngspice  # noqa: E402

PERIOD = 8e-9
TAPS = 16
LAPS = 8
LSB = PERIOD / (TAPS * LAPS)
CORNER = os.environ.get("SIGNOFF_CORNER", "tt")
# one slice a deck, so the taps carry the product's load; with six slices on the taps the first launch died at
# tap 12 at tt and ss
CODES = [int(code) for code in os.environ.get("SELECTOR_CODES", "4,8,12,15,28,124").split(",")]
# band and vc held near the lock of launches one period apart, a little fast: 128 tD much over the period
# refuses launches
OPERATING = {"tt": (3, 0.535), "ss": (0, 0.45), "ff": (3, 0.705)}
BAND, VC = OPERATING[CORNER]
BAND = int(os.environ.get("SELECTOR_BAND", BAND))
VC = float(os.environ.get("SELECTOR_VC", VC))
# the width edge's delay after each reference edge, one a launch: the first launch fills the retimed codes, the
# last only closes the period before it, and the ones between are checked. The launch width is this less the
# step's own delay in the pulse former, 181 ps at tt, 245 ps at ss and 141 ps at ff
WIDTH_DELAYS = {"tt": (690e-12, 620e-12, 765e-12, 690e-12),
                "ss": (720e-12, 675e-12, 855e-12, 720e-12),
                "ff": (650e-12, 555e-12, 735e-12, 650e-12)}
WIDTH_DELAYS = tuple(float(value) * 1e-12 for value in os.environ["SELECTOR_WIDTHS"].split(",")) \
    if os.environ.get("SELECTOR_WIDTHS") else WIDTH_DELAYS[CORNER]
# the width edge falls this long after the reference, after the step has fallen
WIDTH_FALL = PERIOD / 2 + 0.6e-9
SETTLE = 30e-9
FIRST_LAUNCH = SETTLE + 1e-9
EDGE = 40e-12
# a CML level swings 0.3 V down from vcc
SWING = 0.3
# the last launch runs until tap 4 of its first lap, where code 124's clear comes, and past the output buffer
TAIL = 1.8e-9
# the step control of the line decks of launches one period apart; at tt trtol 1.5 moved no slice rise by
# more than 0.15 ps
TOLERANCE = float(os.environ.get("SELECTOR_TOLERANCE", "3"))
CEILING = 50e-12
# the selector and buffer take well under 4 LSB; a wrong tap is 1 LSB or more away, a wrong lap 16
REACH = 4 * LSB
PAIRING = LSB / 2
# a slice's output is low from its clear, edge n + 8, to the next period's set
LOW_TIME = PERIOD - 8 * LSB
TAP_LIST = " ".join(f"tap{k}_p tap{k}_n" for k in range(1, TAPS + 1))
LOG = []


def probes():
    found = {f"tap{k}": f"v(tap{k}_p)-v(tap{k}_n)" for k in range(1, TAPS + 1)}
    found |= {"gated_main": "v(xline.gated_main_p)-v(xline.gated_main_n)",
              "slice": "v(slice_p)-v(slice_n)", "select": "v(select_p)-v(select_n)",
              "match_set": "v(xselector.match_set)-v(xselector.vref_match)",
              "match_clear": "v(xselector.match_clear)-v(xselector.vref_match)"}
    found |= {f"lap{bit}": f"v(lap{bit}_p)-v(lap{bit}_n)" for bit in range(3)}
    for copy in ("first", "second"):
        found |= {f"{copy}{bit}": f"v(xselector.{copy}{bit}_p)-v(xselector.{copy}{bit}_n)" for bit in range(3)}
    return found


PROBES = probes()


def references():
    return [FIRST_LAUNCH + index * PERIOD for index in range(len(WIDTH_DELAYS))]


def width_sources():
    """The pulse former's width input, differential at CML levels through the source's resistance."""
    changes = []
    for reference, delay in zip(references(), WIDTH_DELAYS):
        changes += [(reference + delay, 1), (reference + WIDTH_FALL, 0)]
    lines = []
    for side in "pn":
        def level(asserted):
            return f"{{vcc-{SWING * (asserted if side == 'n' else 1 - asserted):g}}}"
        # the level ramps up with the supplies, or the follower's base sits above its collector at power-up
        points = ["0 0", f"{line_decks.RAMP:.5e} {level(0)}"]
        for instant, asserted in changes:
            points += [f"{instant:.5e} {level(1 - asserted)}", f"{instant + EDGE:.5e} {level(asserted)}"]
        lines.append(f"vwidth_{side} width_source_{side} 0 pwl({' '.join(points)})")
        lines.append(f"xwidth_source_{side} width_source_{side} width_{side} 0 rppd w=1u l=4u")
    return "\n".join(lines)


def sources():
    reference = [(0.0, 0)]
    for instant in references():
        reference += [(instant, 1), (instant + PERIOD / 2, 0)]
    levels = {"line_reset": [(0.0, 1), (SETTLE, 0)], "band0": [(0.0, BAND & 1)], "band1": [(0.0, BAND >> 1 & 1)],
              "code_one": [(0.0, 1)], "code_zero": [(0.0, 0)]}
    lines = [f"vreference_source reference_source 0 pwl({line_decks.wave(reference)})",
             "xreference_driver ref_clk reference_source vdd_bench 0 sg13g2_buf_4",
             f"vvc_source vc_source 0 {VC:.4f}",
             "xvc_source vc_source vc 0 rppd w=1u l=4u"]
    for name, points in levels.items():
        lines.append(f"vsource_{name} source_{name} 0 pwl({line_decks.wave(points)})")
        lines.append(f"xdriver_{name} {name} source_{name} vdd_bench 0 sg13g2_buf_1")
    return "\n".join(lines) + "\n" + width_sources()


def slice_lines(code):
    bits = " ".join("code_one" if code >> bit & 1 else "code_zero" for bit in range(7))
    return f"""xselector {TAP_LIST} lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n launch_main_p launch_main_n
+ {bits} select_p select_n vcc vdd 0 selector
xbuffer select_p select_n slice_p slice_n vcc 0 out_buffer
xload_p slice_p 0 cap_cmim w=8.2u l=8.2u
xload_n slice_n 0 cap_cmim w=8.2u l=8.2u"""


def wires():
    loads = {name: 3 for name in ("pulse", "step", "width", "sel", "accept", "fb_en", "feedback", "reference",
                                  "select")}
    loads |= {"launch_main": 10, "lap0": 10, "lap1": 10, "lap2": 10}
    lines = [f"xwire_{name}_{side} {name}_{side} 0 cparasitic c={value}f"
             for name, value in loads.items() for side in "pn"]
    lines += [f"xwire_{name} {name} 0 cparasitic c=5f" for name in ("fb", "ref", "arm", "vc")]
    return "\n".join(lines)


def deck(code, stop, preset):
    saved = " ".join(sorted({node for probe in PROBES.values() for node in probe.replace("v(", " ").replace(")", " ")
                             .replace("-", " ").split()}))
    return f"""
vcc vcc 0 pwl(0 0 {line_decks.RAMP} {{vcc}})
vdd vdd 0 pwl(0 0 {line_decks.RAMP} {{vdd}})
vdd_bench vdd_bench 0 pwl(0 0 {line_decks.RAMP} {{vdd}})
{sources()}

* launch path; the width chain's output is left on its wires and the bench sets the width
xpulse ref_clk width_p width_n step_p step_n pulse_p pulse_n vcc vdd 0 pulse_former
xline pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1
+ chain_p chain_n launch_skip_p launch_skip_n launch_main_p launch_main_n {TAP_LIST} vcc 0 line
xcounter tap16_p tap16_n launch_skip_p launch_skip_n launch_main_p launch_main_n line_reset
+ sel_p sel_n accept_p accept_n fb_en_p fb_en_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n arm vcc vdd 0 lap_counter
xvtoi vc i_main i_skip vcc vdd 0 vtoi

* phase detector gates and converters
xfeedback_gate tap16_p tap16_n fb_en_p fb_en_n feedback_p feedback_n vcc 0 lap_gate
xreference_gate launch_main_p launch_main_n vcc enable_low reference_p reference_n vcc 0 lap_gate
xfeedback_converter feedback_p feedback_n fb vcc vdd 0 cml2cmos
xreference_converter reference_p reference_n ref vcc vdd 0 cml2cmos
xenable_drop vcc enable_base enable_low 0 npn13G2 Nx=1
xenable_base vcc enable_base 0 rppd w=0.5u l=2u
xenable_load enable_low 0 0 rppd w=0.5u l=40u
* arm input of the phase detector, its arming flop held in reset
xarm_load arm vdd 0 arm_q vdd 0 pfd_dff

* slice and its load, 100 fF a side
{slice_lines(code)}

* wire loads as in the core
{wires()}

.ic {" ".join(f"v({node})={value:.5f}" for node, value in preset.items())}
.save {saved}
{ngspice.stepping(TOLERANCE, CEILING, stop)}
"""


def rises(time, signal, start):
    found = measure.crossings(time, signal, 0.0, +1)
    return found[found > start]


def changes(time, signals, start):
    found = np.concatenate([measure.crossings(time, signal, 0.0, direction)
                            for signal in signals for direction in (+1, -1)])
    return np.sort(found[found > start])


def worst(margins, label, table):
    setup, hold = margins
    if not setup.size or not hold.size:
        raise ValueError(f"{label}: no change on one side of its clocks")
    table[f"{label}_setup_ps"] = float(np.min(setup)) * 1e12
    table[f"{label}_hold_ps"] = float(np.min(hold)) * 1e12


def lap_widths(time, tap16, zeros):
    """The width of each launch's lap 8 pulse at tap 16, the last of the eight that rise from 8 tD to 136 tD
    after its time zero, with tD the launch's share of the time to the next."""
    pulses = measure.pulses(time, tap16)
    widths = []
    for zero, following in zip(zeros[:-1], zeros[1:]):
        delay = (following - zero) / (TAPS * LAPS)
        inside = [(rise, fall) for rise, fall in pulses if zero + 8 * delay < rise < zero + 136 * delay]
        if len(inside) != LAPS:
            raise ValueError(f"the launch at {zero * 1e9:.3f} ns made {len(inside)} laps at tap 16, not {LAPS}")
        widths.append(inside[-1][1] - inside[-1][0])
    return widths


def counter_delays(time, tap16, counter, start, stop):
    """Delay from each trailing edge of tap 16 inside [start, stop) to the counter's next code change."""
    falls = measure.crossings(time, tap16, 0.0, -1)
    delays = [counter[counter > fall][0] - fall for fall in falls[(falls > start) & (falls < stop)]
              if np.any(counter > fall)]
    if not delays:
        raise ValueError("no code change follows a trailing edge of tap 16")
    return delays


def simulate(code, preset):
    """One deck with one slice on the code; its waveforms by probe name."""
    name = f"selector_code{code}"
    started = clock.time()
    data = ngspice.run(name, deck(code, references()[-1] + TAIL, preset), list(PROBES.values()), minutes=30,
                       vce=False)
    points, seconds = ngspice.statistics(name)
    LOG.append(f"{name}: {points} points, {seconds:.1f} s transient, {clock.time() - started:.1f} s wall")
    wave = dict(zip(PROBES, [data[key] for key in data if key != "time"]))
    wave["time"] = data["time"]
    return wave, points


def examine(code, wave):
    """Time zeros, the code's selected edges, the output rises and each margin of one deck."""
    time = wave["time"]
    zeros = rises(time, wave["gated_main"], FIRST_LAUNCH)
    if zeros.size != len(WIDTH_DELAYS):
        raise ValueError(f"code {code}: {zeros.size} launches entered the line, not {len(WIDTH_DELAYS)}")
    taps = [rises(time, wave[f"tap{k}"], SETTLE) for k in range(1, TAPS + 1)]
    checked = range(1, zeros.size - 1)
    found = {"zeros": zeros, "checked": checked, "start": zeros[1], "stop": zeros[-1],
             "selected": np.array([measure.code_edge(zeros[index], zeros[index + 1], taps, code) for index in checked]),
             "outputs": rises(time, wave["slice"], SETTLE), "selects": rises(time, wave["select"], SETTLE),
             "start_high": None,
             "launch_widths": [fall - rise for rise, fall in measure.pulses(time, wave["gated_main"])
                               if rise > FIRST_LAUNCH],
             "lap8_widths": lap_widths(time, wave["tap16"], zeros),
             "delays": [(measure.code_edge(zeros[index], zeros[index + 1], taps, 0) - zeros[index]) / (TAPS * LAPS)
                        for index in checked]}

    # the output must be low half its low time before the first checked set
    found["start_high"] = measure.high_at(time, wave["slice"], found["selected"][0] - LOW_TIME / 2, 0.0)

    # the counter's code at tap 3, first at tap 11, the copies at their gates' taps, and the match nodes at
    # this code's set and clear taps
    window = [clocks[(clocks > found["start"]) & (clocks < found["stop"])] for clocks in taps]
    counter = changes(time, [wave[f"lap{bit}"] for bit in range(3)], SETTLE)
    found["counter_delays"] = counter_delays(time, wave["tap16"], counter, found["start"], found["stop"])
    first = changes(time, [wave[f"first{bit}"] for bit in range(3)], SETTLE)
    second = changes(time, [wave[f"second{bit}"] for bit in range(3)], SETTLE)
    set_tap, clear_tap = (code - 1) % TAPS, (code + 7) % TAPS
    margins = {}
    worst(measure.change_margins(counter, window[2]), "capture_tap3", margins)
    worst(measure.change_margins(first, window[10]), "capture_tap11", margins)
    worst(measure.change_margins(first, np.sort(np.concatenate(window[9:] + window[:1]))), "first_taps10to1", margins)
    worst(measure.change_margins(second, np.sort(np.concatenate(window[1:9]))), "second_taps2to9", margins)
    worst(measure.change_margins(changes(time, [wave["match_set"]], SETTLE), window[set_tap]), "set_match", margins)
    worst(measure.change_margins(changes(time, [wave["match_clear"]], SETTLE), window[clear_tap]), "clear_match",
          margins)
    found["margins"] = margins
    return found


def main():
    preset = line_decks.vtoi_preset("selector", VC)
    decks = {}
    points = 0
    for code in CODES:
        wave, count = simulate(code, preset)
        points += count
        decks[code] = examine(code, wave)

    # one delay for every code, then each code's rises against its own edges
    delay = measure.common_delay(np.sort(np.concatenate([found["selected"] for found in decks.values()])),
                                 np.sort(np.concatenate([found["outputs"] for found in decks.values()])), REACH)
    wrong, offsets, lines, buffer_delays, margins = 0, [], [], [], {}
    start_high = 0
    for code, found in decks.items():
        # the first launch's lap 1 and 2 gates take copies from before it, so an output that powered up high
        # may not be cleared until the first checked launch; its first set then shows no rise
        selected = found["selected"][1:] if found["start_high"] else found["selected"]
        start_high += int(found["start_high"])
        paired, missing, extra = measure.pair_outputs(selected, found["outputs"], found["start"], found["stop"],
                                                      delay, PAIRING)
        wrong += missing + extra
        offsets += list(paired)
        lines.append(f"code {code}: {len(paired)} paired, {missing} missing, {extra} extra"
                     + (", high at the first checked launch, its first set left out" if found["start_high"] else ""))
        for edge in found["selects"][(found["selects"] > found["start"]) & (found["selects"] < found["stop"])]:
            after = found["outputs"][found["outputs"] > edge]
            if after.size:
                buffer_delays.append(after[0] - edge)
        for key, value in found["margins"].items():
            margins[key] = min(value, margins.get(key, np.inf))
            lines.append(f"code {code}: {key} {value:.1f} ps")
        for index, zero in enumerate(found["zeros"][:-1]):
            lines.append(f"code {code}, launch {index + 1}: zero {zero * 1e9:.3f} ns, launch width "
                         f"{found['launch_widths'][index] * 1e12:.1f} ps, lap 8 width "
                         f"{found['lap8_widths'][index] * 1e12:.1f} ps"
                         + ("" if index in found["checked"] else ", not checked"))

    checked_widths = [found["lap8_widths"][index] for found in decks.values() for index in found["checked"]]
    cell_delays = [value for found in decks.values() for value in found["delays"]]
    counter = [value for found in decks.values() for value in found["counter_delays"]]
    checked = sum(len(found["selected"]) for found in decks.values()) - start_high
    figures = {"wrong_edges": wrong, "checked_edges": checked, "start_high_codes": start_high, "delay_ps": delay * 1e12,
               "buffer_delay_ps": float(np.median(buffer_delays)) * 1e12 if buffer_delays else float("nan"),
               "offset_spread_ps": (max(offsets) - min(offsets)) * 1e12 if offsets else float("nan"),
               "margin_ps": min(margins.values()),
               "gate_margin_ps": min(value for key, value in margins.items() if "match" in key or "taps" in key),
               "capture_margin_ps": min(value for key, value in margins.items() if "capture" in key),
               "lap8_width_min_ps": min(checked_widths) * 1e12, "lap8_width_max_ps": max(checked_widths) * 1e12,
               "cell_delay_min_ps": min(cell_delays) * 1e12, "cell_delay_max_ps": max(cell_delays) * 1e12,
               "counter_delay_min_ps": min(counter) * 1e12, "counter_delay_max_ps": max(counter) * 1e12,
               "band": BAND, "vc_v": VC, "trtol": TOLERANCE, "points": points}
    figures |= margins
    figures |= ngspice.usage()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print("\n".join(lines))
    (ngspice.work_folder("selector_codes") / "codes.log").write_text("\n".join(LOG + lines) + "\n")


if __name__ == "__main__":
    ngspice.bench_main("selector_codes", main, LOG)
