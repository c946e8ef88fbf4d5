"""Line bench: tuning range per band, band overlap, lock points, line gain, and one launch over eight laps."""
import csv
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure as signals  # noqa: E402
from modulophase import ngspice  # noqa: E402

TAPS = 16
BANDS = 4
LAPS = 8
VC_POINTS = (0.30, 0.60, 0.90)
GAIN_STEP = 0.04
# a mismatch sample runs only the lock run, at the lock point that this bench finds at tt
SAMPLE_BAND, SAMPLE_VC = 2, 0.549
LOCK_DELAY = 62.5e-12
EDGE = 40e-12
SETTLE = float(os.environ.get("LINE_SETTLE", "1e-9"))
RESET_HOLD = float(os.environ.get("LINE_RESET_HOLD", "1.5e-9"))
FIRST_GUESS = 130e-12
START = os.environ.get("LINE_START", "")
RAMP = float(os.environ.get("LINE_RAMP", "0.5e-9" if START == "uic" else "0"))
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TAP_NAMES = [f"tap{k}" for k in range(1, TAPS + 1)]
VTOI_NETS = ["vc", "i_main", "i_skip", "xvtoi.bias", "xvtoi.center", "xvtoi.source_main", "xvtoi.source_skip"]
TAP_LIST = " ".join(f"tap{k}_p tap{k}_n" for k in range(1, TAPS + 1))
LOG = []


def cml(name, points):
    """Top-level CML levels from an ideal waveform through a kit resistor, like a cell output."""
    high = " ".join(f"{t:.5e} {{vcc-0.3+0.3*{level}}}" for t, level in points)
    low = " ".join(f"{t:.5e} {{vcc-0.3*{level}}}" for t, level in points)
    return (f"v{name}_p_source {name}_p_source 0 pwl({high})\n"
            f"v{name}_n_source {name}_n_source 0 pwl({low})\n"
            f"x{name}_p_driver {name}_p_source {name}_p vss rppd w=1u l=4u\n"
            f"x{name}_n_driver {name}_n_source {name}_n vss rppd w=1u l=4u")


def edges(*pairs):
    """Waveform points of a 0/1 signal: (time, level) with straight edges of EDGE."""
    points, level = [(0.0, 0)], 0
    for instant, new in pairs:
        points += [(instant - EDGE / 2, level), (instant + EDGE / 2, new)]
        level = new
    return points


def nodesets():
    """DC guesses for the line cells, for decks that start from an operating point."""
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    below = {}
    cells = [f"xline.xcell{k}" for k in range(1, TAPS + 1)] + [f"xline.xwidth{k}" for k in range(1, 9)] + \
        [f"xline.xlaunch{k}" for k in range(1, 7)]
    for cell in cells:
        if cell not in ("xline.xcell1", "xline.xcell2"):
            below[f"{cell}.select_base"] = 0.0
        below.update({f"{cell}.select": 0.75, f"{cell}.deselect": 1.05, f"{cell}.main": 0.8, f"{cell}.skip": 0.8,
                      f"{cell}.tail_main": 1.55, f"{cell}.tail_skip": 1.55, f"{cell}.alt_main": 0.4,
                      f"{cell}.alt_skip": 0.4, f"{cell}.mid_p": 0.0, f"{cell}.mid_n": 0.3, f"{cell}.buffer": 0.85})
    nets = TAP_NAMES + [f"xline.width{k}" for k in range(1, 8)] + ["width"] + \
        [f"xline.launch{k}" for k in range(1, 5)] + ["launch_skip", "launch_main"]
    for net in nets:
        below.update({f"{net}_p": 0.3, f"{net}_n": 0.0})
    guesses = [f"v({node})={vcc - drop:.3f}" for node, drop in below.items()]
    return ".nodeset v(i_main)=0.9 v(i_skip)=0.9 " + " ".join(guesses)


