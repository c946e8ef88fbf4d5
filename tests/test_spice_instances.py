import re
from pathlib import Path

import pytest

from modulophase import ngspice

SPICE = Path(__file__).resolve().parents[1] / "spice"


def multiplied_instances(texts):
    """Instances of a subcircuit defined in the texts that carry m=, as (instance, subcircuit) pairs.

    ngspice can drop m= on a subcircuit silently, so the project repeats such instances instead."""
    statements = [re.sub(r"\s*=\s*", "=", statement) for text in texts for statement in ngspice.statements(text)]
    defined = set()
    for statement in statements:
        words = statement.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError(f"garbled subcircuit line: {statement}")
            defined.add(words[1])
    found = []
    for statement in statements:
        words = statement.split()
        if not words[0].startswith("x"):
            continue
        names = [word for word in words[1:] if "=" not in word]
        if not names:
            raise ValueError(f"garbled instance line: {statement}")
        if names[-1] in defined and any(word.startswith("m=") for word in words[1:]):
            found.append((words[0], names[-1]))
    return found


def test_no_instance_of_a_project_subcircuit_carries_m():
    files = sorted(SPICE.glob("*.spice"))
    if not files:
        raise AssertionError(f"no netlists under {SPICE}")
    texts = [path.read_text() for path in files]
    if "charge_pump_slice" not in "".join(texts):
        raise AssertionError("the pump's slice subcircuit is not in spice/")
    assert multiplied_instances(texts) == []


def test_the_check_finds_m_on_its_own_subcircuits_only():
    texts = ["""
.subckt slice a b vdd vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u m=2 $ a kit device may carry m
.ends slice
""", """
.subckt pump a b vdd vss
xone a b vdd vss slice $ repeated: allowed
xtwo a b vdd vss slice M = 5
xthree a b
+ vdd vss slice m=2
* xfour a b vdd vss slice m=3
xload a vss cparasitic c=1f m=2
.ends pump
"""]
    assert multiplied_instances(texts) == [("xtwo", "slice"), ("xthree", "slice")]


def test_the_check_refuses_garbled_lines():
    with pytest.raises(ValueError):
        multiplied_instances([".subckt slice a\n.ends slice\nxone m=2\n"])
    with pytest.raises(ValueError):
        multiplied_instances([".subckt\n"])
