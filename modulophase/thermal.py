import re

import numpy as np

from modulophase import measure, ngspice

# hold conductance on a thermal node: about 10 ps on its capacitance, under 0.01 K off at a mW
HOLD = 0.1
# the holds let go over this time
RELEASE_EDGE = 50e-12
CONTROL = "thermal_hold"


def thermal_nodes(devices):
    """The thermal node t of each npn13G2, from the ngspice names of their intrinsic transistors."""
    nodes = []
    for device in devices:
        if not (device.startswith("q.") and device.endswith("." + "q" + ngspice.NPN)):
            raise ValueError(f"not an npn13G2 intrinsic transistor: {device}")
        nodes.append(device.removeprefix("q.").removesuffix("." + "q" + ngspice.NPN) + ".t")
    if not nodes:
        raise ValueError("no npn13G2 to hold")
    return nodes


def hold_name(index):
    return f"bthermal{index}"


def hold_lines(nodes, targets, release=None):
    """A source on each thermal node that holds it at its target rise (K) until release, and never lets go
    with release None.

    The kit's npn13G2 heats its node t through its own rth and cth; the hold only sets where it starts, as
    .ic would through an operating point, which the whole decks do not find."""
    if len(nodes) != len(targets) or not nodes:
        raise ValueError(f"{len(nodes)} thermal nodes and {len(targets)} targets")
    if not all(np.isfinite(targets)):
        raise ValueError("a thermal target is not a number")
    if release is None:
        lines = [f"v{CONTROL} {CONTROL} 0 1"]
    else:
        lines = [f"v{CONTROL} {CONTROL} 0 pwl(0 1 {release:.6e} 1 {release + RELEASE_EDGE:.6e} 0)"]
    lines += [f"{hold_name(index)} {node} 0 i={HOLD:g}*(v({node})-{target:.5f})*v({CONTROL})"
              for index, (node, target) in enumerate(zip(nodes, targets))]
    return "\n".join(lines)


def hold_probes(count):
    return [f"@{hold_name(index)}[i]" for index in range(count)]


def rth_commands(devices):
    return [f"showmod {device} : rth" for device in devices]


def read_rth(log, devices):
    """Each device's thermal resistance (K/W) from showmod's blocks in a run's log, one a device in command
    order; showmod cuts long model names, so each printed name must begin its device's instance name."""
    blocks = re.findall(r"(?m)^\s*model\s+(\S+)\s*\n\s*\n\s*rth\s+(\S+)\s*$", log)
    if len(blocks) != len(devices):
        raise ValueError(f"the log gives {len(blocks)} rth values for {len(devices)} npn13G2")
    values = []
    for device, (model, value) in zip(devices, blocks):
        instance = device.removeprefix("q.").removesuffix("." + "q" + ngspice.NPN)
        if not (instance + ":").startswith(model.split(":")[0]):
            raise ValueError(f"showmod gave model {model} where {device} was asked")
        try:
            values.append(float(value))
        except ValueError:
            raise ValueError(f"garbled rth {value} of {device}") from None
        if not values[-1] > 0:
            raise ValueError(f"rth of {device} is {values[-1]}, self-heating is off")
    return np.array(values)


def running_rise(held, rth, power):
    """A thermal node's running rise (K): where the node was held plus rth times the mean current that the
    hold took from it, the device's power above what held already drains through rth."""
    held, rth, power = (np.asarray(value, dtype=float) for value in (held, rth, power))
    if held.shape != rth.shape or rth.shape != power.shape:
        raise ValueError("held, rth and power differ in length")
    if np.any(rth <= 0) or not np.all(np.isfinite(power)):
        raise ValueError("rth must be positive and every power a number")
    return held + rth * power


def devices(body):
    """The npn13G2 of a deck body, as ngspice names their intrinsic transistors."""
    return ngspice.npn_devices(body, ngspice.library(body))


def warm_targets(name, build, start, stop, minutes=30):
    """The running rise of every npn13G2 in a deck, from the mean power over start to stop with every
    thermal node held at zero; build(save) gives the deck body with that save line. Returns the nodes and
    their rises (K)."""
    found = devices(build(""))
    nodes = thermal_nodes(found)
    probes = hold_probes(len(nodes))
    text = build(".save " + " ".join(probes)) + "\n" + hold_lines(nodes, np.zeros(len(nodes)))
    data = ngspice.run(name, text, probes, minutes=minutes, vce=False, commands=rth_commands(found))
    log = (ngspice.work_folder(name) / "ngspice.log").read_text()
    rth = read_rth(log, found)
    columns = np.column_stack([data[probe.lower()] for probe in probes])
    power = measure.window_mean(data["time"], columns, start, stop)
    return nodes, running_rise(np.zeros(len(nodes)), rth, power)