def supplies(vc, band, ramp=RAMP):
    on = f"pwl(0 0 {ramp:.3e} {{vcc}})" if ramp else "{vcc}"
    on_vdd = f"pwl(0 0 {ramp:.3e} {{vdd}})" if ramp else "{vdd}"
    return f"""
.include "{STDCELL}"
vcc vcc 0 {on}
vdd vdd 0 {on_vdd}
vss vss 0 0
vband0_source band0_source 0 {{vdd*{band & 1}}}
vband1_source band1_source 0 {{vdd*{band >> 1 & 1}}}
xband0_driver band0 band0_source vdd vss sg13g2_buf_1
xband1_driver band1 band1_source vdd vss sg13g2_buf_1
vvc_source vc_source 0 {vc:.4f}
xvc_source vc_source vc vss rppd w=1u l=4u
xvtoi vc i_main i_skip vcc vdd vss vtoi
"""


def record(name, started):
    points, seconds = ngspice.statistics(name)
    LOG.append(f"{name}: {points} points, {seconds:.1f} s transient, {time.time() - started:.1f} s wall")


def vtoi_bias(vc):
    """Bias nets of vtoi alone at this vc; the line's tails only load them with gates."""
    name = f"line_vtoi_{int(round(vc * 1000)):04d}"
    body = supplies(vc, 0, ramp=0) + ".tran 1p 4p\n"
    data = ngspice.run(name, body, [f"v({net})" for net in VTOI_NETS])
    values = [column[0] for key, column in data.items() if key != "time"]
    if len(values) != len(VTOI_NETS):
        raise ngspice.SimulationError(f"{name}: {len(values)} vectors, expected {len(VTOI_NETS)}")
    return dict(zip(VTOI_NETS, values))


def start(vc):
    """Initial conditions: vtoi's operating point, everything else from zero with the supplies on."""
    bias = vtoi_bias(vc)
    guesses = nodesets().replace(".nodeset v(i_main)=0.9 v(i_skip)=0.9 ", "")
    return (".option klu\n.ic " + " ".join(f"v({net})={value:.5f}" for net, value in bias.items()) +
            "\n.nodeset " + guesses)


def lap_body(vc, band, stop):
    """The line alone in launch mode: one pulse through the launch chain and one pass of the ring."""
    return supplies(vc, band) + f"""
{cml("pulse", edges((SETTLE, 1), (SETTLE + 8 * LOCK_DELAY, 0)))}
{cml("step", edges((SETTLE, 1)))}
{cml("sel", [(0.0, 0)])}
{cml("accept", [(0.0, 1)])}
xline pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1
+ width_p width_n launch_skip_p launch_skip_n launch_main_p launch_main_n {TAP_LIST} vcc vss line
{start(vc)}
.tran 0.5p {stop:.4e} 0 5p {START}
"""


def one_lap(vc, band, guess):
    """Cell delay from the first pass: a straight fit through the rising edges of taps 3 to 16."""
    name = f"line_band{band}_vc{int(round(vc * 1000)):04d}"
    stop = SETTLE + 0.4e-9 + 24 * guess
    started = time.time()
    data = ngspice.run(name, lap_body(vc, band, stop), [f"v({tap}_p)-v({tap}_n)" for tap in TAP_NAMES])
    record(name, started)
    columns = [data[key] for key in data if key != "time"]
    found = []
    for tap, column in zip(TAP_NAMES, columns):
        rising = signals.crossings(data["time"], column, 0.0, +1)
        rising = rising[rising > SETTLE]
        if not rising.size:
            raise ValueError(f"{name}: {tap} never rises before {stop * 1e9:.2f} ns")
        found.append(rising[0])
    return np.polyfit(np.arange(3, TAPS + 1), np.array(found[2:]), 1)[0]


