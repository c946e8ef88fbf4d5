import importlib.util
from pathlib import Path

import numpy as np
import pytest

PUMP = Path(__file__).resolve().parents[1] / "benches" / "pump.py"


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("pump_bench", PUMP)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def table(errors, slopes, zero=5e-12):
    """Charges on a straight line through zero at each vc, the slope by gear."""
    errors = list(errors)
    return {gear: {"vc": [0.35, 0.85], "error": errors,
                   "charge": [[slope * factor * (error - zero) for error in errors] for factor in (1.0, 0.5)]}
            for gear, slope in slopes.items()}


def test_the_near_table_gives_the_gear_ratio_and_prints_what_it_holds(bench):
    figures = bench.table_figures(table(bench.NEAR_ERRORS, {0: -2e-6, 1: -2.8e-6}))
    assert figures["gear_slope_ratio_vc0350"] == pytest.approx(1.4)
    assert figures["gear_slope_ratio_min"] == pytest.approx(1.4)
    assert figures["charge_zero_gear1_vc0850_ps"] == pytest.approx(5.0)
    assert figures["charge_slope_gear0_vc0850_ua"] == pytest.approx(-1.0)
    assert figures["charge_gear0_vc0350_p25ps_fc"] == pytest.approx(-2e-6 * 20e-12 * 1e15)
    assert not any(name.endswith(("m3000ps_fc", "p100ps_fc", "p4000ps_fc")) for name in figures)


def test_the_gear_ratio_picks_the_least_and_most_in_both_orders(bench):
    tables = table(bench.NEAR_ERRORS, {0: -2e-6, 1: -2.8e-6})
    tables[1]["charge"][1] = [value * 0.8 / 1.4 for value in tables[1]["charge"][1]]
    figures = bench.table_figures(tables)
    assert (figures["gear_slope_ratio_min"], figures["gear_slope_ratio_max"]) == pytest.approx((0.8, 1.4))
    tables[1]["charge"] = tables[1]["charge"][::-1]
    tables[0]["charge"] = tables[0]["charge"][::-1]
    figures = bench.table_figures(tables)
    assert (figures["gear_slope_ratio_min"], figures["gear_slope_ratio_max"]) == pytest.approx((0.8, 1.4))


def test_the_whole_table_prints_the_far_errors(bench):
    figures = bench.table_figures(table(bench.TABLE_ERRORS, {0: -2e-6, 1: -2.8e-6}))
    assert figures["charge_gear1_vc0850_p4000ps_fc"] == pytest.approx(-1.4e-6 * (4e-9 - 5e-12) * 1e15)


def test_a_table_without_the_slope_errors_fails(bench):
    errors = [value for value in bench.NEAR_ERRORS if abs(abs(value) - 25e-12) > 1e-15]
    with pytest.raises(ValueError):
        bench.table_figures(table(errors, {0: -2e-6, 1: -2.8e-6}))


def test_a_garbled_charge_fails(bench):
    tables = table(bench.NEAR_ERRORS, {0: -2e-6, 1: -2.8e-6})
    tables[0]["charge"][0][3] = np.nan
    with pytest.raises(ValueError):
        bench.table_figures(tables)


@pytest.mark.parametrize("choice, count", [(None, 7), ("near", 7), ("whole", 17), ("none", 0)])
def test_the_table_takes_the_errors_that_pump_table_names(bench, monkeypatch, choice, count):
    if choice is None:
        monkeypatch.delenv("PUMP_TABLE", raising=False)
    else:
        monkeypatch.setenv("PUMP_TABLE", choice)
    assert len(bench.table_errors()) == count


def test_an_unknown_table_choice_fails(bench, monkeypatch):
    monkeypatch.setenv("PUMP_TABLE", "nokit")
    with pytest.raises(ValueError):
        bench.table_errors()


def test_the_command_line_asks_for_all_rows_or_the_static_error_alone(bench):
    assert bench.rows_asked([]) == "all"
    assert bench.rows_asked(["static"]) == "static"
    for arguments in (["statik"], ["static", "all"], [""]):
        with pytest.raises(ValueError):
            bench.rows_asked(arguments)
