import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "build/signoff/modulophase.sim.model/spec/model/tt/jitter.json"
SOURCES = {"line_thermal": "line, thermal", "line_flicker": "line, flicker", "vc_path": "vc path (vtoi)",
           "selector": "out_buffer"}
CARRIER = 125e6


def phase_noise(density):
    """Single-sideband phase noise (dBc/Hz) of a 125 MHz edge from its timing-error density (s^2/Hz)."""
    return 10 * np.log10((2 * np.pi * CARRIER) ** 2 * np.asarray(density) / 2)


def plot(record_path, output, label):
    record = json.loads(Path(record_path).read_text())
    spectra = record.get("spectra")
    if not spectra or "frequency" not in spectra or any(name not in spectra for name in SOURCES):
        raise SystemExit(f"{record_path}: no spectra by source")
    frequency = np.asarray(spectra["frequency"])
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=90)
    total = np.zeros_like(frequency)
    for name, title in SOURCES.items():
        density = np.asarray(spectra[name])
        total += density
        axes.semilogx(frequency, phase_noise(np.maximum(density, 1e-60)), label=title, linewidth=1)
    axes.semilogx(frequency, phase_noise(total), color="black", linewidth=1.2, label="all")
    axes.set_ylim(max(phase_noise(total).max() - 60, -200), phase_noise(total).max() + 10)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) at 125 MHz (dBc/Hz)")
    axes.set_title(f"Phase noise of the 128th edge by source, estimate, {label}", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else RECORD
    plot(path, ROOT / "doc/jitter.png", sys.argv[2] if len(sys.argv) > 2 else "model bench, tt, schematic")
