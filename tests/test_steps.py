import re

import pytest

from modulophase import block_runs, line_decks, ngspice


def analysis(text):
    """The options and transient lines of a deck's text."""
    return [row for row in text.split("\n") if re.match(r"\s*\.(option|tran)\b", row)]


def test_line_deck_steps_under_the_charge_tolerance():
    schedule = line_decks.single_deck(0, line_decks.FAST_VC)
    text = line_decks.deck(schedule, 40e-9, {"vc": line_decks.FAST_VC})
    assert analysis(text) == [".option klu chgtol=1e-17 trtol=3", ".tran 5e-13 4.000000e-08 0 5e-11 uic"]
    tighter = line_decks.deck(schedule, 40e-9, {"vc": line_decks.FAST_VC}, 0.15, 25e-12)
    assert analysis(tighter) == [".option klu chgtol=1e-17 trtol=0.15", ".tran 5e-13 4.000000e-08 0 2.5e-11 uic"]


class Deck(Exception):
    pass


@pytest.fixture
def captured(monkeypatch):
    """Stop each bench run at ngspice and hand back the deck body it was given."""
    def run(name, body, probes, *arguments, **options):
        raise Deck(body)
    monkeypatch.setattr(ngspice, "run", run)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")


@pytest.mark.parametrize("call, ceiling, first, extra", [
    (lambda: block_runs.loop_cap_run(), "1e-10", "1e-11", []),
    (lambda: block_runs.capacitance_run(0.45, 0.5), "1e-10", "1e-11", [".option reltol=0.0001"]),
    (lambda: block_runs.detector_run("window", [-20e-12, 20e-12]), "5e-11", "5e-12", []),
])
def test_model_decks_step_under_the_charge_tolerance(captured, call, ceiling, first, extra):
    with pytest.raises(Deck) as deck:
        call()
    lines = analysis(str(deck.value))
    assert lines[:len(extra)] == extra
    lines = lines[len(extra):]
    assert len(lines) == 2
    assert lines[0] == ".option klu chgtol=1e-17 trtol=0.3"
    words = lines[1].split()
    assert words[1] == first and words[3:] == ["0", ceiling]
