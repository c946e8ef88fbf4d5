"""Pump bench: static phase error, reset overlap, pump mismatch, the missing-reference step and the charge
a period against the error in both gears."""
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import measure as signals  # noqa: E402
from modulophase import ngspice  # noqa: E402
from modulophase.pump_decks import (DECKS, GEARS, TABLE_ERRORS, VC_POINTS, charge_tables,  # noqa: E402
                                    missing_reference, mismatch, static_points)

# the errors printed beside the slope, those that the table holds
TABLE_PRINTED = (-3e-9, -1e-9, -100e-12, -25e-12, 25e-12, 100e-12, 1e-9, 4e-9)
# the charge table's errors by PUMP_TABLE: near (CI's runs), the seven that the rows and the zero's fit read, the
# slope ratio at -25 and +25 ps and the fit within 60 ps of a zero inside 40 ps; whole (make pump-table), 3 ns
# early to 4 ns late, whose ten far errors took 9.6 transient minutes in a typical corner's run of 20.1 CPU
# minutes (signoff sim of 47da439); none leaves the table out, for a run that only needs the rows
NEAR_ERRORS = tuple(value * 1e-12 for value in (-50, -25, -10, 0, 10, 25, 50))
TABLE_CHOICES = {"near": NEAR_ERRORS, "whole": TABLE_ERRORS, "none": ()}
# the gear's slope ratio at the pump's zero: the charge a pair at +25 ps less that at -25 ps, in each gear
SLOPE_ERRORS = (-25e-12, 25e-12)


def table_errors():
    """The charge table's errors that PUMP_TABLE names (near when unset)."""
    choice = os.environ.get("PUMP_TABLE", "near")
    if choice not in TABLE_CHOICES:
        raise ValueError(f"PUMP_TABLE is {choice!r}, not one of {', '.join(TABLE_CHOICES)}")
    return TABLE_CHOICES[choice]


def table_figures(tables):
    """Slope at the zero, the charge at the printed errors and the gear ratio at each vc."""
    figures = {}
    slopes = {}
    for gear, table in tables.items():
        for vc, row in zip(table["vc"], table["charge"]):
            tag = f"{int(round(vc * 1000)):04d}"
            zero, slopes[gear, vc] = signals.charge_slope(table["error"], row)
            figures[f"charge_zero_gear{gear}_vc{tag}_ps"] = zero * 1e12
            figures[f"charge_slope_gear{gear}_vc{tag}_ua"] = slopes[gear, vc] * 1e6
            for error in TABLE_PRINTED:
                where = [index for index, value in enumerate(table["error"]) if abs(value - error) < 1e-15]
                if not where:
                    continue
                if len(where) != 1:
                    raise ValueError(f"the table holds the error {error * 1e12:.0f} ps {len(where)} times")
                sign = "m" if error < 0 else "p"
                figures[f"charge_gear{gear}_vc{tag}_{sign}{abs(error) * 1e12:.0f}ps_fc"] = row[where[0]] * 1e15
    ratios = []
    for vc in tables[0]["vc"]:
        tag = f"{int(round(vc * 1000)):04d}"
        figures[f"gear_ratio_vc{tag}"] = signals.gear_ratio(slopes[1, vc], slopes[0, vc])
        pair = {}
        for gear, table in tables.items():
            pair[gear] = signals.pair_slope(table["error"], table["charge"][table["vc"].index(vc)], *SLOPE_ERRORS)
            figures[f"pair_slope_gear{gear}_vc{tag}_ua"] = pair[gear] * 1e6
        ratios.append(signals.gear_ratio(pair[1], pair[0]))
        figures[f"gear_slope_ratio_vc{tag}"] = ratios[-1]
    figures["gear_slope_ratio_min"], figures["gear_slope_ratio_max"] = signals.least_and_most(ratios)
    return figures


def mismatch_sample():
    """Whether the corner's model header draws mismatch, as on a sample run."""
    header, _ = ngspice.environment_files()
    return "_mismatch" in header.read_text().lower()


