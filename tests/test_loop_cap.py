import math

import numpy as np
import pytest

from modulophase import block_runs, core_decks, ngspice

STEPS = ((2e-9, 0.30), (152e-9, 0.40), (302e-9, 0.30))
END = 452e-9


def settling(time, constants, offset=0.0):
    """vc of loop_cap_run's three steps from 0 V, each settling exponentially with its own time constant."""
    vc = np.zeros_like(time)
    level = 0.0
    for index, ((start, target), constant) in enumerate(zip(STEPS, constants)):
        stop = STEPS[index + 1][0] if index + 1 < len(STEPS) else math.inf
        inside = (time >= start) & (time < stop)
        vc[inside] = target + offset + (level - target - offset) * np.exp(-(time[inside] - start) / constant)
        if math.isfinite(stop):
            level = target + offset + (level - target - offset) * math.exp(-(stop - start) / constant)
    return vc


@pytest.fixture
def runs(monkeypatch):
    """loop_cap_run's deck answered by given waveforms of band 0 and band 3."""
    waves = {}

    def run(name, body, probes, *arguments, **options):
        assert "xcap0 vc0 preset search 0 0 vdd 0 loop_cap" in body
        assert "xcap3 vc3 preset search vdd vdd vdd 0 loop_cap" in body
        time = np.linspace(0, END, 45201)
        return {"time": time, **{probe: waves[probe](time) for probe in probes if probe in waves}}
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return waves


@pytest.mark.parametrize("slow", ["v(vc0)", "v(vc3)"])
def test_loop_cap_run_takes_the_slower_band(runs, slow):
    fast = "v(vc3)" if slow == "v(vc0)" else "v(vc0)"
    runs[slow] = lambda time: settling(time, (20e-9, 10e-9, 12e-9))
    runs[fast] = lambda time: settling(time, (5e-9, 2.5e-9, 3e-9))
    found = block_runs.loop_cap_run()
    assert [found[name][0] for name in ("preset0", "search1", "preset2")] == pytest.approx([0.30, 0.40, 0.30], abs=2e-4)
    assert [found[name][1] for name in ("preset0", "search1", "preset2")] == pytest.approx([20e-9, 10e-9, 12e-9],
                                                                                        rel=0.01)


def test_loop_cap_run_fails_when_the_bands_settle_apart(runs):
    runs["v(vc0)"] = lambda time: settling(time, (20e-9, 10e-9, 12e-9))
    runs["v(vc3)"] = lambda time: settling(time, (20e-9, 10e-9, 12e-9), offset=2e-3)
    with pytest.raises(ValueError, match="levels"):
        block_runs.loop_cap_run()


def test_loop_cap_run_fails_on_a_missing_vector(runs):
    runs["v(vc0)"] = lambda time: settling(time, (20e-9, 10e-9, 12e-9))
    with pytest.raises(KeyError):
        block_runs.loop_cap_run()


@pytest.mark.parametrize("band, pins", [(0, "0 0"), (1, "vdd 0"), (2, "0 vdd"), (3, "vdd vdd")])
def test_band_pins_are_band0_then_band1(band, pins):
    assert block_runs.band_pins(band) == pins


@pytest.mark.parametrize("band", [-1, 4, True, "1", 1.0, None])
def test_band_pins_refuse_other_bands(band):
    with pytest.raises(ValueError):
        block_runs.band_pins(band)


def test_capacitance_deck_holds_the_band(monkeypatch):
    seen = []

    def run(name, body, probes, *arguments, **options):
        seen.append((name, [line for line in body.split("\n") if line.startswith("xcap ")]))
        raise ngspice.SimulationError("stopped")
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    for band in (2, 1):
        with pytest.raises(ngspice.SimulationError):
            block_runs.capacitance_run(0.45, 0.5, band)
    assert seen == [("capacitance_band2", ["xcap vc preset search 0 vdd vdd 0 loop_cap"]),
                    ("capacitance_band1", ["xcap vc preset search vdd 0 vdd 0 loop_cap"])]


def test_capacitor_units_name_each_top_plate():
    units = core_decks.capacitor_units()
    assert ("xc1", "vc") in units
    assert {net for _, net in units} == {"vc", "unit0", "unit1"}
    # band1's units are twice band0's, so the capacitance steps evenly with the band
    assert sum(net == "unit1" for _, net in units) == 2 * sum(net == "unit0" for _, net in units)


def test_capacitor_units_fail_without_a_unit_on_vc(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/loop_cap.spice").write_text(".subckt loop_cap vc vss\nxc1 unit0 vss cap_cmim w=1u l=1u\n.ends\n")
    monkeypatch.setattr(core_decks, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        core_decks.capacitor_units()


def test_preset_lines_start_every_unit_at_the_held_vc(monkeypatch):
    monkeypatch.setattr(core_decks, "preset_nodes", lambda vc: {"xdut.i_main": 1.1})
    lines = core_decks.preset_lines(0.5, 0.52, "xdut.").split("\n")
    first = lines[0].split()
    assert first[:2] == [".ic", "v(vc)=0.52000"]
    expected = {f"v(xdut.xcap.{unit}.1)=0.52000" for unit, _ in core_decks.capacitor_units()}
    expected |= {"v(xdut.xcap.unit0)=0.52000", "v(xdut.xcap.unit1)=0.52000"}
    assert set(first[2:]) == expected
    assert lines[1] == ".ic v(xdut.i_main)=1.10000"
