import fcntl
import hashlib
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                   r"unable to open input file|too (few|many) parameters for subcircuit|no such vector|"
                   r"could not find a valid modelname|unknown subckt")


NPN = "npn13g2"
# ngspice's default chgtol (1e-14 C) is far above the charge on a node of a few fF, so its truncation-error
# control never acts and only the step ceiling sets the step
CHARGE_TOLERANCE = 1e-17
# the largest collector-to-emitter voltage of any npn13G2 over this process's runs: (volts, device, run)
largest_vce = [float("-inf"), "", ""]
_vce_lock = threading.Lock()
# a bench run's ngspice processes at once, each on one thread; one unless the bench allows more
_workers = 1
_slots = threading.BoundedSemaphore(1)


class SimulationError(RuntimeError):
    pass


# the whole decks that keep the normal priority, by run folder, and the niceness of every other deck
LEADING = frozenset({"loop", "loop_thermal", "cycles", "cycles_thermal"})
NICE = 10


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


def statements(text):
    """A netlist's statements in lower case, continuation lines joined and comments dropped."""
    joined = []
    for line in text.lower().split("\n"):
        line = re.split(r"\s\$|;", line)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def npn_devices(body, library):
    """ngspice names of the intrinsic transistor of every npn13G2 that the deck body reaches.

    library is the text of every subcircuit the body may use (the cells' netlist and the files it includes);
    kit subcircuits other than npn13G2 are leaves.
    """
    subcircuits, current = {}, None
    for statement in statements(library):
        words = statement.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise SimulationError(f"garbled subcircuit line: {statement}")
            current = subcircuits.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current.append(words)

    def instance(words):
        names = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
        if not names:
            raise SimulationError(f"garbled instance line: {' '.join(words)}")
        return words[0], names[-1]

    found = []

    def walk(lines, path, depth):
        if depth > 20:
            raise SimulationError("subcircuits nest deeper than 20 levels")
        for words in lines:
            name, kind = instance(words)
            if kind == NPN:
                found.append("q." + ".".join(path + [name]) + "." + "q" + NPN)
            elif kind in subcircuits:
                walk(subcircuits[kind], path + [name], depth + 1)

    top = []
    for statement in statements(body):
        if statement.startswith(".subckt"):
            current = "inner"
        elif statement.startswith(".ends"):
            current = None
        elif current is None and statement.startswith("x"):
            top.append(statement.split())
    walk(top, [], 0)
    return found


def library(body):
    """The cells' netlist and every project file the body includes."""
    _, netlist = environment_files()
    texts = [netlist.read_text()]
    for included in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)"?', body):
        path = Path(included)
        if path.suffix == ".spice" and path.exists() and "pdk" not in str(path).lower():
            texts.append(path.read_text())
    return "\n".join(texts)


def vce_lines(devices):
    """Saves of each device's junction voltages and the commands that print the largest of its run."""
    saves = [f".save @{device}[vbe] @{device}[vbc]" for device in devices]
    commands = [f"let vce_{index} = vecmax(@{device}[vbe] - @{device}[vbc])" for index, device in enumerate(devices)]
    commands += [f"print vce_{index}" for index in range(len(devices))]
    return saves, commands


def read_vce(log, devices, run):
    """The largest collector-to-emitter voltage in a run's log; every device must be found."""
    values = dict(re.findall(r"(?m)^vce_(\d+) = (\S+)$", log))
    if len(values) != len(devices):
        raise SimulationError(f"{run}: the log gives {len(values)} of {len(devices)} npn13G2 voltages")
    try:
        volts = {devices[int(index)]: float(value) for index, value in values.items()}
    except ValueError as garbled:
        raise SimulationError(f"{run}: {garbled}") from None
    device = max(volts, key=volts.get)
    with _vce_lock:
        if volts[device] > largest_vce[0]:
            largest_vce[:] = [volts[device], device, run]
    return volts[device], device


