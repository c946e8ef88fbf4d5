import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open input file|too (few|many) parameters for subcircuit|no such vector|"
                   r"could not find a valid modelname|unknown subckt")


class SimulationError(RuntimeError):
    pass


def environment_files():
    """The corner's model header and the cells' netlist, as signoff hands them to a command bench."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run the bench through signoff") from None
    return Path(header), Path(netlist)


def work_folder(name):
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/benches")) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def deck(title, body, probes, data="data.txt"):
    header, netlist = environment_files()
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
               f"wrdata {data} " + " ".join(probes), "rusage tranpoints trantime"]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body.strip(),
                      ".control", *control, ".endc", ".end", ""])


def _simulate(folder, text, minutes):
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or FATAL.search(log):
        found = FATAL.search(log)
        raise SimulationError(f"{folder}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'})")
    return log


def run_log(name, body, commands, minutes=10):
    """Run a deck with these control commands and return ngspice's log."""
    header, netlist = environment_files()
    text = "\n".join([f"{name} deck", f'.include "{header}"', f'.include "{netlist}"', body.strip(),
                      ".control", "set num_threads=1", *commands, ".endc", ".end", ""])
    return _simulate(work_folder(name), text, minutes)


def node_voltages(name, body, nets):
    """Node voltages of a deck's operating point, for the nets whose names match a regular expression."""
    log = run_log(name, body, ["op", "print all"])
    return {net: float(value) for net, value in re.findall(rf"(?m)^({nets}) = (\S+)$", log)}


def run(name, body, probes, title=None, minutes=30):
    """Run one transient deck in its own folder and return its vectors by name, with 'time' as the scale."""
    folder = work_folder(name)
    data = folder / "data.txt"
    data.unlink(missing_ok=True)
    _simulate(folder, deck(title or f"{name} bench", body, probes), minutes)
    if not data.exists():
        raise SimulationError(f"{folder}: ngspice wrote no data")
    return read_data(data)


def read_data(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    if not names:
        raise SimulationError(f"{path}: no vector names")
    try:
        rows = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as garbled:
        raise SimulationError(f"{path}: {garbled}") from None
    if rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise SimulationError(f"{path}: {rows.shape} does not fit {len(names)} vectors")
    # ten digits merge the tiny steps that ngspice takes at a source's breakpoint; the first row of a time stays
    rows = rows[np.concatenate([[True], rows[1:, 0] > np.maximum.accumulate(rows[:-1, 0])])]
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def statistics(name):
    """Time points and CPU seconds of the transient in a run's log."""
    log = (work_folder(name) / "ngspice.log").read_text()
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", log)
    if not points or not seconds:
        raise SimulationError(f"{name}: the log gives no transient statistics")
    return int(points[1]), float(seconds[1])


def usage():
    """CPU minutes of this bench and its ngspice runs, and the largest resident memory of one run in MB."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
    return {"bench_cpu_minutes": seconds / 60, "bench_memory_mb": max(own.ru_maxrss, runs.ru_maxrss) / 1024}
