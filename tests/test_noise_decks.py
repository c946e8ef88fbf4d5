import numpy as np
import pytest

from modulophase import noise_decks
from modulophase.line_decks import LAPS, TAPS

DELAY = 60e-12


def plain_edges(zero=31e-9):
    return [np.array([zero + ((lap - 1) * TAPS + tap) * DELAY for lap in range(1, LAPS + 1)])
            for tap in range(1, TAPS + 1)]


def kicked_edges(plan, gammas):
    """Every edge after a kick's cell, in ring order, moves by Gamma q."""
    edges = [tap.copy() for tap in plain_edges()]
    for (node, cell, lap, offset, instant, charge), gamma in zip(plan, gammas):
        for tap in range(1, TAPS + 1):
            for later in range(1, LAPS + 1):
                if (later, tap) > (lap, cell):
                    edges[tap - 1][later - 1] += gamma * charge
    return edges


@pytest.mark.parametrize("name", list(noise_decks.KICK_DECKS))
def test_kick_plan_places_each_kick_at_its_cells_edge(name):
    plain = plain_edges()
    plan = noise_decks.kick_plan(name, plain, DELAY)
    assert len(plan) == noise_decks.KICK_LAPS * len(noise_decks.KICKED_CELLS)
    for node, cell, lap, offset, instant, charge in plan:
        assert instant == pytest.approx(plain[cell - 1][lap - 1] + offset)
        assert abs(charge) == noise_decks.CHARGES[node]
        # only a kick well before the edge delays it, so no tap is pulled back across zero
        assert (charge < 0) == (offset < noise_decks.AGAINST_BEFORE * DELAY)
    for node in {kick[0] for kick in plan}:
        offsets = [kick[3] for kick in plan if kick[0] == node]
        assert len(set(offsets)) == len(offsets)
        low, high = noise_decks.SPANS[node]
        assert min(offsets) == pytest.approx(low * DELAY) and max(offsets) == pytest.approx(high * DELAY)


def test_read_taps_stay_between_kicked_cells():
    assert noise_decks.read_taps(4, 1) == ((3, 1), (7, 1))
    assert noise_decks.read_taps(8, 2) == ((7, 2), (11, 2))
    assert noise_decks.read_taps(16, 4) == ((15, 4), (3, 5))


def test_kick_sensitivities_recover_each_gamma_in_both_orders():
    plan = noise_decks.kick_plan("jitter_kick_mid", plain_edges(), DELAY)
    for gammas in (np.linspace(-3e3, 5e3, len(plan)), np.linspace(5e3, -3e3, len(plan))):
        found, shifts = noise_decks.kick_sensitivities(plan, kicked_edges(plan, gammas), plain_edges())
        assert [gamma for *_, gamma in found] == pytest.approx(list(gammas), rel=1e-6)
        # each offset is taken from the cell's edge as the earlier kicks left it
        for (node, cell, lap, offset, gamma), kick in zip(found, plan):
            earlier = sum(g * other[5] for g, other in zip(gammas, plan) if (other[2], other[1]) < (lap, cell))
            assert offset == pytest.approx(kick[3] - earlier, abs=1e-18)
        # the last read carries every kick's shift
        total = sum(gamma * kick[5] for kick, gamma in zip(plan, gammas))
        tap, lap = noise_decks.read_taps(noise_decks.KICKED_CELLS[-1], noise_decks.KICK_LAPS)[1]
        assert shifts[tap - 1][lap - 1] == pytest.approx(total, rel=1e-9)


def test_kick_sensitivities_refuse_a_missing_or_garbled_edge():
    plan = noise_decks.kick_plan("jitter_kick_out", plain_edges(), DELAY)
    kicked = kicked_edges(plan, np.ones(len(plan)))
    # the last kick is read at tap 3 in lap 5
    short = [edges.copy() for edges in kicked]
    short[2] = short[2][:noise_decks.KICK_LAPS]
    with pytest.raises(ValueError):
        noise_decks.kick_sensitivities(plan, short, plain_edges())
    garbled = [edges.copy() for edges in kicked]
    garbled[6][0] = np.nan
    with pytest.raises(ValueError):
        noise_decks.kick_sensitivities(plan, garbled, plain_edges())
    with pytest.raises(ValueError):
        noise_decks.kick_sensitivities(plan, kicked[:-1], plain_edges())


def test_kick_sources_inject_into_the_named_node():
    assert noise_decks.kick_source(0, "mid", 6, 1e-9, 1.5e-15).startswith("ikick0 xline.xcell6.mid_n xline.xcell6.mid_p")
    assert noise_decks.kick_source(1, "out", 13, 1e-9, 1.5e-15).startswith("ikick1 tap13_n tap13_p")
    assert noise_decks.kick_source(2, "tail_main", 6, 1e-9, 3e-15).startswith("ikick2 0 xline.xcell6.tail_main")
    # the triangle's area is the charge
    words = noise_decks.kick_source(3, "buffer", 13, 1e-9, 3e-15).split("pwl(")[1].rstrip(")").split()
    peak = float(words[5])
    assert peak * noise_decks.KICK_RISE == pytest.approx(3e-15)
    with pytest.raises(ValueError):
        noise_decks.kick_source(4, "base", 6, 1e-9, 1e-15)


def test_node_state_reads_the_swing():
    run = {"time": np.array([0.0, 1.0, 2.0]), "probe": np.array([-0.3, 0.0, 0.3])}
    assert noise_decks.node_state(run, "probe", 0.0, -0.3) == "idle"
    assert noise_decks.node_state(run, "probe", 1.0, -0.3) == "balanced"
    assert noise_decks.node_state(run, "probe", 2.0, -0.3) == "pulse"


def test_probe_columns_follow_the_written_names():
    probes = {"tap5": "v(tap5_p)-v(tap5_n)", "tail_main6": "v(tap5_p)-v(tap5_n)", "vc": "v(vc)"}
    time = np.array([0.0, 1.0])
    for order in (("v(tap5_p)-v(tap5_n)", "v(vc)"), ("v(vc)", "v(tap5_p)-v(tap5_n)")):
        data = {"time": time} | {name: np.array([index, index + 1.0]) for index, name in enumerate(order, start=1)}
        run = noise_decks.probe_columns(data, probes, "deck")
        assert list(run["vc"]) == list(data["v(vc)"])
        assert list(run["tail_main6"]) == list(run["tap5"]) == list(data["v(tap5_p)-v(tap5_n)"])
    with pytest.raises(noise_decks.ngspice.SimulationError):
        noise_decks.probe_columns({"time": time, "v(vc)": time}, probes, "deck")
    with pytest.raises(noise_decks.ngspice.SimulationError):
        noise_decks.probe_columns({"v(vc)": time, "v(tap5_p)-v(tap5_n)": time}, probes, "deck")


def test_slice_edge_takes_the_first_crossing_either_way():
    time = np.linspace(0.0, 10e-9, 1001)
    falling = {"time": time, "slice": np.where(time < 6e-9, 0.3, -0.3)}
    rising = {"time": time, "slice": np.where(time < 7e-9, -0.3, 0.3)}
    assert noise_decks.slice_edge(falling, {"zero": 2e-9}) == pytest.approx(6e-9, abs=2e-11)
    assert noise_decks.slice_edge(rising, {"zero": 2e-9}) == pytest.approx(7e-9, abs=2e-11)
    with pytest.raises(ValueError):
        noise_decks.slice_edge(falling, {"zero": 8e-9})
