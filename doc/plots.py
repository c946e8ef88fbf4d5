import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from modulophase import model  # noqa: E402

LINE = ROOT / "build/signoff/modulophase.sim.line/spec/line/tt"
LOOP = ROOT / "build/signoff/modulophase.sim.loop/spec/loop/tt/loop"
COLD_START = ROOT / "tests/cases/model_tt.json"
STATES = {model.RESET: "reset", model.CALIBRATE: "calibrate", model.ACQUIRE: "acquire", model.LOCKED: "locked",
          model.HOLD: "hold", model.FAIL: "cal_fail"}


def tuning_table(folder):
    """Cell delay against vc by band, as the line bench writes it."""
    rows = np.genfromtxt(folder / "tuning.csv", delimiter=",", names=True)
    if rows.size == 0 or set(rows.dtype.names) != {"band", "vc_v", "delay_ps"}:
        raise SystemExit(f"{folder / 'tuning.csv'}: no tuning rows")
    return np.atleast_1d(rows)


def tuning(folder, output):
    table = tuning_table(folder)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in np.unique(table["band"]):
        rows = table[table["band"] == band]
        order = np.argsort(rows["vc_v"])
        axes.plot(rows["vc_v"][order], rows["delay_ps"][order], marker="o", label=f"band {int(band)}")
    axes.axhline(62.5, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("cell delay tD (ps)")
    axes.set_title("Tuning curves, line bench whole sweep, tt, schematic", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def lock(folder, output):
    edges = np.loadtxt(folder / "lock.txt")
    trace = np.loadtxt(folder / "vc.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=100)
    top.plot(trace[:, 0] * 1e9, trace[:, 1], linewidth=1)
    top.set_ylabel("vc (V)")
    bottom.plot(edges[:, 0] * 1e9, edges[:, 1] * 1e12, marker=".", linewidth=1)
    bottom.axhspan(-31, 31, color="grey", alpha=0.2)
    bottom.set_ylabel("128th edge error (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Lock transient, loop bench, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


def cold_start(parameters_path, output):
    """vc and the 128th edge's error from rst_n release, the controller's states shaded."""
    parameters = model.Parameters.from_mapping(json.loads(Path(parameters_path).read_text()))
    record = model.cold_start(parameters, duration=2.5e-6)
    settled = model.settled_at(record.time, record.error)
    time = record.time * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.2), dpi=100)
    top.plot(time, record.vc, linewidth=1)
    top.set_ylabel("vc (V)")
    bottom.plot(time, record.error * 1e12, marker=".", markersize=2, linewidth=0.8)
    bottom.axhspan(-31, 31, color="grey", alpha=0.2)
    bottom.set_ylim(-2000, 500)
    bottom.set_ylabel("128th edge error (ps)")
    bottom.set_xlabel("time from reset release (ns)")
    changes = np.concatenate([[0], np.nonzero(np.diff(record.state) | np.diff(record.band))[0] + 1])
    for index, start in enumerate(changes):
        stop = changes[index + 1] if index + 1 < changes.size else time.size - 1
        name = STATES[int(record.state[start])]
        if record.state[start] == model.CALIBRATE:
            name += f", band {int(record.band[start])}"
        for axes in (top, bottom):
            axes.axvspan(time[start], time[stop], color=f"C{index % 8}", alpha=0.08)
        top.text(time[start], top.get_ylim()[1], name, rotation=90, fontsize=6, va="top")
    bottom.axvline(settled * 1e9, color="black", linestyle=":", linewidth=1)
    top.set_title(f"Cold start, model on tt parameters, settled at {settled * 1e9:.0f} ns", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    return settled


if __name__ == "__main__":
    line, loop = (Path(argument) for argument in sys.argv[1:3]) if len(sys.argv) > 2 else (LINE, LOOP)
    for band, vc, delay in tuning_table(line):
        print(f"band {int(band)} vc {vc:.3f} V: {delay:.2f} ps")
    tuning(line, ROOT / "doc/tuning.png")
    lock(loop, ROOT / "doc/lock.png")
    print(f"cold start settled at {cold_start(COLD_START, ROOT / 'doc/cold_start.png') * 1e9:.0f} ns")
