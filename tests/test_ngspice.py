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
