import re

import numpy as np

from modulophase import jitter, measure, ngspice
from modulophase.line_decks import LAPS, LOG, MODEL_STEPPING, PERIOD, PROBES, TAPS, Launches, deck, examine

# four ring delay cells a lap, four apart, so that a kick's shift has settled three cells on, at the tap before
# the next kicked cell, where that cell's kick is read from
KICKED_CELLS = (4, 8, 12, 16)
# kicks in the first laps alone, so that the decks stop in lap 5, after the last kick's shift is read
KICK_LAPS = 4
# the kicked node of each cell, by deck
KICK_DECKS = {"jitter_kick_mid": ("mid", "mid", "mid", "mid"),
              "jitter_kick_out": ("out", "out", "out", "out"),
              "jitter_kick_tail": ("tail_main", "buffer", "tail_main", "buffer")}
NODES = ("mid", "out", "tail_main", "buffer")
# kick offsets from the cell's own output rise, in cell delays; at tt the mid nodes' swing runs from about
# 2 tD before the tap's rise to 1 tD after it, and a kick on an idle node decays with its load's time constant
# (about 1.4 tD on a mid node), so a passage's sensitivity spans several cell delays
SPANS = {"mid": (-5.0, 1.0), "out": (-4.0, 2.0), "tail_main": (-4.5, 1.0), "buffer": (-4.0, 1.5)}
# about 50 mV on a mid node (1.5 fC gave 80 mV and 7 ps), well above the two runs' grid difference
CHARGES = {"mid": 1e-15, "out": 1e-15, "tail_main": 2e-15, "buffer": 2e-15}
# kicks before this offset (tD) delay the edge, later ones advance it, so that the shifts partly cancel; a tap
# kicked against its own rise near zero crosses zero again
AGAINST_BEFORE = -1.0
# the decks run to this many cell delays after the time zero, at the lock's 62.5 ps with a tenth to spare
DECK_CELLS = 7 + KICK_LAPS * TAPS + 3 + 8
# cells past the last kick's read where its shift is read again, to check that it had settled
SETTLE_CHECK = 4
# the pulse former's delay from the reference edge, before the launch cells
PULSE_LEAD = 0.2e-9
KICK_RISE = 3e-12
# every edge passes each launch cell once
LAUNCH_CELLS = 6
# a node whose controlling swing is under this share of its idle swing is at the balanced point
BALANCED_SHARE = 0.5
# the device noise: a decade sweep, the fit over 1 kHz to 100 MHz, the buffer's output integrated to 100 GHz
NOISE_START, NOISE_FIT_STOP, NOISE_STOP = 1e3, 100e6, 100e9
NOISE_POINTS_A_DECADE = 5
IDLE_READ = 1e-9
PLOT_STRIDE = 20
# gates on each of i_main and i_skip: 20 delay cells (launch and ring), 2 mux cells, 8 width cells
LINE_GATES = {"tail": (30, 2 * 20 + 2 * 2), "tail_width": (15, 2 * 8), "select": (4, 20 + 8), "select_mux": (2, 2 * 2)}
SOURCE = ("estimate from simulated sensitivities and device noise on the schematic at corner {corner} (ngspice has "
          "no periodic noise analysis and its devices are silent in a transient), for the worst selected edge, code"
          " {code}: impulse sensitivity of the line's edges from charge kicks on ring cells {cells} (mid and tap "
          "nodes differential, main and output tails) in laps 1 to {laps} of one launch into the line after its "
          "idle settle, band {band} at the lock vc {vc:.4f} V, read against the same deck unkicked; noise from "
          ".noise of one delay cell with noiseless bias at its switched and balanced points: at the mid and tap "
          "nodes the equivalent current of every device seen there (the tap's less the amplified mid share), at the"
          " tails their own transistors' drain noise, so the tails count twice in the switched states and the sum "
          "leans high; every ring and launch cell taken as the kicked ones; thermal fresh each passage, flicker "
          "coherent over a cell's passages; the loop at beta {beta:.3f} moves edge e by e/128 of its correction of "
          "the 128th edge, so each edge keeps its own passages less that share; the vc path is vtoi's devices "
          "referred to vc (the larger of i_main's and i_skip's) times the line's gain; the selector and buffer "
          "share is out_buffer's output noise over its edge's slope (the selector's own stages are not in it); the "
          "pulse former, pump, loop capacitor and feedback path are not in it")


