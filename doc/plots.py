import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LINE = ROOT / "build/signoff/modulophase/spec/line/tt"
LOOP = ROOT / "build/signoff/modulophase/spec/loop/tt/loop"


def one_pass_delays(folder):
    """Cell delay of each one-pass run of the line bench: a straight fit through taps 3 to 16."""
    rows = []
    for run in sorted(folder.glob("line_band*_vc*")):
        band, vc = re.fullmatch(r"line_band(\d)_vc(\d{4})", run.name).groups()
        data = ngspice.read_data(run / "data.txt")
        time = data.pop("time")
        firsts = [measure.crossings(time, column, 0.0, +1) for column in data.values()]
        firsts = [edges[edges > 1e-9][0] for edges in firsts]
        slope = np.polyfit(np.arange(3, 17), firsts[2:], 1)[0]
        rows.append((int(band), int(vc) / 1000, slope * 1e12))
    return np.array(rows, dtype=[("band", int), ("vc_v", float), ("delay_ps", float)])


def tuning(folder, output):
    table = one_pass_delays(folder)
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    for band in np.unique(table["band"]):
        rows = table[table["band"] == band]
        order = np.argsort(rows["vc_v"])
        axes.plot(rows["vc_v"][order], rows["delay_ps"][order], marker="o", label=f"band {int(band)}")
    axes.axhline(62.5, color="grey", linestyle=":", linewidth=1)
    axes.set_xlabel("vc (V)")
    axes.set_ylabel("cell delay tD (ps)")
    axes.set_title("Tuning curves, line bench one-pass runs, tt, schematic", fontsize=9)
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


if __name__ == "__main__":
    line, loop = (Path(argument) for argument in sys.argv[1:3]) if len(sys.argv) > 2 else (LINE, LOOP)
    for band, vc, delay in one_pass_delays(line):
        print(f"band {band} vc {vc:.3f} V: {delay:.2f} ps")
    tuning(line, ROOT / "doc/tuning.png")
    lock(loop, ROOT / "doc/lock.png")
