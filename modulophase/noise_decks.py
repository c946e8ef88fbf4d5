import re

import numpy as np

from modulophase import jitter, measure, ngspice
from modulophase.line_decks import CODE, LAPS, LOG, MODEL_STEPPING, PERIOD, PROBES, TAPS, Launches, deck, examine

# two ring cells of the same kind, far from the mux cells and from each other, so that a kick's shift has
# settled five cells on, at the tap where the next kick's shift is read from
FIRST_CELL, SECOND_CELL = 6, 13
# taps that read a kick's shift: before the first cell's, between the two, after the second's (next lap)
BEFORE_TAP, MIDDLE_TAP = 4, 11
# kicked nodes of each deck: (node, cell)
KICK_DECKS = {"jitter_kick_mid": (("mid", FIRST_CELL), ("mid", SECOND_CELL)),
              "jitter_kick_out": (("out", FIRST_CELL), ("out", SECOND_CELL)),
              "jitter_kick_tail": (("tail_main", FIRST_CELL), ("buffer", SECOND_CELL))}
NODES = ("mid", "out", "tail_main", "buffer")
# kick offsets from the cell's own output rise, in cell delays; at tt the mid nodes' swing runs from about
# 2 tD before the tap's rise to 1 tD after it, so a passage's sensitivity spans several cell delays
SPANS = {"mid": (-3.0, 1.5), "out": (-2.0, 2.0), "tail_main": (-3.5, 1.0), "buffer": (-3.0, 1.5)}
# about 50 mV on a mid node (1.5 fC gave 80 mV and 7 ps), well above the two runs' grid difference
CHARGES = {"mid": 1e-15, "out": 1e-15, "tail_main": 2e-15, "buffer": 2e-15}
KICK_RISE = 3e-12
# the line's 128th edge passes each ring cell once a lap and each launch cell once
RING_PASSAGES = [LAPS] * TAPS
LAUNCH_CELLS = 6
# a node whose controlling swing is under this share of its idle swing is at the balanced point
BALANCED_SHARE = 0.5
# the device noise: a decade sweep, the fit over 1 kHz to 100 MHz, the buffer's output integrated to 100 GHz
NOISE_START, NOISE_FIT_STOP, NOISE_STOP = 1e3, 100e6, 100e9
NOISE_POINTS_A_DECADE = 5
IDLE_READ = 1e-9
SOURCE = ("estimate from simulated sensitivities and device noise on the schematic at corner {corner} (ngspice "
          "has no periodic noise analysis and its devices are silent in a transient): impulse sensitivity of "
          "the line's 128th edge from charge kicks on ring cells {first} and {second} (mid and tap nodes "
          "differential, main and output tails), one launch into the line after its idle settle, band {band} at "
          "the lock vc {vc:.4f} V; noise from .noise of one delay cell with noiseless bias at its switched and "
          "balanced points: at the mid and tap nodes the equivalent current of every device seen there (the "
          "tap's less the amplified mid share), at the tails their own transistors' drain noise, so the tails "
          "count twice in the switched states and the sum leans high; every ring and launch cell taken as the "
          "kicked ones; thermal fresh each passage, flicker coherent over a cell's passages, both tracked by "
          "the loop's 1 - H at beta {beta:.3f}; the slice edge's line share from the same sensitivities over "
          "its code's passages; the vc path is vtoi's devices referred to vc (the larger of i_main's and "
          "i_skip's) times the line's gain; the selector and buffer share is out_buffer's output noise over its "
          "edge's slope (the selector's own stages are not in it); the pump, loop capacitor and feedback path "
          "are not in it")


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
    for cell in (FIRST_CELL, SECOND_CELL):
        probes |= {f"{node}{cell}": text for node, text in state_probes(cell).items()}
    probes |= {name: f"v({name})" for name in ("tap5_p", "tap5_n", "select_p", "select_n")}
    return probes


def kick_plan(name, unkicked, delay):
    """Kicks of a deck: (node, cell, lap, offset, instant, charge); the first cell in every lap, the second in
    laps 1 to 7, since its shift is read at the next lap's tap 4."""
    nodes = KICK_DECKS[name]
    laps = {FIRST_CELL: range(1, LAPS + 1), SECOND_CELL: range(1, LAPS)}
    offsets = {}
    if nodes[0][0] == nodes[1][0]:
        low, high = SPANS[nodes[0][0]]
        grid = np.linspace(low, high, 2 * LAPS - 1)
        offsets[FIRST_CELL], offsets[SECOND_CELL] = grid[0::2], grid[1::2]
    else:
        for node, cell in nodes:
            offsets[cell] = np.linspace(*SPANS[node], len(laps[cell]))
    plan = []
    for node, cell in nodes:
        for lap, offset in zip(laps[cell], offsets[cell]):
            instant = unkicked[cell - 1][lap - 1] + offset * delay
            plan.append((node, cell, lap, offset * delay, instant, CHARGES[node]))
    return plan