def stepping(tolerance, ceiling, stop, first=0.5e-12, uic=True, solver="klu"):
    """The options and transient line of a deck whose step the truncation-error control sets, under a ceiling,
    on the linear solver named (klu or sparse, ngspice's Sparse 1.3)."""
    if not (0 < tolerance <= 7 and 0 < first <= ceiling < stop) or solver not in ("klu", "sparse"):
        raise ValueError(f"stepping: trtol {tolerance}, first step {first}, ceiling {ceiling}, stop {stop}, "
                         f"solver {solver}")
    return "\n".join([f".option {solver} chgtol={CHARGE_TOLERANCE:g} trtol={tolerance:g}",
                      f".tran {first:.4g} {stop:.6e} 0 {ceiling:.4g}" + (" uic" if uic else "")])


def deck(title, body, probes, data="data.txt", devices=(), extra=()):
    header, netlist = environment_files()
    saves, commands = vce_lines(devices)
    commands += list(extra)
    if saves and not re.search(r"(?im)^\s*\.save\b", body):
        saves.insert(0, ".save all")
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "run",
               f"wrdata {data} " + " ".join(probes), "rusage tranpoints trantime", *commands]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', body.strip(), *saves,
                      ".control", *control, ".endc", ".end", ""])


def shared_decks():
    """The folder where the runs of one signoff job share the results of decks with the same text, or None
    outside such a run: signoff gives each run a folder <job>/spec/<bench>/<point>."""
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        return None
    for parent in Path(run).resolve().parents:
        if parent.name == "spec":
            return parent.parent / "shared_decks"
    return None


def deck_key(text, job):
    """A digest of what a deck simulates: its text, with each file that it includes from the job's folder
    (the corner's header, the cells' netlist) replaced by that file's statements, since those files sit in
    each run's own folder and name their bench in a comment."""
    def included(match):
        path = Path(match[2])
        try:
            inside = path.resolve().is_relative_to(job.resolve())
        except OSError:
            inside = False
        if not inside:
            return match[0]
        if not path.is_file():
            raise SimulationError(f"the deck includes {path}, which does not exist")
        return match[1] + hashlib.sha256("\n".join(statements(path.read_text())).encode()).hexdigest()
    normalised = re.sub(r'(?im)^(\s*\.include\s+)"?([^"\s]+)"?', included, text)
    return hashlib.sha256(normalised.encode()).hexdigest()


def _simulate(folder, text, minutes):
    """Run a deck in its folder and return ngspice's log. Within a signoff job, a deck whose text another run
    has simulated already takes that run's results, copied into its folder, and a deck that another run is
    simulating waits for it."""
    shared = shared_decks()
    if shared is None:
        return _simulate_here(folder, text, minutes)
    shared.mkdir(parents=True, exist_ok=True)
    key = deck_key(text, shared.parent)
    entry = shared / key
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "source.txt").exists():
            (folder / "deck.sp").write_text(text)
            for path in entry.iterdir():
                if path.name != "source.txt":
                    shutil.copyfile(path, folder / path.name)
            (folder / "shared.txt").write_text(f"results of {(entry / 'source.txt').read_text().strip()}\n")
            return (folder / "ngspice.log").read_text()
        log = _simulate_here(folder, text, minutes)
        partial = shared / f"{key}.partial"
        shutil.rmtree(partial, ignore_errors=True)
        partial.mkdir()
        for path in folder.iterdir():
            if path.is_file() and path.name not in ("deck.sp", "shared.txt"):
                shutil.copyfile(path, partial / path.name)
        (partial / "source.txt").write_text(f"{folder}\n")
        partial.rename(entry)
        return log


def command(name):
    """The command line of a deck by its run folder's name: the whole decks of the loop and cycles runs, the
    job's longest chains, keep the normal priority, and every other deck runs niced, so that where the runs of
    a signoff job outnumber the cores those chains lose the least time."""
    return (["ngspice"] if name in LEADING else ["nice", "-n", str(NICE), "ngspice"]) + ["-b", "deck.sp"]