def crossing_vc(points, target=LOCK_DELAY):
    """vc at which the delay passes the target, by linear interpolation; nan outside the points."""
    vcs, delays = np.array([p[0] for p in points]), np.array([p[1] for p in points])
    for index in range(len(vcs) - 1):
        low, high = delays[index], delays[index + 1]
        if (low - target) * (high - target) <= 0 and high != low:
            return vcs[index] + (target - low) * (vcs[index + 1] - vcs[index]) / (high - low)
    return float("nan")


def lock_body(vc, band, launch, stop):
    """Pulse former, line, lap counter and vtoi with one reference edge into an empty line."""
    tap_loads = "\n".join(f"xcw_tap{k}_{side} tap{k}_{side} vss cparasitic c=5f"
                          for k in range(1, TAPS + 1) for side in "pn")
    reset = launch - RESET_HOLD
    return supplies(vc, band) + f"""
vref_source ref_source 0 pwl(0 0 {launch - 25e-12:.5e} 0 {launch + 25e-12:.5e} {{vdd}})
xref_driver ref_clk ref_source vdd vss sg13g2_buf_4
vreset_source reset_source 0 pwl(0 {{vdd}} {reset:.5e} {{vdd}} {reset + 50e-12:.5e} 0)
xreset_driver line_reset reset_source vdd vss sg13g2_buf_1
xpulse ref_clk width_p width_n step_p step_n pulse_p pulse_n vcc vdd vss pulse_former
xline pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1
+ width_p width_n launch_skip_p launch_skip_n launch_main_p launch_main_n {TAP_LIST} vcc vss line
xcounter tap16_p tap16_n launch_skip_p launch_skip_n launch_main_p launch_main_n line_reset
+ sel_p sel_n accept_p accept_n fb_en_p fb_en_n lap0_p lap0_n lap1_p lap1_n lap2_p lap2_n arm vcc vdd vss lap_counter

* phase detector gates and the arm input as loads
xfeedback_gate tap16_p tap16_n fb_en_p fb_en_n feedback_p feedback_n vcc vss lap_gate
xreference_gate launch_main_p launch_main_n vcc enable_low reference_p reference_n vcc vss lap_gate
xenable_drop vcc vcc enable_low vss npn13G2 Nx=1
xenable_load enable_low vss vss rppd w=0.5u l=40u
xarm_load arm_load arm vdd vss sg13g2_inv_1
{tap_loads}
{start(vc)}
.tran 0.5p {stop:.4e} 0 5p uic
"""


def lock_run(vc, band):
    """One launch at the lock point: eight laps, nothing after lap 8, DNL, INL, spacing and lap 8 width."""
    launch = SETTLE + RESET_HOLD
    stop = launch + 0.6e-9 + 152 * LOCK_DELAY
    labels = TAP_NAMES + ["launch_skip", "launch_main", "feedback"]
    started = time.time()
    data = ngspice.run("line_lock", lock_body(vc, band, launch, stop),
                       [f"v({name}_p)-v({name}_n)" for name in labels])
    record("line_lock", started)
    columns = [data[key] for key in data if key != "time"]
    run = dict(zip(labels, columns))
    t = data["time"]
    taps = [signals.crossings(t, run[name], 0.0, +1) for name in TAP_NAMES]
    main = signals.crossings(t, run["launch_main"], 0.0, +1)
    skip = signals.crossings(t, run["launch_skip"], 0.0, +1)
    if not main.size or not skip.size:
        raise ValueError("the launch chain never rises")
    laps = len(signals.pulses(t, run[TAP_NAMES[-1]]))
    extra = sum(max(0, edge.size - LAPS) for edge in taps)
    figures = {"laps": laps, "pulses_after_lap8": extra}
    if min(edge.size for edge in taps) < LAPS:
        LOG.append(f"line_lock: rising edges per tap {[edge.size for edge in taps]}")
        return figures, False
    ordered = np.array([main[0]] + [taps[k][lap] for lap in range(LAPS) for k in range(TAPS)])
    dnl, inl = signals.dnl_inl(ordered)
    step = (ordered[-1] - ordered[0]) / (LAPS * TAPS)
    widths = {name: [fall - rise for rise, fall in signals.pulses(t, run[name])] for name in ("tap1", "tap16")}
    LOG.append("line_lock widths ps: " + "; ".join(f"{name} " + " ".join(f"{w * 1e12:.1f}" for w in found)
                                                   for name, found in widths.items()))
    figures.update({"dnl_lsb": dnl, "inl_lsb": inl, "lock_step_ps": step * 1e12,
                    "launch_spacing_error_ps": (main[0] - skip[0] - step) * 1e12,
                    "lap8_width_ps": widths["tap16"][LAPS - 1] * 1e12})
    return figures, laps == LAPS and extra == 0