def line_run(name, schedule, preset, kicks=(), stepping=MODEL_STEPPING):
    """One launch into the idle line with these kicks; returns the launch's entry, the run and its cost."""
    extra = extra_probes()
    text = deck(schedule, schedule.time, preset, *stepping)
    nets = sorted(set(re.findall(r"v\(([\w.]+)\)", " ".join(extra.values()))))
    text += "\n" + "\n".join([f".save {' '.join(nets)}"] +
                             [kick_source(index, *kick[:2], *kick[4:]) for index, kick in enumerate(kicks)]) + "\n"
    # two names may share one expression, which ngspice writes once
    probes = {**PROBES, **extra}
    expressions = list(dict.fromkeys(probes.values()))
    data = ngspice.run(name, text, expressions, minutes=30)
    columns = [data[key] for key in data if key != "time"]
    if len(columns) != len(expressions):
        raise ngspice.SimulationError(f"{name}: {len(columns)} vectors written for {len(expressions)} probes")
    by_expression = dict(zip(expressions, columns))
    run = {probe: by_expression[expression] for probe, expression in probes.items()}
    run["time"] = data["time"]
    points, seconds = ngspice.statistics(name)
    LOG.append(f"{name}: {len(kicks)} kicks, {points} points, {seconds / 60:.2f} CPU minutes")
    entries = [entry for entry in examine(run, schedule) if entry["accepted"]]
    if len(entries) != 1:
        raise ValueError(f"{name}: {len(entries)} accepted launches, not one")
    entry = entries[0]
    if not entry["whole"]:
        raise ValueError(f"{name}: taps rose {entry['counts']} times, not {LAPS} each")
    return entry, run, (points, seconds)


def slice_rise(run, entry):
    rises = measure.crossings(run["time"], run["slice"], 0.0, +1)
    rises = rises[rises > entry["zero"]]
    if not rises.size:
        raise ValueError("the slice output never rose after the launch")
    return float(rises[0])


def kick_sensitivities(plan, kicked, unkicked):
    """Gamma (s/C) of each kick, read from the tap before it to the tap where its shift has settled."""
    shifts = [jitter.edge_shift(kicked[tap], unkicked[tap]) for tap in range(TAPS)]
    found = []
    for node, cell, lap, offset, instant, charge in plan:
        if cell == FIRST_CELL:
            before, after = shifts[BEFORE_TAP - 1][lap - 1], shifts[MIDDLE_TAP - 1][lap - 1]
        else:
            before, after = shifts[MIDDLE_TAP - 1][lap - 1], shifts[BEFORE_TAP - 1][lap]
        found.append((node, cell, lap, offset, float(jitter.sensitivity([after], [before], charge)[0])))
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


def vtoi_noise(name, vc):
    """vtoi's devices referred to vc (V^2/Hz against frequency) through i_main and through i_skip."""
    body = f"""{supplies()}
vvc vc 0 dc {vc:.4f} ac 0
xvtoi vc i_main i_skip vcc vdd 0 vtoi"""
    spectra, _ = noise_log(name, body, [("v(i_main)", "vvc"), ("v(i_skip)", "vvc")])
    return spectra[0][0], spectra[0][1] ** 2, spectra[1][1] ** 2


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
    return jitter.band_variance(frequency, output ** 2), frequency, output ** 2


def slope_at(run, instant, probe="slice", span=5e-12):
    time, signal = run["time"], run[probe]
    return float((np.interp(instant + span, time, signal) - np.interp(instant - span, time, signal)) / (2 * span))


