"""Line bench: tuning range per band, band overlap, launch spacing, lap 8 width, DNL and INL."""
import os
import sys
import resource
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure as signals  # noqa: E402
from modulophase import ngspice  # noqa: E402

TAPS = 16
BANDS = 4
VC_FAST = 0.30
VC_SLOW = 0.90
VC_SWEEP = (0.35, 0.6, 0.85)
LOCK_DELAY = 62.5e-12
LAUNCH = 0.4e-9
EDGE = 40e-12
STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TAP_NAMES = [f"tap{k}" for k in range(1, TAPS + 1)]
OTHER_NAMES = ["launch_skip", "launch_main", "gated_main", "step", "width"]


def cml(name, points):
    """Top-level CML levels from an ideal waveform through a 1 kohm kit resistor, like a cell output."""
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
    """DC guesses for the cells; a stack of npn13G2 with self-heating does not find its operating point alone."""
    vcc = float(os.environ.get("SIGNOFF_VCC", "2.5"))
    below = {}
    cells = [f"xline.xcell{k}" for k in range(1, TAPS + 1)] + [f"xline.xwidth{k}" for k in range(1, 9)] + \
        [f"xline.xlaunch{k}" for k in range(1, 7)]
    for cell in cells:
        if cell not in ("xline.xcell1", "xline.xcell2"):
            below[f"{cell}.select_base"] = 0.0
        below.update({f"{cell}.select": 0.75, f"{cell}.deselect": 1.05, f"{cell}.main": 0.8, f"{cell}.skip": 0.8,
                      f"{cell}.tail_main": 1.55, f"{cell}.tail_skip": 1.55, f"{cell}.alt_main": 0.4,
                      f"{cell}.alt_skip": 0.4})
    nets = TAP_NAMES + [f"xline.width{k}" for k in range(1, 8)] + ["width"] + \
        [f"xline.launch{k}" for k in range(1, 5)] + ["launch_skip", "launch_main"]
    for net in nets:
        below.update({f"{net}_p": 0.3, f"{net}_n": 0.0})
    guesses = [f"v({node})={vcc - drop:.3f}" for node, drop in below.items()]
    return ".nodeset v(i_main)=0.9 v(i_skip)=0.9 " + " ".join(guesses)


def body(vc, band, stop, sel_rise=None, pulse_width=8 * LOCK_DELAY):
    taps = " ".join(f"tap{k}_p tap{k}_n" for k in range(1, TAPS + 1))
    sel = edges((sel_rise, 1)) if sel_rise else [(0.0, 0)]
    return f"""
.include "{STDCELL}"
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vband0_source band0_source 0 {{vdd*{band & 1}}}
vband1_source band1_source 0 {{vdd*{band >> 1 & 1}}}
xband0_driver band0 band0_source vdd vss sg13g2_buf_1
xband1_driver band1 band1_source vdd vss sg13g2_buf_1
vvc_source vc_source 0 {vc}
xvc_source vc_source vc vss rppd w=1u l=4u
{cml("pulse", edges((LAUNCH, 1), (LAUNCH + pulse_width, 0)))}
{cml("step", edges((LAUNCH, 1)))}
{cml("sel", sel)}
{cml("accept", [(0.0, 1)])}

xvtoi vc i_main i_skip vcc vdd vss vtoi
xline pulse_p pulse_n step_p step_n sel_p sel_n accept_p accept_n i_main i_skip band0 band1
+ width_p width_n launch_skip_p launch_skip_n launch_main_p launch_main_n {taps} vcc vss line
{nodesets()}
.tran 2p {stop:.4e}
"""


def probes():
    found = [f"v({name}_p)-v({name}_n)" for name in TAP_NAMES + ["launch_skip", "launch_main"]]
    return found + ["v(xline.gated_main_p)-v(xline.gated_main_n)", "v(step_p)-v(step_n)", "v(width_p)-v(width_n)"]


def simulate(name, vc, band, stop, **options):
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    data = ngspice.run(name, body(vc, band, stop, **options), probes())
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started
    columns = [key for key in data if key != "time"]
    labels = TAP_NAMES + OTHER_NAMES
    if len(columns) != len(labels):
        raise ngspice.SimulationError(f"{name}: {len(columns)} vectors, expected {len(labels)}")
    run = {"time": data["time"], **dict(zip(labels, (data[key] for key in columns)))}
    run["cpu"] = cpu
    return run


def rises(run, name):
    return signals.crossings(run["time"], run[name], 0.0, +1)