def main():
    if os.environ.get("LINE_POINT"):
        band, vc = os.environ["LINE_POINT"].split(",")
        print(f"delay_ps = {one_lap(float(vc), int(band), FIRST_GUESS) * 1e12:.6g}")
        print("\n".join(LOG), file=sys.stderr)
        return
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    if os.environ.get("SIGNOFF_SEED"):
        locked, whole = lock_run(SAMPLE_VC, SAMPLE_BAND)
        for name, value in locked.items():
            print(f"{name} = {value:.6g}")
        if not whole:
            print(f"line bench failed: {locked['laps']} laps at tap 16", file=sys.stderr)
            sys.exit(1)
        return
    figures, table, rows = {}, {}, []
    previous_slow = FIRST_GUESS
    for band in range(BANDS):
        points = []
        guess = 1.25 * previous_slow if band else FIRST_GUESS
        for vc in sorted(VC_POINTS, reverse=True):
            delay = one_lap(vc, band, guess)
            guess = delay
            points.append((vc, delay))
            rows.append((band, vc, delay))
        previous_slow = points[0][1]
        table[band] = sorted(points)
    figures["delay_min_ps"] = table[0][0][1] * 1e12
    figures["delay_max_ps"] = table[BANDS - 1][-1][1] * 1e12
    for band, points in table.items():
        figures[f"lock_vc_band{band}"] = crossing_vc(points)
    # slow end of a band against the fast end of the next, inside the 0.35 to 0.85 V window
    overlap = []
    for band in range(BANDS - 1):
        slow = np.interp(0.85, [p[0] for p in table[band]], [p[1] for p in table[band]])
        fast = np.interp(0.35, [p[0] for p in table[band + 1]], [p[1] for p in table[band + 1]])
        overlap.append(slow - fast)
    figures["band_overlap_ps"] = min(overlap) * 1e12

    candidates = [(abs(figures[f"lock_vc_band{band}"] - 0.6), band) for band in range(BANDS)
                  if np.isfinite(figures[f"lock_vc_band{band}"])]
    if not candidates:
        raise ValueError("62.5 ps is inside no band")
    _, band = min(candidates)
    vc = figures[f"lock_vc_band{band}"]
    figures["lock_band"] = band
    figures["lock_vc"] = vc
    if corner == "tt":
        low = one_lap(vc - GAIN_STEP, band, LOCK_DELAY * 1.3)
        high = one_lap(vc + GAIN_STEP, band, LOCK_DELAY * 1.3)
        rows += [(band, vc - GAIN_STEP, low), (band, vc + GAIN_STEP, high)]
        figures["line_gain_ns_per_v"] = 128 * (high - low) / (2 * GAIN_STEP) * 1e9
    locked, whole = lock_run(vc, band)
    figures.update(locked)

    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches"))
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc_v", "delay_ps"])
        for band, vc, delay in sorted(rows):
            writer.writerow([band, f"{vc:.4f}", f"{delay * 1e12:.3f}"])
    (folder / "line_runs.log").write_text("\n".join(LOG) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not whole:
        print(f"line bench failed: {figures['laps']} laps at tap 16, {figures['pulses_after_lap8']} pulses after lap 8",
              file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"line bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
