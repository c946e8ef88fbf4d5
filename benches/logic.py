import ast
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from modulophase import ngspice  # noqa: E402

RTL = ROOT / "rtl" / "dll_ctrl.sv"
RESET_TEST = ROOT / "benches" / "logic_reset.sv"
CASES = ROOT / "benches" / "logic_cases.py"
TIMEOUT = 1800


class BenchError(Exception):
    pass


def work_folder():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def case_names():
    """Names of the cocotb cases, read from the case module's decorators."""
    tree = ast.parse(CASES.read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef) and any(
                isinstance(decorator, ast.Call) and ast.unparse(decorator.func) == "cocotb.test"
                for decorator in node.decorator_list):
            names.append(node.name)
    return names


def reset_test(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    binary = folder / "reset.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary), str(RESET_TEST), str(RTL)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    (folder / "reset_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=TIMEOUT, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or len(found) != 1:
        raise BenchError(f"reset test gave no result (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    for line in run.stdout.splitlines():
        if line.startswith("reset test"):
            print(line, file=sys.stderr)
    return int(found[0])


def cocotb_cases(folder):
    from cocotb_tools.runner import get_runner

    build = folder / "cocotb"
    if build.exists():
        shutil.rmtree(build)
    results = build / "results.xml"
    figures = build / "figures.json"
    path = os.pathsep.join([str(ROOT), str(CASES.parent), os.environ.get("PYTHONPATH", "")])
    runner = get_runner("icarus")
    log = folder / "cocotb.log"
    try:
        runner.build(sources=[RTL], hdl_toplevel="dll_ctrl", build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "cocotb_build.log")
        runner.test(test_module=CASES.stem, hdl_toplevel="dll_ctrl", build_dir=build, test_dir=build,
                    results_xml=str(results), log_file=log,
                    extra_env={"PYTHONPATH": path, "LOGIC_FIGURES": str(figures), "COCOTB_RANDOM_SEED": "1"})
    except (Exception, SystemExit) as error:
        raise BenchError(f"cocotb did not run: {error!r}; see {log}") from error
    if not results.exists():
        raise BenchError(f"cocotb left no results; see {log}")
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = [child for child in case if child.tag in ("failure", "error")]
        outcome[case.get("name")] = [child.get("message") or child.text or child.tag for child in failed]
    missing = [name for name in case_names() if name not in outcome]
    if missing:
        raise BenchError(f"cases without a result: {', '.join(missing)}; see {log}")
    extra = json.loads(figures.read_text()) if figures.exists() else {}
    return outcome, extra


def main():
    folder = work_folder()
    try:
        unknown = reset_test(folder)
        outcome, extra = cocotb_cases(folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, failures in outcome.items():
        print(f"case {name}: {'failed' if failures else 'passed'}", file=sys.stderr)
        for failure in failures:
            print(f"    {failure}", file=sys.stderr)
    figures = {"unknown_outputs": unknown, "failures": sum(1 for failures in outcome.values() if failures),
               "cases": len(outcome)}
    figures |= extra
    figures |= ngspice.usage()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