def _simulate_here(folder, text, minutes):
    (folder / "shared.txt").unlink(missing_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        with _slots:
            done = subprocess.run(command(folder.name), cwd=folder, capture_output=True, text=True,
                                  timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0 or FATAL.search(log):
        found = FATAL.search(log)
        raise SimulationError(f"{folder}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'})")
    return log


def allow(workers):
    """Let this bench run's decks that wait on none of each other run side by side, this many at once."""
    global _workers, _slots
    if workers < 1:
        raise ValueError(f"{workers} workers")
    _workers, _slots = workers, threading.BoundedSemaphore(workers)


def parallel(calls):
    """Results of zero-argument calls, in their order. Where the bench allows more than one worker, they run
    on threads whose decks share its slots, and once every call has ended, the failure of the first that
    failed in that order is raised; otherwise they run one after another."""
    if _workers == 1 or len(calls) < 2:
        return [call() for call in calls]
    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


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


def run(name, body, probes, title=None, minutes=30, vce=True, commands=()):
    """Run one transient deck in its own folder and return its vectors by name, with 'time' as the scale.

    With vce, the run also finds the largest collector-to-emitter voltage of every npn13G2 in the deck;
    commands follow the run in its control section.
    """
    folder = work_folder(name)
    data = folder / "data.txt"
    data.unlink(missing_ok=True)
    devices = npn_devices(body, library(body)) if vce else []
    log = _simulate(folder, deck(title or f"{name} bench", body, probes, devices=devices, extra=commands), minutes)
    if not data.exists():
        raise SimulationError(f"{folder}: ngspice wrote no data")
    if devices:
        read_vce(log, devices, name)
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
    """Time points and seconds of the transient in a run's log. ngspice times its analyses by the clock, so
    these seconds grow while the run waits for a core; the bench's own CPU time is usage()'s."""
    log = (work_folder(name) / "ngspice.log").read_text()
    points = re.search(r"Transient timepoints\s*=\s*(\d+)", log)
    seconds = re.search(r"Transient analysis time\s*=\s*([\d.eE+-]+)", log)
    if not points or not seconds:
        raise SimulationError(f"{name}: the log gives no transient statistics")
    return int(points[1]), float(seconds[1])


def vce_figures():
    """The largest npn13G2 collector-to-emitter voltage over the bench's runs, and where it was."""
    if not largest_vce[1]:
        raise SimulationError("no run of this bench reported npn13G2 voltages")
    return {"npn_vce_max_v": largest_vce[0]}, f"largest npn13G2 vce {largest_vce[0]:.3f} V at {largest_vce[1]} in run {largest_vce[2]}"


def usage():
    """CPU minutes of this bench and its ngspice runs, and the largest resident memory of one run in MB."""
    own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime
    return {"bench_cpu_minutes": seconds / 60, "bench_memory_mb": max(own.ru_maxrss, runs.ru_maxrss) / 1024}


def header_at(text, temperature):
    """A corner's model header at another temperature; the header must set its temperature once."""
    found = re.findall(r"(?im)^\.temp\s+\S+\s*$", text)
    if len(found) != 1:
        raise SimulationError(f"the header sets its temperature {len(found)} times, not once")
    return re.sub(r"(?im)^\.temp\s+\S+\s*$", f".temp {temperature:g}", text)


def bench_main(name, main, log):
    """Run a bench's main; a failed run or measurement prints the bench's log and CPU minutes and exits 1."""
    try:
        return main()
    except (SimulationError, ValueError) as failure:
        print("\n".join(log), file=sys.stderr)
        print(f"bench_cpu_minutes = {usage()['bench_cpu_minutes']:.4g}", file=sys.stderr)
        print(f"{name} bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