def tap_node(cell, side):
    return f"tap{cell}_{side}"


def cell_node(cell, name):
    return f"xline.xcell{cell}.{name}"


def kick_source(index, node, cell, instant, charge):
    """A triangular current pulse of this charge into the node (differential: into p, out of n)."""
    peak = charge / KICK_RISE
    wave = (f"pwl(0 0 {instant:.6e} 0 {instant + KICK_RISE:.6e} {peak:.6e} "
            f"{instant + 2 * KICK_RISE:.6e} 0)")
    if node == "mid":
        return f"ikick{index} {cell_node(cell, 'mid_n')} {cell_node(cell, 'mid_p')} {wave}"
    if node == "out":
        return f"ikick{index} {tap_node(cell, 'n')} {tap_node(cell, 'p')} {wave}"
    if node in ("tail_main", "buffer"):
        return f"ikick{index} 0 {cell_node(cell, node)} {wave}"
    raise ValueError(f"no kick node {node}")


def state_probes(cell):
    """Differential signals that set each node's bias state, by node."""
    return {"mid": f"v({cell_node(cell, 'mid_p')})-v({cell_node(cell, 'mid_n')})",
            "out": f"v({tap_node(cell, 'p')})-v({tap_node(cell, 'n')})",
            "tail_main": f"v({tap_node(cell - 1, 'p')})-v({tap_node(cell - 1, 'n')})",
            "buffer": f"v({cell_node(cell, 'mid_p')})-v({cell_node(cell, 'mid_n')})"}


def extra_probes():
    probes = {}
    for cell in KICKED_CELLS:
        probes |= {f"{node}{cell}": text for node, text in state_probes(cell).items()}
    probes |= {name: f"v({name})" for name in ("tap5_p", "tap5_n", "select_p", "select_n")}
    return probes


def kick_plan(name, unkicked, delay):
    """Kicks of a deck: (node, cell, lap, offset, instant, charge), on each kicked cell in each of the first
    KICK_LAPS laps; each node's kicks take its span's offsets in turn, early ones against the edge."""
    nodes = dict(zip(KICKED_CELLS, KICK_DECKS[name]))
    order = [(lap, cell) for lap in range(1, KICK_LAPS + 1) for cell in KICKED_CELLS]
    grids = {node: iter(np.linspace(*SPANS[node], sum(nodes[cell] == node for _, cell in order)))
             for node in set(nodes.values())}
    plan = []
    for lap, cell in order:
        node = nodes[cell]
        offset = float(next(grids[node]))
        sign = -1 if offset < AGAINST_BEFORE else 1
        plan.append((node, cell, lap, offset * delay, unkicked[cell - 1][lap - 1] + offset * delay,
                     sign * CHARGES[node]))
    return plan