def estimate(corner, band, vc, gain, beta, preset, stepping=MODEL_STEPPING):
    """The random jitter estimate of the 128th edge at this band and vc; returns figures (ps and counts),
    the spectra for the plot and the runs' CPU seconds."""
    schedule = Launches(vc, [band])
    plain, plain_run, cost = line_run("jitter_plain", schedule, preset, stepping=stepping)
    seconds = cost[1]
    unkicked = [np.asarray(edges, dtype=float) for edges in plain["edges"]]
    delay = (unkicked[TAPS - 1][LAPS - 1] - plain["zero"]) / (LAPS * TAPS)
    idle_time = plain["zero"] - IDLE_READ
    samples = {node: [] for node in NODES}
    slice_plain = slice_rise(plain_run, plain)
    floors, sums = [], []
    for name in KICK_DECKS:
        plan = kick_plan(name, unkicked, delay)
        kicked, kicked_run, cost = line_run(name, schedule, preset, plan, stepping)
        seconds += cost[1]
        found, shifts = kick_sensitivities(plan, [np.asarray(edges, dtype=float) for edges in kicked["edges"]],
                                           unkicked)
        floors.append(abs(shifts[BEFORE_TAP - 1][0]))
        increments = sum(gamma * kick[5] for kick, (_, _, _, _, gamma) in zip(plan, found))
        sums.append(abs(shifts[TAPS - 1][LAPS - 1] - shifts[BEFORE_TAP - 1][0] - increments))
        for (node, cell, lap, offset, gamma), kick in zip(found, plan):
            probe = f"{node}{cell}"
            idle = float(np.interp(idle_time, plain_run["time"], plain_run[probe]))
            samples[node].append((offset, gamma, node_state(plain_run, probe, kick[4], idle)))

    # device noise at the cell's bias points
    high = float(np.interp(idle_time, plain_run["time"], plain_run["tap5_p"]))
    low = float(np.interp(idle_time, plain_run["time"], plain_run["tap5_n"]))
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
    passages = RING_PASSAGES + [1] * LAUNCH_CELLS
    thermal, flicker = jitter.line_variances(nodes, passages, beta, PERIOD)

    # vc path through vtoi
    frequency, main, skip = vtoi_noise("jitter_vtoi", vc)
    paths = {}
    for net, referred in (("main", main), ("skip", skip)):
        white, slow = fitted(frequency, referred)
        paths[net] = (jitter.tracked_variance(gain ** 2 * white, gain ** 2 * slow, beta, PERIOD), white, slow)
    # the two nets' referred noise is mostly one source's, so the larger stands for both
    vc_path, white, slow = max(paths.values())

    # out_buffer on the slice's edge
    common = (float(np.interp(idle_time, plain_run["time"], plain_run["select_p"])) +
              float(np.interp(idle_time, plain_run["time"], plain_run["select_n"]))) / 2
    voltage, buffer_frequency, buffer_density = buffer_noise("jitter_buffer", common)
    slope = slope_at(plain_run, slice_plain)
    edge = jitter.crossing_variance(voltage, slope)
    buffer = jitter.band_variance(jitter.band_grid(),
                                  np.full(jitter.BAND_POINTS, jitter.period_density(edge, PERIOD)))

    total, shares = jitter.combine({"line_thermal": thermal, "line_flicker": flicker, "vc_path": vc_path,
                                    "selector": buffer})
    figures = {"jitter_rms_ps": total * 1e12} | {f"jitter_{name}_ps": value * 1e12 for name, value in shares.items()}
    figures |= {
        "jitter_kicks": sum(len(found) for found in samples.values()),
        "jitter_cell_delay_ps": delay * 1e12,
        "jitter_kick_floor_ps": max(floors) * 1e12,
        "jitter_kick_sum_error_ps": max(sums) * 1e12,
        "jitter_vc_path_main_ps": np.sqrt(paths["main"][0]) * 1e12,
        "jitter_vc_path_skip_ps": np.sqrt(paths["skip"][0]) * 1e12,
        "jitter_slice_line_thermal_ps": np.sqrt(selected_thermal(nodes, beta)) * 1e12,
        "jitter_passage_thermal_fs": np.sqrt(sum(node.white_variance() for node in nodes)) * 1e15,
        "jitter_buffer_edge_fs": np.sqrt(edge) * 1e15,
        "jitter_slice_slope_v_per_ns": slope * 1e-9,
    }
    for node in nodes:
        figures[f"jitter_gamma_{node.name}_peak"] = float(np.max(np.abs(node.gamma)))
        figures[f"jitter_passage_{node.name}_fs"] = np.sqrt(node.white_variance()) * 1e15
    spectra = spectra_for_plot(nodes, passages, beta, gain, white, slow, edge)
    record = {"corner": corner, "band": band, "vc": vc, "beta": beta, "gain": gain, "delay": delay,
              "samples": {node: found for node, found in samples.items()},
              "levels": {state: {node: list(value) for node, value in by_node.items()}
                         for state, by_node in levels.items()},
              "vc_referred": [white, slow], "buffer_voltage_variance": voltage, "slice_slope": slope,
              "spectra": spectra}
    return figures, record, seconds


def selected_thermal(nodes, beta, code=CODE):
    """Line thermal variance of the edge of a code (1 to 127): its own passages, fresh each period, plus its
    share code / 128 of the 128th edge's noise that the loop feeds back through H."""
    if not 0 < code < LAPS * TAPS:
        raise ValueError(f"code {code} selects no edge before the 128th")
    per_passage = sum(node.white_variance() for node in nodes)
    own = jitter.band_variance(jitter.band_grid(), np.full(jitter.BAND_POINTS, jitter.period_density(
        (code + LAUNCH_CELLS) * per_passage, PERIOD)))
    fed = jitter.reference_variance(jitter.period_density((LAPS * TAPS + LAUNCH_CELLS) * per_passage, PERIOD), 0.0,
                                    beta, PERIOD)
    return own + (code / (LAPS * TAPS)) ** 2 * fed


def spectra_for_plot(nodes, passages, beta, gain, white, slow, edge):
    """Each source's timing-error density (s^2/Hz) at the edge over the band, after the loop."""
    frequencies = jitter.band_grid(points=200)
    high_pass = np.abs(1 - jitter.loop_transfer(beta, frequencies, PERIOD)) ** 2
    per_passage = sum(node.white_variance() for node in nodes)
    coherent = sum(count ** 2 for count in passages) * sum(node.flicker_gain() ** 2 for node in nodes)
    return {"frequency": frequencies.tolist(),
            "line_thermal": (jitter.period_density(sum(passages) * per_passage, PERIOD) * high_pass).tolist(),
            "line_flicker": (coherent / frequencies * high_pass).tolist(),
            "vc_path": (gain ** 2 * (white + slow / frequencies) * high_pass).tolist(),
            "selector": np.full(frequencies.size, jitter.period_density(edge, PERIOD)).tolist()}