def first_lap(run):
    """Cell delay from the first lap: a straight fit through the rising edges of taps 3 to 16."""
    found = []
    for name in TAP_NAMES:
        edge = rises(run, name)
        if not edge.size:
            raise ValueError(f"{name} never rises")
        found.append(edge[0])
    found = np.array(found)
    slope = np.polyfit(np.arange(3, TAPS + 1), found[2:], 1)[0]
    return slope, found


def one_lap(vc, band, tag):
    stop = LAUNCH + 26 * 125e-12
    run = simulate(f"line_{tag}", vc, band, stop)
    delay, _ = first_lap(run)
    return delay, run


def crossing_vc(points, target=LOCK_DELAY):
    """vc at which the delay passes the target, by linear interpolation; nan outside the points."""
    vcs, delays = np.array([p[0] for p in points]), np.array([p[1] for p in points])
    for index in range(len(vcs) - 1):
        low, high = delays[index], delays[index + 1]
        if (low - target) * (high - target) <= 0 and high != low:
            return vcs[index] + (target - low) * (vcs[index + 1] - vcs[index]) / (high - low)
    return float("nan")


def lock_run(vc, band, delay):
    """One launch at the lock point, recirculated for eight laps, for DNL, INL, spacing and lap 8 width."""
    chain = 7 * delay + 60e-12
    sel_rise = LAUNCH + chain + 11.5 * delay
    stop = LAUNCH + chain + 140 * delay
    run = simulate("line_lock", vc, band, stop, sel_rise=sel_rise, pulse_width=8 * delay)
    start = rises(run, "gated_main")
    if not start.size:
        raise ValueError("the launch never reaches cell 1")
    start = start[0]
    taps = [rises(run, name) for name in TAP_NAMES]
    if any(edge.size < 8 for edge in taps):
        raise ValueError(f"laps missing: {[edge.size for edge in taps]} rising edges per tap")
    ordered = np.array([start] + [taps[k][lap] for lap in range(8) for k in range(TAPS)])
    dnl, inl = signals.dnl_inl(ordered)
    step = (ordered[-1] - ordered[0]) / 128
    skip, main = rises(run, "launch_skip"), rises(run, "launch_main")
    pulses = signals.pulses(run["time"], run["tap16"])
    if len(pulses) < 8:
        raise ValueError("tap 16 has fewer than eight whole pulses")
    width_delay = rises(run, "width")[0] - rises(run, "step")[0]
    return {"dnl_lsb": dnl, "inl_lsb": inl, "lock_step_ps": step * 1e12,
            "launch_spacing_error_ps": (main[0] - skip[0] - step) * 1e12,
            "lap8_width_ps": (pulses[7][1] - pulses[7][0]) * 1e12,
            "width_chain_tD": width_delay / step,
            "points": run["time"].size, "cpu": run["cpu"], "span": run["time"][-1]}


def main():
    figures = {}
    table = {}
    for band in range(BANDS):
        points = []
        for vc in VC_SWEEP:
            delay, run = one_lap(vc, band, f"band{band}_vc{vc:.2f}")
            points.append((vc, delay))
        table[band] = points
    fast, _ = one_lap(VC_FAST, 0, "fastest")
    slow, _ = one_lap(VC_SLOW, BANDS - 1, "slowest")
    figures["delay_min_ps"] = fast * 1e12
    figures["delay_max_ps"] = slow * 1e12
    for band, points in table.items():
        for vc, delay in points:
            figures[f"delay_band{band}_vc{int(round(vc * 100)):03d}_ps"] = delay * 1e12
        figures[f"lock_vc_band{band}"] = crossing_vc(points)
    # slow end of a band against the fast end of the next, both inside the tuning window
    figures["band_overlap_ps"] = min((table[band][-1][1] - table[band + 1][0][1]) * 1e12 for band in range(BANDS - 1))

    candidates = [(abs(figures[f"lock_vc_band{band}"] - 0.6), band) for band in range(BANDS)
                  if np.isfinite(figures[f"lock_vc_band{band}"])]
    if not candidates:
        raise ValueError("62.5 ps is inside no band")
    _, band = min(candidates)
    vc = figures[f"lock_vc_band{band}"]
    figures["lock_band"] = band
    figures["lock_vc"] = vc
    locked = lock_run(vc, band, LOCK_DELAY)
    figures.update({key: value for key, value in locked.items() if key not in ("points", "cpu", "span")})
    figures["ms_per_point"] = 1e3 * locked["cpu"] / locked["points"]
    figures["points_per_period"] = locked["points"] / locked["span"] * 8e-9
    launch = Path(__file__).with_name("line_launch.py")
    if launch.exists():
        sys.path.insert(0, str(launch.parent))
        import line_launch
        figures.update(line_launch.measure_launch(VC_FAST, VC_SLOW, band))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"line bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
