import argparse
import json
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "build/signoff/modulophase.sim.model/spec/model/tt/jitter.json"
SOURCES = {"line_thermal": "line, thermal", "line_flicker": "line, flicker", "vc_path": "vc path (vtoi)",
           "selector": "selector and buffer"}
CARRIER = 125e6


def phase_noise(density):
    """Single-sideband phase noise (dBc/Hz) of a 125 MHz edge from its one-sided timing-error density
    (s^2/Hz)."""
    return 10 * np.log10((2 * np.pi * CARRIER) ** 2 * np.asarray(density) / 2)


def plot(record_path, output, label):
    record = json.loads(Path(record_path).read_text())
    spectra = record.get("spectra")
    if not spectra or "frequency" not in spectra or any(name not in spectra for name in SOURCES):
        raise SystemExit(f"{record_path}: no spectra by source")
    frequency = np.asarray(spectra["frequency"])
    code = spectra["edge"] % 128
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    total = np.zeros_like(frequency)
    for name, title in SOURCES.items():
        density = np.asarray(spectra[name])
        if density.shape != frequency.shape or np.any(density < 0):
            raise SystemExit(f"{record_path}: {name} is not a density over the frequencies")
        total += density
        axes.semilogx(frequency, phase_noise(np.maximum(density, 1e-60)), label=title, linewidth=1)
    axes.semilogx(frequency, phase_noise(total), color="black", linewidth=1.2, label="all")
    axes.set_ylim(phase_noise(total).max() - 60, phase_noise(total).max() + 10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 125 MHz (dBc/Hz)")
    axes.set_title(f"Phase noise of code {code}, the worst selected edge, by source\n{label}", fontsize=7)
    axes.legend(fontsize=7)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw doc/jitter.png from the model bench's jitter record: run "
                                     "`signoff sim signoff/modulophase.toml model --corner tt`, then "
                                     "`python3 doc/jitter_plot.py [RECORD] [LABEL]`.")
    parser.add_argument("record", nargs="?", default=RECORD, help="jitter.json of a model run (default: tt's)")
    parser.add_argument("label", nargs="?", default="model bench, tt, schematic",
                        help="the run that made the record, for the title")
    arguments = parser.parse_args()
    plot(arguments.record, ROOT / "doc/jitter.png", arguments.label)
