"""Launch and lap checks of the line with its pulse former and lap counter.

Called by the line bench once the line exists. Each run is one transient of the real line, pulse_former,
lap_counter and vtoi, with the feedback and reference gates of dll_core as loads. A run gets one or two
reference edges into an empty line, and every tap pulse is counted per lap.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure as signals  # noqa: E402
from modulophase import ngspice  # noqa: E402

TAPS = 16
LAPS = 8
RUNT_SHARE = 0.6
FIRST_EDGE = 6e-9
RESET_RELEASE = 3e-9
R3_OFFSETS = (-50e-12, 0.0, 50e-12)
R4_OFFSETS = tuple(np.arange(-80e-12, 61e-12, float(os.environ.get("LINE_R4_STEP", "20e-12"))))
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def reference(edges):
    """ref_clk source: a 4 ns high pulse at each edge, through a kit buffer."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 25e-12:.6e} 0", f"{edge + 25e-12:.6e} {{vdd}}",
                   f"{edge + 3.975e-9:.6e} {{vdd}}", f"{edge + 4.025e-9:.6e} 0"]
    return " ".join(points)


def body(vc, band, edges, stop):
    taps = " ".join(f"tap{k}_p tap{k}_n" for k in range(1, TAPS + 1))
    tap_loads = "\n".join(f"xcw_tap{k}_{side} tap{k}_{side} vss cparasitic c=5f"
                          for k in range(1, TAPS + 1) for side in "pn")
    return f"""
.include "{STDCELL}"
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vref_source ref_source 0 pwl({reference(edges)})
xref_driver ref_clk ref_source vdd vss sg13g2_buf_4
vreset_source reset_source 0 pwl(0 {{vdd}} {RESET_RELEASE:.4e} {{vdd}} {RESET_RELEASE + 50e-12:.4e} 0)
xreset_driver line_reset reset_source vdd vss sg13g2_buf_1
vband0_source band0_source 0 {{vdd*{band & 1}}}
vband1_source band1_source 0 {{vdd*{band >> 1 & 1}}}
xband0_driver band0 band0_source vdd vss sg13g2_buf_1
xband1_driver band1 band1_source vdd vss sg13g2_buf_1
vvc_source vc_source 0 {vc}
xvc_source vc_source vc vss rppd w=1u l=4u

xvtoi vc i_main i_skip vcc vdd vss vtoi
xpulse ref_clk width_p width_n step_p step_n pulse_p pulse_n vcc vdd vss pulse_former
xline pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1
+ width_p width_n launch_skip_p launch_skip_n launch_main_p launch_main_n {taps} vcc vss line
xcounter tap16_p tap16_n launch_skip_p launch_skip_n launch_main_p launch_main_n line_reset
+ sel_p sel_n accept_p accept_n fb_en_p fb_en_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n arm vcc vdd vss lap_counter

* gates of the phase detector path as loads
xfeedback_gate tap16_p tap16_n fb_en_p fb_en_n feedback_p feedback_n vcc vss lap_gate
xreference_gate launch_main_p launch_main_n vcc enable_low reference_p reference_n vcc vss lap_gate
xenable_drop vcc vcc enable_low vss npn13G2 Nx=1
xenable_load enable_low vss vss rppd w=0.5u l=40u
xarm_load arm_load arm vdd vss sg13g2_inv_1
{tap_loads}
xcw_lap0_p lap0_p vss cparasitic c=10f
xcw_lap0_n lap0_n vss cparasitic c=10f
xcw_lap1_p lap1_p vss cparasitic c=10f
xcw_lap1_n lap1_n vss cparasitic c=10f
xcw_lap2_p lap2_p vss cparasitic c=10f
xcw_lap2_n lap2_n vss cparasitic c=10f
.tran 2p {stop:.4e}
"""


def probes():
    found = [f"v(tap{k}_p)-v(tap{k}_n)" for k in range(1, TAPS + 1)]
    return found + ["v(launch_skip_p)-v(launch_skip_n)", "v(launch_main_p)-v(launch_main_n)",
                    "v(accept_p)-v(accept_n)", "v(sel_p)-v(sel_n)", "v(fb_en_p)-v(fb_en_n)"]


def simulate(name, vc, band, edges, stop):
    data = ngspice.run(name, body(vc, band, edges, stop), probes())
    columns = [key for key in data if key != "time"]
    if len(columns) != TAPS + 5:
        raise ngspice.SimulationError(f"{name}: {len(columns)} vectors, expected {TAPS + 5}")
    named = {"time": data["time"]}
    labels = [f"tap{k}" for k in range(1, TAPS + 1)] + ["launch_skip", "launch_main", "accept", "sel", "fb_en"]
    for key, label in zip(columns, labels):
        named[label] = data[key]
    return named