def corner_figures():
    """The rows that hold at the corners: mismatch and currents in both gears, the missing-reference step and the
    up guard, and the charge tables."""
    figures = {}
    # the specification's mismatch row is the LOCKED gear's five slices; the acquisition gear's seven as well
    middles = []
    for gear, suffix in ((0, ""), (1, "_gear1")):
        currents = mismatch(gear=gear)
        for vc, up, down, percent in currents:
            figures[f"pump_mismatch{suffix}_vc{int(round(vc * 1000)):04d}_pct"] = percent
        figures[f"pump_mismatch{suffix}_pct"] = signals.worst(np.array([row[3] for row in currents]))
        middle = [row for row in currents if abs(row[0] - 0.6) < 1e-6][0]
        figures[f"icp_up{suffix}_ua"] = middle[1] * 1e6
        figures[f"icp_dn{suffix}_ua"] = middle[2] * 1e6
        middles.append(middle)
    middle, middle_geared = middles
    figures["icp_gear_ratio"] = (middle_geared[1] + middle_geared[2]) / (middle[1] + middle[2])
    step, guard, rise, fall = missing_reference()
    geared = missing_reference(gear=1)[0]
    figures["vc_step_missing_ref_gear0_mv"] = step * 1e3
    figures["vc_step_missing_ref_gear1_mv"] = geared * 1e3
    # the specification's row holds in both gears
    figures["vc_step_missing_ref_mv"] = signals.worst(np.array([step, geared])) * 1e3
    figures["guard_ns"] = guard * 1e9
    figures["converter_delay_ps"] = rise * 1e12
    figures["converter_fall_delay_ps"] = fall * 1e12
    errors = table_errors()
    if not errors:
        print("charge tables: not run, PUMP_TABLE=none")
    else:
        tables = charge_tables(GEARS, errors=errors)
        Path(os.environ.get("SIGNOFF_DIR", "build/benches")).joinpath("charge_table.json").write_text(json.dumps(
            {f"gear{gear}": table for gear, table in tables.items()}
            | {"units": {"vc": "V", "error": "s", "charge": "C"},
               "sign": "error > 0: the 128th edge late, DN; charge > 0 raises vc"}, indent=1) + "\n")
        figures |= table_figures(tables)
    return figures


def main(rows):
    figures = {}
    errors, overlaps, found = static_points()
    for vc, zero, overlap in zip(VC_POINTS, errors, overlaps):
        tag = f"{int(round(vc * 1000)):04d}"
        figures[f"static_error_vc{tag}_ps"] = zero * 1e12
        figures[f"reset_overlap_vc{tag}_ps"] = overlap * 1e12
        log = "; ".join(f"{offset * 1e12:+.2f} ps {charge * 1e15:+.3f} fC" for offset, charge in found[vc])
        ngspice.work_folder("static_zero").joinpath(f"charges_vc{tag}.txt").write_text(log + "\n")
    figures["static_error_ps"] = signals.worst(np.array(errors)) * 1e12
    figures["reset_overlap_ps"] = signals.worst(np.array(overlaps)) * 1e12
    figures["reset_overlap_min_ps"] = float(np.min(overlaps)) * 1e12
    # the rows on samples and at the crossings read the static error alone, and the others hold at the corners;
    # the charge tables alone would take 20 to 30 CPU minutes a sample
    sample = mismatch_sample()
    if rows == "static" or sample:
        reason = "on a mismatch sample" if sample else "the static error alone was asked"
        print(f"mismatch, missing-reference and charge-table decks: not run, {reason}")
    else:
        figures |= corner_figures()
    vce, where = ngspice.vce_figures()
    figures |= vce
    figures |= ngspice.usage()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(where)
    for name in DECKS:
        points, seconds = ngspice.statistics(name)
        print(f"deck {name}: {points} time points, {seconds:.2f} transient seconds")


# "static": the static error alone, for the rows at the crossings of the specification's ranges
ROWS = ("all", "static")


def rows_asked(arguments):
    """The rows that the command line asks for: none given is all of them."""
    if len(arguments) > 1 or (arguments and arguments[0] not in ROWS):
        raise ValueError(f"arguments {arguments}: at most one, of {', '.join(ROWS)}")
    return arguments[0] if arguments else "all"


if __name__ == "__main__":
    try:
        main(rows_asked(sys.argv[1:]))
    except (ngspice.SimulationError, ValueError, IndexError) as failure:
        sys.stderr.write(f"pump bench: {failure}\n")
        sys.exit(1)
