import os

import pytest

from modulophase import ngspice


def test_read_data_keeps_the_first_of_repeated_times(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a) v(b)\n0.0 0.0 1.0\n1e-9 0.5 1.5\n1e-9 0.6 1.6\n2e-9 1.0 2.0\n")
    data = ngspice.read_data(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert data["v(a)"] == pytest.approx([0.0, 0.5, 1.0])
    assert data["v(b)"] == pytest.approx([1.0, 1.5, 2.0])


def test_read_data_refuses_garbled_files(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("time v(a)\n0.0 0.0\n1e-9 oops\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_data(path)
    path.write_text("time v(a) v(b)\n0.0 0.0\n1e-9 0.5\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_data(path)
    path.write_text("")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_data(path)


LIBRARY = """
.subckt pair a b vcc vss
xq1 vcc a tail vss npn13G2 Nx=1 $ follower, vce below 1 v
xq2 vcc b tail vss npn13G2 Nx=1
+ le=0.9u
xr1 tail vss vss rppd w=1u l=2u
.ends pair
.subckt stage in vcc vss
* a comment with xq9 vcc in out vss npn13G2
xpair in in vcc vss pair
xbuffer out in vdd vss sg13g2_buf_1
.ends stage
"""


def test_npn_devices_walk_the_hierarchy():
    body = "xone in vcc 0 stage\nxtwo in vcc 0 pair\nxdirect vcc b e 0 npn13G2\n"
    assert sorted(ngspice.npn_devices(body, LIBRARY)) == sorted([
        "q.xone.xpair.xq1.qnpn13g2", "q.xone.xpair.xq2.qnpn13g2",
        "q.xtwo.xq1.qnpn13g2", "q.xtwo.xq2.qnpn13g2", "q.xdirect.qnpn13g2"])


def test_npn_devices_refuse_a_garbled_instance():
    with pytest.raises(ngspice.SimulationError):
        ngspice.npn_devices("xbroken w=1u\n", LIBRARY)


def test_read_vce_takes_the_largest_in_both_orders():
    devices = ["q.xa.qnpn13g2", "q.xb.qnpn13g2"]
    assert ngspice.read_vce("vce_0 = 1.2\nvce_1 = 1.7\n", devices, "one") == (1.7, devices[1])
    assert ngspice.read_vce("vce_0 = 1.7\nvce_1 = 1.2\n", devices, "two") == (1.7, devices[0])


def test_read_vce_refuses_a_missing_or_garbled_device():
    devices = ["q.xa.qnpn13g2", "q.xb.qnpn13g2"]
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_vce("vce_0 = 1.2\n", devices, "one")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_vce("vce_0 = 1.2\nvce_1 = oops\n", devices, "one")


def test_header_at_moves_the_temperature():
    text = "* tt\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n"
    moved = ngspice.header_at(text, -40)
    assert ".temp -40\n" in moved and ".temp 27" not in moved and ".param vdd=1.2" in moved


@pytest.mark.parametrize("text", ["* tt\n.param vdd=1.2\n", ".temp 27\n.temp 125\n"])
def test_header_at_refuses_a_header_without_one_temperature(text):
    with pytest.raises(ngspice.SimulationError):
        ngspice.header_at(text, 125)



def test_stepping_sets_charge_tolerance_and_ceiling():
    text = ngspice.stepping(0.3, 50e-12, 60e-9)
    assert text.split("\n") == [".option klu chgtol=1e-17 trtol=0.3", ".tran 5e-13 6.000000e-08 0 5e-11 uic"]
    assert not ngspice.stepping(1, 10e-12, 1e-9, uic=False).endswith("uic")


def test_stepping_names_the_solver():
    assert ngspice.stepping(0.3, 10e-12, 1e-9).startswith(".option klu ")
    assert ngspice.stepping(0.3, 10e-12, 1e-9, solver="sparse").startswith(".option sparse ")
    with pytest.raises(ValueError):
        ngspice.stepping(0.3, 10e-12, 1e-9, solver="spares")


@pytest.mark.parametrize("tolerance, ceiling, stop", [(0, 5e-12, 1e-9), (8, 5e-12, 1e-9), (1, 2e-9, 1e-9),
                                                      (1, 1e-13, 1e-9)])
def test_stepping_refuses_settings_out_of_range(tolerance, ceiling, stop):
    with pytest.raises(ValueError):
        ngspice.stepping(tolerance, ceiling, stop)


def test_bench_main_returns_what_main_returns():
    assert ngspice.bench_main("line", lambda: 7, []) == 7


@pytest.mark.parametrize("failure", [ValueError("no band fits"), ngspice.SimulationError("ngspice failed")])
def test_bench_main_prints_the_log_and_exits_one(failure, capsys):
    def main():
        raise failure
    with pytest.raises(SystemExit) as stop:
        ngspice.bench_main("cycles", main, ["deck a: 10 points", "deck b: 20 points"])
    assert stop.value.code == 1
    text = capsys.readouterr().err
    assert "deck a: 10 points\ndeck b: 20 points" in text
    assert f"cycles bench failed: {failure}" in text
    assert "bench_cpu_minutes = " in text


def test_bench_main_lets_other_errors_through():
    def main():
        raise KeyError("SIGNOFF_HEADER")
    with pytest.raises(KeyError):
        ngspice.bench_main("line", main, [])


def test_parallel_keeps_the_order_of_the_calls():
    import threading
    import time

    ngspice.allow(3)
    try:
        # the first call ends last, so its result must still come first
        started = []
        lock = threading.Lock()

        def call(value, pause):
            with lock:
                started.append(value)
            time.sleep(pause)
            return value * 10

        assert ngspice.parallel([lambda: call(1, 0.2), lambda: call(2, 0.0), lambda: call(3, 0.1)]) == [10, 20, 30]
        assert sorted(started) == [1, 2, 3]
    finally:
        ngspice.allow(1)


def test_parallel_raises_the_first_failure_in_call_order():
    ngspice.allow(2)
    try:
        ended = []

        def fails(message, pause):
            import time
            time.sleep(pause)
            ended.append(message)
            raise ValueError(message)

        # the second call fails first in time, the first call's failure is the one raised
        with pytest.raises(ValueError, match="first"):
            ngspice.parallel([lambda: fails("first", 0.2), lambda: fails("second", 0.0)])
        assert sorted(ended) == ["first", "second"]
    finally:
        ngspice.allow(1)


def test_parallel_runs_one_after_another_with_one_worker():
    order = []
    assert ngspice.parallel([lambda: order.append(1) or "a", lambda: order.append(2) or "b"]) == ["a", "b"]
    assert order == [1, 2]


def test_allow_refuses_no_workers():
    with pytest.raises(ValueError):
        ngspice.allow(0)


FAKE_NGSPICE = """#!/bin/sh
# counts its runs in $RUNS and writes a data file and a log as ngspice's batch mode would
echo run >> "$RUNS"
grep -q "fail here" deck.sp && { echo "Error: simulation aborted"; exit 1; }
printf 'time v(a)\\n0 1\\n1e-9 2\\n' > data.txt
echo "Transient timepoints = 7"
echo "Transient analysis time = 2.5"
"""


@pytest.fixture
def job(tmp_path, monkeypatch):
    """A signoff job's folder with a fake ngspice on the PATH; returns a function that points SIGNOFF_DIR at a
    run of a bench and writes that run's header and cells with its own comment line."""
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("RUNS", str(tmp_path / "runs.txt"))
    root = tmp_path / "build" / "signoff" / "modulophase"

    def point(bench, corner="tt", cells=".subckt cell a b\nr1 a b 1k\n.ends cell\n", seed=1):
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(f"* {corner}\n.lib /kit/cornerMOSlv.lib mos_{corner.split('_')[0]}\n"
                                             f".option seed={seed}\n.temp 27\n")
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n{cells}")
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
        monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
        return folder

    point.runs = lambda: len((tmp_path / "runs.txt").read_text().split()) if (tmp_path / "runs.txt").exists() else 0
    return point


def run_a(body="xcell a b cell\nva a 0 1\n"):
    return ngspice.run("shared", body, ["v(a)"], vce=False)


def test_a_second_run_of_the_same_deck_takes_the_first_runs_results(job):
    job("cycles")
    first = run_a()
    assert job.runs() == 1
    folder = job("settle")
    second = run_a()
    assert job.runs() == 1
    assert second["v(a)"] == pytest.approx(first["v(a)"])
    assert "spec/cycles/tt/shared" in (folder / "shared" / "shared.txt").read_text()
    assert ngspice.statistics("shared") == (7, 2.5)


def test_a_deck_on_other_cells_other_models_or_another_sample_runs_again(job):
    job("cycles")
    run_a()
    job("pump", cells=".subckt cell a b\nr1 a b 2k\n.ends cell\n")
    run_a()
    assert job.runs() == 2
    job("model", corner="ss")
    run_a()
    assert job.runs() == 3
    job("line", corner="tt_sample_1", seed=2)
    run_a()
    assert job.runs() == 4
    job("hold")
    run_a("xcell a b cell\nva a 0 2\n")
    assert job.runs() == 5


def test_a_failed_deck_leaves_nothing_to_share(job):
    job("cycles")
    with pytest.raises(ngspice.SimulationError):
        run_a("xcell a b cell\n* fail here\nva a 0 1\n")
    job("settle")
    with pytest.raises(ngspice.SimulationError):
        run_a("xcell a b cell\n* fail here\nva a 0 1\n")
    assert job.runs() == 2


def test_runs_outside_a_signoff_job_share_nothing(job, tmp_path, monkeypatch):
    folder = job("cycles")
    run_a()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "benches"))
    assert ngspice.shared_decks() is None
    run_a()
    assert job.runs() == 2
    assert (folder.parents[2] / "shared_decks").is_dir()


def test_deck_key_refuses_a_missing_include_from_the_job(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.deck_key(f'title\n.include "{tmp_path}/gone.spice"\n', tmp_path)


def test_a_deck_that_another_run_is_simulating_waits_for_its_results(job, tmp_path, monkeypatch):
    script = tmp_path / "tools" / "ngspice"
    script.write_text(FAKE_NGSPICE.replace('echo run >> "$RUNS"', 'echo run >> "$RUNS"; sleep 0.5'))
    folders = [job("cycles"), job("settle")]

    def simulate(folder):
        ngspice._simulate(folder / "shared", "title\nva a 0 1\n.end\n", 1)
        return (folder / "shared" / "data.txt").read_text()

    for folder in folders:
        (folder / "shared").mkdir()
    monkeypatch.setenv("SIGNOFF_DIR", str(folders[0]))
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as pool:
        texts = list(pool.map(simulate, folders))
    assert job.runs() == 1
    assert texts[0] == texts[1]
    assert sum((folder / "shared" / "shared.txt").exists() for folder in folders) == 1


@pytest.mark.parametrize("name", ["loop", "loop_thermal", "cycles", "cycles_thermal"])
def test_the_whole_decks_keep_the_normal_priority(name):
    assert ngspice.command(name) == ["ngspice", "-b", "deck.sp"]


@pytest.mark.parametrize("name", ["loop_cap", "loop_start0", "cycles_runs", "line_search2", "settle", "restart"])
def test_every_other_deck_runs_niced(name):
    assert ngspice.command(name) == ["nice", "-n", "10", "ngspice", "-b", "deck.sp"]