def cell_delay(run):
    """tD from the first lap: tap 1 to tap 16 rising edges over 15 cells."""
    first = [signals.crossings(run["time"], run[f"tap{k}"], 0.0, +1) for k in (1, TAPS)]
    if not all(edges.size for edges in first):
        raise ValueError("no first lap: tap 1 or tap 16 never rises")
    return (first[1][0] - first[0][0]) / (TAPS - 1)


def tap_pulses(run):
    return {k: signals.pulses(run["time"], run[f"tap{k}"]) for k in range(1, TAPS + 1)}


def count_laps(run, launches):
    """Pulses per tap against launches x 8 laps: laps seen at tap 16, missing and extra pulses, runts."""
    pulses = tap_pulses(run)
    delay = cell_delay(run)
    nominal = 8 * delay
    expected = LAPS * launches
    missing = sum(max(0, expected - len(found)) for found in pulses.values())
    extra = sum(max(0, len(found) - expected) for found in pulses.values())
    runts = sum(1 for found in pulses.values() for rise, fall in found if fall - rise < RUNT_SHARE * nominal)
    return {"laps": len(pulses[TAPS]), "missing": missing, "extra": extra, "runts": runts, "delay": delay}


def single(vc, band, tag):
    """One launch into an empty line."""
    stop = FIRST_EDGE + 1.2e-9 + 150 * 120e-12
    run = simulate(f"line_launch_{tag}", vc, band, [FIRST_EDGE], stop)
    figures = count_laps(run, 1)
    skip = signals.crossings(run["time"], run["launch_skip"], 0.0, +1)
    accept = signals.crossings(run["time"], run["accept"], 0.0, +1)
    if not skip.size:
        raise ValueError("launch_skip never rises")
    figures["skip_latency"] = skip[0] - FIRST_EDGE
    later = accept[accept > skip[0]]
    figures["accept_return"] = later[0] - FIRST_EDGE if later.size else np.nan
    return figures


def second_launch(vc, band, tag, second_edge, delay):
    stop = second_edge + 1.2e-9 + 140 * delay
    run = simulate(f"line_launch_{tag}", vc, band, [FIRST_EDGE, second_edge], stop)
    pulses = tap_pulses(run)
    nominal = 8 * delay
    runts = sum(1 for found in pulses.values() for rise, fall in found if fall - rise < RUNT_SHARE * nominal)
    laps = len(pulses[TAPS])
    # a whole second launch gives 16 laps at tap 16, a refused one 8
    whole = laps in (LAPS, 2 * LAPS) and all(len(found) == laps for found in pulses.values())
    return laps, runts, whole


def measure_launch(vc_fast, vc_slow, band):
    """Figures of the launch checks for one band; printed by the line bench."""
    fast = single(vc_fast, band, f"fast_band{band}")
    slow = single(vc_slow, band, f"slow_band{band}")
    figures = {
        f"laps_fast_band{band}": fast["laps"],
        f"laps_slow_band{band}": slow["laps"],
        f"missing_taps_band{band}": fast["missing"] + slow["missing"],
        f"extra_pulses_band{band}": fast["extra"] + slow["extra"],
        f"single_runts_band{band}": fast["runts"] + slow["runts"],
    }

    # R3: the second launch's trailing edge on lap 8's trailing edge of the first, and 50 ps either side
    delay = fast["delay"]
    r3_laps, r3_runts = [], 0
    for index, offset in enumerate(R3_OFFSETS):
        laps, runts, _ = second_launch(vc_fast, band, f"r3_{index}_band{band}", FIRST_EDGE + 128 * delay + offset, delay)
        r3_laps.append(laps)
        r3_runts += runts
    figures[f"r3_laps_min_band{band}"] = min(r3_laps)
    figures[f"r3_laps_max_band{band}"] = max(r3_laps)
    figures[f"r3_runts_band{band}"] = r3_runts

    # R4: launch_skip swept across the instant accept returns after lap 7
    if np.isnan(fast["accept_return"]):
        raise ValueError("accept never returned after the first launch")
    runts, broken = 0, 0
    for index, offset in enumerate(R4_OFFSETS):
        edge = FIRST_EDGE + fast["accept_return"] - fast["skip_latency"] + offset
        _, found, whole = second_launch(vc_fast, band, f"r4_{index}_band{band}", edge, delay)
        runts += found
        broken += 0 if whole else 1
    figures[f"runt_pulses_band{band}"] = runts
    figures[f"r4_partial_launches_band{band}"] = broken
    return figures


def measure(vc_fast, vc_slow, band):
    """Run the launch checks for one band and print them as `name = value` lines; returns the figures."""
    figures = measure_launch(vc_fast, vc_slow, band)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return figures
