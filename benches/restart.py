import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from modulophase import core_decks, measure, ngspice  # noqa: E402

PERIOD = core_decks.PERIOD
# the slowest band at the top of vc's range: at tt the line is about 1.7 periods long, as after a long hold
BAND, VC_LATE = 3, 0.90
# accepted launches; at 1.7 periods every other reference is refused
PAIRS = 2
SOURCE = ("whole transistor deck (schematic) as the loop bench builds it, restarted from line_reset with vc "
          "preset at the slow end of band 3 and the pump on, so the first launches come back late")


def main():
    core_decks.BAND, core_decks.VC_HELD = BAND, VC_LATE
    probes = {"ref": "v(xdut.ref)", "fb": "v(xdut.fb)", "up": "v(xdut.up)", "dn": "v(xdut.dn)",
              "gated": core_decks.PROBES["gated"], "tap16": core_decks.PROBES["tap16"], "vc": "v(vc)"}
    preset = core_decks.start_vc(VC_LATE)
    end = core_decks.FIRST_REFERENCE + 2 * PAIRS * PERIOD + 0.3e-9
    data = ngspice.run("restart", core_decks.deck(end, preset, probes.values()), list(probes.values()), minutes=40,
                       vce=False)
    time = data["time"]
    wave = dict(zip(probes, list(data.values())[1:]))
    level = float(np.max(wave["ref"])) / 2

    # edges at the phase detector's inputs, the accepted launches at gated_main
    references = measure.crossings(time, wave["ref"], level, +1)
    feedbacks = measure.crossings(time, wave["fb"], level, +1)
    launches = core_decks.edges(time, wave["gated"], core_decks.FIRST_REFERENCE)
    references = references[references > core_decks.FIRST_REFERENCE - PERIOD / 4]
    ups = measure.pulses(time, wave["up"], level)
    downs = measure.pulses(time, wave["dn"], level)
    expected, measured = measure.restart_pairs(launches, references, feedbacks, ups, downs, PERIOD)
    wrong = np.abs(measured - expected) > PERIOD / 4
    points, seconds = ngspice.statistics("restart")

    print(f"source: {SOURCE}")
    print(f"vc_release_v = {np.interp(core_decks.SETTLE, time, wave['vc']):.4f}")
    print(f"pairs = {expected.size}")
    for index, (want, got) in enumerate(zip(expected, measured)):
        print(f"pair{index}_expected_ns = {want * 1e9:.4f}")
        print(f"pair{index}_down_minus_up_ns = {got * 1e9:.4f}")
    print(f"wrong_pairs = {int(np.count_nonzero(wrong))}")
    print(f"trtol = {core_decks.TOLERANCE:g}")
    print(f"step_ceiling_ps = {core_decks.CEILING * 1e12:g}")
    print(f"points = {points}")
    print(f"transient_minutes = {seconds / 60:.2f}")
    print(f"ms_per_point = {seconds / points * 1e3:.3f}")
    for name, value in ngspice.usage().items():
        print(f"{name} = {value:.2f}")
    if expected.size < PAIRS:
        raise SystemExit(f"restart: {expected.size} pairs, fewer than {PAIRS}")
    if expected[0] < PERIOD / 4:
        raise SystemExit(f"restart: the first 128th edge is {expected[0] * 1e9:.3f} ns late, not a late line")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as failure:
        print(f"restart bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