def read_taps(cell, lap):
    """(tap, lap) of the edge before a kicked cell, and of the edge where its kick's shift is read: the tap
    before the next kicked cell."""
    after = cell + KICKED_CELLS[1] - KICKED_CELLS[0] - 1
    return (cell - 1, lap), ((after - 1) % TAPS + 1, lap + (after - 1) // TAPS)


def deck_stop(schedule):
    """The decks' stop: DECK_CELLS cell delays at the lock, with a tenth to spare, after the launch's zero."""
    return schedule.launches[0]["reference"] + PULSE_LEAD + DECK_CELLS * 1.1 * PERIOD / (LAPS * TAPS)


def line_run(name, schedule, preset, kicks=(), stepping=MODEL_STEPPING):
    """One launch into the idle line with these kicks, to lap 5; returns the launch's entry, the run and its
    cost."""
    extra = extra_probes()
    text = deck(schedule, deck_stop(schedule), preset, *stepping)
    nets = sorted(set(re.findall(r"v\(([\w.]+)\)", " ".join(extra.values()))))
    text += "\n" + "\n".join([f".save {' '.join(nets)}"] +
                             [kick_source(index, *kick[:2], *kick[4:]) for index, kick in enumerate(kicks)]) + "\n"
    probes = {**PROBES, **extra}
    expressions = list(dict.fromkeys(probes.values()))
    # the largest npn13G2 voltage is the model's line decks' own, which a kick would move
    run = probe_columns(ngspice.run(name, text, expressions, minutes=30, vce=False), probes, name)
    points, seconds = ngspice.statistics(name)
    LOG.append(f"{name}: {len(kicks)} kicks, {points} points, {seconds / 60:.2f} transient minutes")
    entries = [entry for entry in examine(run, schedule) if entry["accepted"]]
    if len(entries) != 1:
        raise ValueError(f"{name}: {len(entries)} accepted launches, not one")
    entry = entries[0]
    last = read_taps(KICKED_CELLS[-1], KICK_LAPS)[1]
    short = [tap for tap, count in enumerate(entry["counts"], start=1)
             if count < (last[1] if tap <= last[0] + SETTLE_CHECK else last[1] - 1)]
    if short:
        raise ValueError(f"{name}: taps {short} rose {entry['counts']} times, too few for the kicks' reads")
    return entry, run, (points, seconds)


def probe_columns(data, probes, name):
    """A run's vectors by probe name; ngspice names each written vector by its expression, and writes an
    expression that two probes share once."""
    if "time" not in data:
        raise ngspice.SimulationError(f"{name}: no time vector")
    found = {}
    for probe, expression in probes.items():
        column = expression.lower().replace(" ", "")
        if column not in data:
            raise ngspice.SimulationError(f"{name}: no vector {expression} for probe {probe}")
        found[probe] = data[column]
    return found | {"time": data["time"]}


def slice_edge(run, entry):
    """The slice's first edge after the launch's zero, either way: out_buffer's edge, for its slope. At ff the
    selector comes up set, so the launch's selected edge does not show and the clear's fall is the first."""
    edges = np.concatenate([measure.crossings(run["time"], run["slice"], 0.0, sign) for sign in (+1, -1)])
    edges = edges[edges > entry["zero"]]
    if not edges.size:
        raise ValueError("the slice output never crossed zero after the launch")
    return float(edges.min())


def kick_sensitivities(plan, kicked, unkicked):
    """Gamma (s/C) of each kick, read from the edge before its cell to the edge where its shift has settled, at
    its offset from the cell's own edge in the kicked run: the planned offset less the earlier kicks' shift.
    Returns the kicks' (node, cell, lap, offset, Gamma) and each tap's shifts over the laps that both runs have."""
    if len(kicked) != TAPS or len(unkicked) != TAPS:
        raise ValueError(f"edges of {len(kicked)} and {len(unkicked)} taps, not {TAPS}")
    shifts = []
    for tap in range(TAPS):
        laps = min(len(kicked[tap]), len(unkicked[tap]))
        shifts.append(jitter.edge_shift(kicked[tap][:laps], unkicked[tap][:laps]))

    def shift(tap, lap):
        if lap > shifts[tap - 1].size:
            raise ValueError(f"tap {tap} has no edge in lap {lap} in both runs")
        return shifts[tap - 1][lap - 1]

    found = []
    for node, cell, lap, offset, instant, charge in plan:
        (before_tap, before_lap), (after_tap, after_lap) = read_taps(cell, lap)
        before, after = shift(before_tap, before_lap), shift(after_tap, after_lap)
        found.append((node, cell, lap, offset - before, float(jitter.sensitivity([after], [before], charge)[0])))
    return found, shifts


def node_state(run, probe, instant, idle):
    value = float(np.interp(instant, run["time"], run[probe]))
    if abs(value) < BALANCED_SHARE * abs(idle):
        return "balanced"
    return "idle" if np.sign(value) == np.sign(idle) else "pulse"


def noise_sweep():
    return f"dec {NOISE_POINTS_A_DECADE} {NOISE_START:g} {NOISE_STOP:g}"


def noise_log(name, body, analyses, prints=()):
    """Run .noise analyses [(output, input source)] on the sparse solver (KLU breaks .noise); returns each
    analysis' (frequency, input-referred density, output density), densities in unit/sqrt(Hz), and the
    operating point's values of the nets in prints."""
    folder = ngspice.work_folder(name)
    commands = ["op"] + [f"print v({net})" for net in prints]
    for index, (output, source) in enumerate(analyses):
        data = f"noise{index}.txt"
        (folder / data).unlink(missing_ok=True)
        # only the analysis' own input source carries an AC magnitude
        commands += [f"alter @{source}[acmag]=1", f"noise {output} {source} {noise_sweep()}",
                     f"alter @{source}[acmag]=0", f"setplot noise{2 * index + 1}",
                     "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
                     f"wrdata {data} inoise_spectrum onoise_spectrum"]
    log = ngspice.run_log(name, body + "\n.option sparse\n", commands)
    found = []
    for index in range(len(analyses)):
        data = ngspice.read_data(folder / f"noise{index}.txt")
        try:
            found.append((data["frequency"], data["inoise_spectrum"], data["onoise_spectrum"]))
        except KeyError:
            raise ngspice.SimulationError(f"{name}: noise analysis {index} wrote no spectra") from None
    values = {}
    for net in prints:
        match = re.search(rf"(?m)^v\({re.escape(net)}\) = (\S+)$", log)
        if not match:
            raise ngspice.SimulationError(f"{name}: the operating point gives no v({net})")
        values[net] = float(match[1])
    return found, values


def supplies():
    return "vcc vcc 0 {vcc}\nvdd vdd 0 {vdd}"


TAIL = "sg13_hv_nmos w=30u l=1u ad=8.7p as=8.7p pd=60.6u ps=60.6u"


def cell_noise(name, band, preset, high, low):
    """Each node's noise current (A^2/Hz) against frequency at one bias point of a delay cell, inputs held by
    noiseless sources at (high, low), bias nets held at vtoi's levels, the next two cells and the tap wire as
    its load. The stage nodes take the equivalent current of every device seen there, less, at the tap, the
    mid nodes' share that the output stage amplifies (the mid kicks carry it); the tails take their own
    transistors' drain current noise alone."""
    body = f"""{supplies()}
vmain_bias i_main 0 {preset['i_main']:.5f}
vskip_bias i_skip 0 {preset['i_skip']:.5f}
vband0 band0 0 {{vdd*{band & 1}}}
vband1 band1 0 {{vdd*{band >> 1 & 1}}}
vin_p in_p 0 {high:.5f}
vin_n in_n 0 {low:.5f}
xdut in_p in_n in_p in_n i_main i_skip band0 band1 out_p out_n vcc 0 delay_cell
xnext out_p out_n in_p in_n i_main i_skip band0 band1 next_p next_n vcc 0 delay_cell
xafter next_p next_n out_p out_n i_main i_skip band0 band1 after_p after_n vcc 0 delay_cell
xwire_p out_p 0 cparasitic c=8f
xwire_n out_n 0 cparasitic c=8f
imid xdut.mid_n xdut.mid_p dc 0 ac 0
iout out_n out_p dc 0 ac 0"""
    analyses = [("v(xdut.mid_p,xdut.mid_n)", "imid"), ("v(out_p,out_n)", "iout"), ("v(out_p,out_n)", "imid")]
    spectra, tails = noise_log(name, body, analyses, ("xdut.tail_main", "xdut.buffer"))
    (frequency, mid, _), (_, out, _), (_, through, _) = spectra
    own = out ** 2 - mid ** 2 * (out / through) ** 2
    if np.any(own < -1e-3 * out ** 2):
        LOG.append(f"{name}: the tap's own noise came out below zero at some frequencies; held at zero there")
    found = {"mid": (frequency, mid ** 2), "out": (frequency, np.maximum(own, 0.0) + 1e-40)}
    device = f"""{supplies()}
vmain_gate main_gate 0 dc {preset['i_main']:.5f} ac 0
vskip_gate skip_gate 0 {preset['i_skip']:.5f}
vtail_main tail_main 0 {tails['xdut.tail_main']:.5f}
vsense_main tail_main drain_main 0
xtail_main drain_main main_gate 0 0 {TAIL}
hsense_main sense_main 0 vsense_main 1
vtail_buffer tail_buffer 0 {tails['xdut.buffer']:.5f}
vsense_buffer tail_buffer drain_buffer 0
xtail_buffer_main drain_buffer main_gate 0 0 {TAIL}
xtail_buffer_skip drain_buffer skip_gate 0 0 {TAIL}
hsense_buffer sense_buffer 0 vsense_buffer 1"""
    spectra, _ = noise_log(f"{name}_tails", device, [("v(sense_main)", "vmain_gate"), ("v(sense_buffer)", "vmain_gate")])
    found |= {node: (frequency, output ** 2) for node, (frequency, _, output) in zip(("tail_main", "buffer"), spectra)}
    return found


def fitted(frequency, density):
    """White level and flicker coefficient of a density over the fit range."""
    inside = (frequency >= NOISE_START) & (frequency <= NOISE_FIT_STOP)
    return jitter.split_density(frequency[inside], density[inside])


def bias_loads():
    """The line's gates on each bias net: (width in um, count) of its tail and select transistors, l = 1 um,
    drains held at the tails' and select nets' levels."""
    lines = ["vtail_level tail_level 0 1.0", "vselect_level select_level 0 0.3"]
    for net in ("i_main", "i_skip"):
        for kind, (width, count) in LINE_GATES.items():
            drain = "tail_level" if kind.startswith("tail") else "select_level"
            lines += [f"xload_{net}_{kind}_{index} {drain} {net} 0 0 sg13_hv_nmos w={width}u l=1u"
                      for index in range(count)]
    return "\n".join(lines)


def vtoi_noise(name, vc):
    """vtoi's devices referred to vc (V^2/Hz against frequency) through i_main and through i_skip: each net's
    output noise over its gain from vc at the sweep's start, so that the line's gates on the net, which set
    its noise bandwidth, filter the noise and not the gain."""
    body = f"""{supplies()}
vvc vc 0 dc {vc:.4f} ac 0
xvtoi vc i_main i_skip vcc vdd 0 vtoi
{bias_loads()}"""
    spectra, _ = noise_log(name, body, [("v(i_main)", "vvc"), ("v(i_skip)", "vvc")])
    referred = [(output * referred[0] / output[0]) ** 2 for _, referred, output in spectra]
    return spectra[0][0], referred[0], referred[1]


def buffer_noise(name, common):
    """out_buffer's differential output noise voltage (V^2) with its inputs balanced at the selector's
    common level, into 100 fF a side, integrated over the sweep."""
    body = f"""{supplies()}
vin_p in_p 0 dc {common:.5f} ac 0
vin_n in_n 0 {common:.5f}
xbuffer in_p in_n slice_p slice_n vcc 0 out_buffer
xload_p slice_p 0 cap_cmim w=8.2u l=8.2u
xload_n slice_n 0 cap_cmim w=8.2u l=8.2u"""
    ((frequency, _, output),), _ = noise_log(name, body, [("v(slice_p,slice_n)", "vin_p")])
    if output[-1] ** 2 > 1e-3 * np.max(output ** 2):
        raise ValueError(f"{name}: the output noise has not rolled off by {NOISE_STOP:g} Hz")
    return jitter.band_variance(frequency, output ** 2)


def slope_at(run, instant, probe="slice", span=5e-12):
    time, signal = run["time"], run[probe]
    return float((np.interp(instant + span, time, signal) - np.interp(instant - span, time, signal)) / (2 * span))


def estimate(corner, band, vc, gain, beta_of, preset, stepping=MODEL_STEPPING):
    """The random jitter estimate of the worst selected edge at this band and vc; returns figures (ps and
    counts) and a record with each source's density at that edge for the plot. beta_of gives the loop gain,
    and is called once every deck has run, so that the decks may run while the pump's are measured."""
    schedule = Launches(vc, [band])
    plain, plain_run, _ = line_run("jitter_plain", schedule, preset, stepping=stepping)
    unkicked = [np.asarray(edges, dtype=float) for edges in plain["edges"]]
    delay = plain["delay"]
    idle_time = plain["zero"] - IDLE_READ
    samples = {node: [] for node in NODES}
    floors, settles = [], []
    plans = {name: kick_plan(name, unkicked, delay) for name in KICK_DECKS}
    # the kicked decks wait only on the plain one
    kicked_runs = ngspice.parallel([lambda name=name: line_run(name, schedule, preset, plans[name], stepping)
                                    for name in KICK_DECKS])
    for name, (kicked, run, _) in zip(KICK_DECKS, kicked_runs):
        plan = plans[name]
        found, shifts = kick_sensitivities(plan, [np.asarray(edges, dtype=float) for edges in kicked["edges"]],
                                           unkicked)
        # the grid's own difference before any kick, and the last kick's shift moving on after its read
        first, last = read_taps(KICKED_CELLS[0], 1)[0], read_taps(KICKED_CELLS[-1], KICK_LAPS)[1]
        floors.append(abs(shifts[first[0] - 1][first[1] - 1]))
        settles.append(abs(shifts[last[0] + SETTLE_CHECK - 1][last[1] - 1] - shifts[last[0] - 1][last[1] - 1]))
        # a kick's own run is untouched until the kick's instant
        for (node, cell, lap, offset, gamma), kick in zip(found, plan):
            probe = f"{node}{cell}"
            idle = float(np.interp(idle_time, run["time"], run[probe]))
            samples[node].append((offset, gamma, node_state(run, probe, kick[4], idle)))
    edge_time = slice_edge(plain_run, plain)
    level = {net: float(np.interp(idle_time, plain_run["time"], plain_run[net]))
             for net in ("tap5_p", "tap5_n", "select_p", "select_n")}

    # device noise at the cell's bias points
    high, low = level["tap5_p"], level["tap5_n"]
    middle = (high + low) / 2
    states = {"idle": (high, low), "pulse": (low, high), "balanced": (middle, middle)}
    noise = {state: cell_noise(f"jitter_cell_{state}", band, preset, *levels) for state, levels in states.items()}
    levels = {state: {node: fitted(*spectrum) for node, spectrum in by_node.items()} for state, by_node in noise.items()}

    nodes = []
    for node, found in samples.items():
        found.sort()
        offsets = [offset for offset, _, _ in found]
        if len(set(offsets)) != len(offsets):
            raise ValueError(f"{node}: two kicks at one offset")
        nodes.append(jitter.Node(node, offsets, [gamma for _, gamma, _ in found],
                                 [levels[state][node][0] for _, _, state in found],
                                 [levels[state][node][1] for _, _, state in found]))
    per_passage = sum(node.white_variance() for node in nodes)
    per_passage_flicker = sum(node.flicker_gain() ** 2 for node in nodes)

    # vc path through vtoi
    frequency, main, skip = vtoi_noise("jitter_vtoi", vc)
    grid = jitter.band_grid()
    paths = {net: gain ** 2 * np.exp(np.interp(np.log(grid), np.log(frequency), np.log(referred)))
             for net, referred in (("main", main), ("skip", skip))}
    # each net's noise referred to vc times the whole gain bounds that net's share when the two are independent
    # and move the delay the same way, so the larger net stands for both
    vc_density = max(paths.values(), key=lambda density: jitter.band_variance(grid, density))

    # out_buffer on the slice's edge
    voltage = buffer_noise("jitter_buffer", (level["select_p"] + level["select_n"]) / 2)
    slope = slope_at(plain_run, edge_time)
    edge = jitter.crossing_variance(voltage, slope)

    beta = beta_of()
    variances, densities, frequencies = jitter.selected_edges(
        per_passage, per_passage_flicker, vc_density, edge, beta, PERIOD,
        launch_cells=LAUNCH_CELLS)
    worst, at_worst = jitter.worst_edge(variances)
    total, shares = jitter.combine(at_worst)
    last_total, _ = jitter.combine({name: values[-1] for name, values in variances.items()})
    figures = {"jitter_rms_ps": total * 1e12} | {f"jitter_{name}_ps": value * 1e12 for name, value in shares.items()}
    figures |= {
        "jitter_worst_code": jitter.code_of_edge(worst, LAPS * TAPS),
        "jitter_code0_ps": last_total * 1e12,
        "jitter_kicks": sum(len(found) for found in samples.values()),
        "jitter_cell_delay_ps": delay * 1e12,
        "jitter_kick_floor_ps": max(floors) * 1e12,
        "jitter_kick_settle_ps": max(settles) * 1e12,
        "jitter_vc_open_loop_main_ps": np.sqrt(jitter.band_variance(grid, paths["main"])) * 1e12,
        "jitter_vc_open_loop_skip_ps": np.sqrt(jitter.band_variance(grid, paths["skip"])) * 1e12,
        "jitter_passage_thermal_fs": np.sqrt(per_passage) * 1e15,
        "jitter_buffer_edge_fs": np.sqrt(edge) * 1e15,
        "jitter_slice_slope_v_per_ns": abs(slope) * 1e-9,
    }
    for node in nodes:
        figures[f"jitter_gamma_{node.name}_peak"] = float(np.max(np.abs(node.gamma)))
        figures[f"jitter_passage_{node.name}_fs"] = np.sqrt(node.white_variance()) * 1e15
    # every twentieth point is enough for the plot
    spectra = {"frequency": frequencies[::PLOT_STRIDE].tolist(), "edge": worst,
               **{name: density[worst - 1, ::PLOT_STRIDE].tolist() for name, density in densities.items()}}
    record = {"corner": corner, "band": band, "vc": vc, "beta": beta, "gain": gain, "delay": delay,
              "samples": {node: found for node, found in samples.items()},
              "levels": {state: {node: list(value) for node, value in by_node.items()}
                         for state, by_node in levels.items()},
              "buffer_voltage_variance": voltage, "slice_slope": slope,
              "spectra": spectra}
    return figures, record

