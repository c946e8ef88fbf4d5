import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OSDI = ["psp103", "psp103_nqs", "r3_cmc", "mosvar"]
KIT_CELLS = ["sg13g2_buf_1", "sg13g2_buf_4"]

# the crossings of the specification's ranges that the three sign-off corners leave out:
# mos, res, cap, hbt, dio, temperature, vdd, vcc, and the corner the benches take their window guesses from
CROSSINGS = {
    "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", -40, 1.14, 2.375, "ss"),
    "fast_hot_low_supply": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", 125, 1.14, 2.375, "ss"),
    "slow_passives_fast_devices": ("mos_ff", "res_wcs", "cap_wcs", "hbt_bcs", "dio_ff", 27, 1.2, 2.5, "ss"),
    "fast_passives_slow_devices": ("mos_ss", "res_bcs", "cap_bcs", "hbt_wcs", "dio_ss", 27, 1.2, 2.5, "ss"),
}

# each block's shortest bench: the pump bench holds the PFD, pump, converters and loop capacitor, the line
# bench the line, pulse former, lap counter, gates, vtoi, selector and output buffer
BENCHES = {
    "pump": (["pfd", "charge_pump", "cml2cmos", "loop_cap"], "benches/pump.py"),
    "line": (["line", "pulse_former", "lap_counter", "lap_gate", "vtoi", "cml2cmos", "pfd", "selector",
              "out_buffer"], "benches/line.py"),
}
LINE_CELLS = {"line": ["mux_cell", "delay_cell", "width_cell", "lap_gate", "line"]}


def header(crossing):
    mos, res, cap, hbt, dio, temperature, vdd, vcc, _ = CROSSINGS[crossing]
    return "\n".join([
        f"* {crossing}",
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerMOShv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerHBT.lib {hbt}",
        f".lib {MODELS}/cornerDIO.lib {dio}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {temperature}",
        f".param vdd={vdd}",
        f".param vcc={vcc}",
        ""])


def kit_cell(name):
    found = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends\b[^\n]*", STDCELL.read_text())
    if not found:
        raise SystemExit(f"crossings: {name} is not in {STDCELL}")
    return found[0]


def netlist(cells):
    parts = []
    for cell in cells:
        for part in LINE_CELLS.get(cell, [cell]):
            text = (ROOT / "spice" / f"{part}.spice").read_text()
            if text not in parts:
                parts.append(text)
    return "\n".join(parts + [kit_cell(name) for name in KIT_CELLS]) + "\n"


def run(job):
    crossing, bench = job
    cells, script = BENCHES[bench]
    folder = ROOT / "build" / "crossings" / crossing / bench
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(crossing))
    (folder / "cells.spice").write_text(netlist(cells))
    init = folder / "spiceinit"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(
        ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        + [f"osdi {KIT}/libs.tech/ngspice/osdi/{name}.osdi" for name in OSDI]) + "\n")
    _, _, _, _, _, _, vdd, vcc, corner = CROSSINGS[crossing]
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(init),
                       SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                       SIGNOFF_DIR=str(folder / "runs"), SIGNOFF_CORNER=corner, SIGNOFF_VDD=str(vdd),
                       SIGNOFF_VCC=str(vcc))
    done = subprocess.run([sys.executable, str(ROOT / script)], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    (folder / "bench.log").write_text(done.stdout + done.stderr)
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout))
    return crossing, bench, done.returncode, figures, done.stderr.strip().splitlines()[-1:] or [""]


def main():
    benches = sys.argv[1:] or list(BENCHES)
    unknown = set(benches) - set(BENCHES)
    if unknown:
        raise SystemExit(f"crossings: no bench {', '.join(sorted(unknown))}")
    jobs = [(crossing, bench) for bench in benches for crossing in CROSSINGS]
    workers = int(os.environ.get("CROSSINGS_WORKERS", "4"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run, jobs))
    lines = []
    failed = 0
    for crossing, bench, status, figures, last in results:
        state = "ran" if status == 0 else f"failed (exit {status}): {last[0]}"
        failed += status != 0
        lines.append(f"{bench} at {crossing}: {state}")
        lines += [f"    {name} = {value}" for name, value in figures.items()]
    report = "\n".join(lines) + "\n"
    (ROOT / "build" / "crossings" / "results.txt").write_text(report)
    print(report)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
