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
