import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from modulophase.model import DESIGN_GEAR_RATIO  # noqa: E402

TAPS = 128
GAIN_TT = 10.9e-9
ENDS = {"tt": (48.3e-12, 106.0e-12), "ss": (63.5e-12, 136.7e-12), "ff": (38.4e-12, 83.3e-12)}
PUMP = {  # icp up, mismatch, overlap, static error, missing-reference step
    "tt": (48.1e-6, 0.86e-2, 182e-12, 19.7e-12, 53.6e-3),
    "ss": (36.4e-6, 7.0e-2, 253e-12, 15.1e-12, 49.3e-3),
    "ff": (62.9e-6, 0.87e-2, 133e-12, 16.1e-12, 56.9e-3),
}
WINDOW = {"tt": 70e-12, "ss": 70e-12, "ff": 66e-12}
GUARD = {"tt": 5.3e-9, "ss": 7.1e-9, "ff": 3.8e-9}
FAST, SLOW = 0.30, 0.90


def tt_cell_delay(band, vc):
    fast, slow = ENDS["tt"]
    slope = GAIN_TT / TAPS
    spacing = (slow - slope * (SLOW - FAST) - fast) / 3
    return fast + band * spacing + slope * (vc - FAST)


def cell_delay(corner, band, vc):
    fast, slow = ENDS[corner]
    tt_fast, tt_slow = ENDS["tt"]
    return fast + (tt_cell_delay(band, vc) - tt_fast) * (slow - fast) / (tt_slow - tt_fast)


SOURCE = (
    "Test input for the logic bench, not a result, written by tests/cases/make_model_cases.py. Figures from the README's "
    "results table (CI run of dae5d1f, schematic): "
    "cell delay at the fast end (band 0, vc 0.30 V) 48.3/63.5/38.4 ps and at the slow end (band 3, vc 0.90 V) "
    "106.0/136.7/83.3 ps at tt/ss/ff (line bench); line gain K = 10.9 ns/V at tt (make line-sweep decks); "
    "Icp (up) 48.1/36.4/62.9 uA, up/down mismatch 0.86/7.0/0.87 %, PFD reset overlap 182/253/133 ps, "
    "static phase error (worst over vc 0.35 to 0.85 V) 19.7/15.1/16.1 ps, vc step after a missing reference "
    "edge 53.6/49.3/56.9 mV, UP guard time 5.3/7.1/3.8 ns (pump bench); loop capacitor 5 pF (architecture). The band curves are straight-line "
    "fits, not measured curves: at tt every band is a straight line of slope K = 10.9 ns/V, band 0 through the "
    "fast end and band 3 through the slow end, bands 1 and 2 evenly spaced between them; at ss and ff the tt "
    "lines are scaled about the fast end so that the fast and slow ends are that corner's documented ends "
    "(K is documented at tt only). These lines do not reproduce the documented band 0 lock point (0.584 V) or "
    "band overlap (27.4 ps) at tt, because the measured curves bend. icp_down is icp_up less the documented "
    "mismatch, up taken as the larger since the documented static errors are positive (128th edge late). "
    "window: detector window measured over 70 ps at tt and 64 to 68 ps at ff (Design failures, Window too "
    "wide); ss is not documented and takes tt's figure. preset_level 0.30 V and search_level 0.40 V as "
    "designed (loop_cap); preset_time_constant 25 ns is read from 'settles within 150 ns from either rail' "
    f"(Design review, R11) as six time constants. gear_ratio {DESIGN_GEAR_RATIO} is the plan's design value "
    "(architecture, acquisition gear: the largest that holds 6.25 MHz at every corner), not a measured figure: "
    "no charge pump with a gear has been simulated."
)


def case(corner):
    up, mismatch, overlap, static, step = PUMP[corner]
    down = up * (1 - mismatch / 2) / (1 + mismatch / 2)
    bands = [{"vc": [FAST, SLOW], "delay": [TAPS * cell_delay(corner, band, vc) for vc in (FAST, SLOW)]}
             for band in range(4)]
    return {
        "source": f"Corner {corner}. " + SOURCE,
        "period": 8e-9,
        "bands": bands,
        "icp_up": up,
        "icp_down": down,
        "capacitance": 5e-12,
        "reset_overlap": overlap,
        "static_offset": static,
        "window": WINDOW[corner],
        "preset_level": 0.30,
        "search_level": 0.40,
        "preset_time_constant": 25e-9,
        "missing_reference_step": step,
        "guard_time": GUARD[corner],
        "gear_ratio": DESIGN_GEAR_RATIO,
    }


for corner in ENDS:
    path = Path(__file__).with_name(f"model_{corner}.json")
    path.write_text(json.dumps(case(corner), indent=2) + "\n")
    print(path)
