import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import line_decks, measure, ngspice  # noqa: E402
from modulophase.line_decks import CORNER, LOG, MODEL_STEPPING  # noqa: E402

# where each corner locks: the band chosen and the lock vc of single launches in the model bench's output of
# CI's runs; MEMORY_BAND and MEMORY_VC move the deck
LOCKS = {"tt": (3, 0.546), "ss": (0, 0.455), "ff": (3, 0.718)}
# MEMORY_DECK picks the spacings: "steps" one step each way, "early" the early side alone
DECKS = {"steps": line_decks.MEMORY_SPACINGS, "early": line_decks.MEMORY_EARLY_SPACINGS}
SOURCE = ("schematic line decks (loaded as in the core) at corner {corner}, band {band}, vc {vc:.4f} V from an "
          "ideal source through the core's resistor, every thermal node warm at the first launch: launches one "
          "period apart with the spacing stepped, each launch's 128 tD fitted against its prior error")


def operating_point():
    band, vc = LOCKS.get(CORNER, (None, None))
    band = int(os.environ.get("MEMORY_BAND", band if band is not None else -1))
    vc = float(os.environ.get("MEMORY_VC", vc if vc is not None else -1))
    if not 0 <= band < line_decks.BANDS or not 0 < vc < line_decks.LOCK_VC_LIMIT:
        raise ValueError(f"no band and vc for corner {CORNER}: set MEMORY_BAND and MEMORY_VC")
    return band, vc


def main():
    band, vc = operating_point()
    kind = os.environ.get("MEMORY_DECK", "steps")
    if kind not in DECKS:
        raise ValueError(f"MEMORY_DECK is one of {', '.join(DECKS)}, not {kind}")
    # the first launch enters the empty line and runs slower than the later ones; where it comes late of the
    # period the next launch is refused, so MEMORY_LEAD (ps) lengthens the first spacing alone
    spacings = (DECKS[kind][0] + float(os.environ.get("MEMORY_LEAD", "0")) * 1e-12,) + DECKS[kind][1:]
    warm = line_decks.warm_line("memory_thermal", vc, band, MODEL_STEPPING)
    launches, points, seconds = line_decks.spaced_deck("memory_line", vc, band, spacings, MODEL_STEPPING, warm)
    print(f"deck: {kind}, spacings (ns) " + ", ".join(f"{spacing * 1e9:.4f}" for spacing in spacings))
    figures = reduced(launches, band, vc)
    figures |= {"memory_line_transient_minutes": seconds / 60, "memory_line_points": points}
    figures |= ngspice.usage()
    print("\n".join(LOG))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def reduced(launches, band, vc):
    """The fits of a spaced deck's launches, with a table of them printed; returns the figures."""
    zeros = np.array([launch["zero"] for launch in launches])
    delays = np.array([launch["edge128"] for launch in launches])
    indices, priors = measure.prior_errors(zeros, delays)
    first = measure.memory_fit(priors, delays[indices])
    later = indices[1:]
    second = measure.memory_fit(priors[1:], delays[later], priors[:-1])
    carried = measure.memory_fit(priors, delays[indices], carried=delays[indices - 1])
    # the first launch enters the empty line and leaves a narrower pulse than the later ones
    settled = measure.memory_fit(priors[1:], delays[later])
    print(f"source: {SOURCE.format(corner=CORNER, band=band, vc=vc)}")
    print("launch, spacing before it (ns), prior error (ps), 128 tD (ns), first-order residual (ps), "
          "tap 16 width at lap 1 and lap 8 (ps)")
    rows = {index: (prior, residual) for index, prior, residual in zip(indices, priors, first["residuals"])}
    for index, launch in enumerate(launches):
        widths = launch["tap16_widths"]
        prior, residual = rows.get(index, (None, None))
        print(", ".join([str(index), "-" if not index else f"{(zeros[index] - zeros[index - 1]) * 1e9:.4f}",
                         "-" if prior is None else f"{prior * 1e12:.2f}", f"{delays[index] * 1e9:.5f}",
                         "-" if residual is None else f"{residual * 1e12:.2f}",
                         f"{widths[0] * 1e12:.1f}", f"{widths[-1] * 1e12:.1f}"]))
    figures = {"memory": first["memory"], "memory_delay0_ns": first["delay0"] * 1e9,
               "memory_residual_rms_ps": first["rms"] * 1e12, "memory_residual_max_ps": first["worst"] * 1e12,
               "memory_two_first": second["memory"], "memory_two_second": second["second"],
               "memory_two_residual_rms_ps": second["rms"] * 1e12,
               "memory_carried_memory": carried["memory"], "memory_carry": carried["carry"],
               "memory_carried_residual_rms_ps": carried["rms"] * 1e12,
               "memory_after_second": settled["memory"], "memory_after_second_residual_rms_ps": settled["rms"] * 1e12,
               "memory_after_second_residual_max_ps": settled["worst"] * 1e12}
    return figures


if __name__ == "__main__":
    ngspice.bench_main("memory", main, LOG)
