import numpy as np
import pytest

from modulophase import thermal

DEVICES = ["q.xdut.xline.xcell3.xq20.qnpn13g2", "q.xdut.xcounter.xq1.qnpn13g2"]
LOG = """
 VBIC models (Vertical Bipolar Inter-Company Model)
      model xdut.xline.xcell3.xq20:npn13g2_nx_vbic

        rth               11351.2

 VBIC models (Vertical Bipolar Inter-Company Model)
      model xdut.xcounter.xq1:npn13g2_nx_vbic

        rth               6083.38
"""


def test_thermal_nodes_from_device_names():
    assert thermal.thermal_nodes(DEVICES) == ["xdut.xline.xcell3.xq20.t", "xdut.xcounter.xq1.t"]


@pytest.mark.parametrize("devices", [[], ["q.xdut.xq1.qnpn13g2v"], ["xdut.xq1.t"]])
def test_thermal_nodes_refuse_other_names(devices):
    with pytest.raises(ValueError):
        thermal.thermal_nodes(devices)


def test_hold_lines_hold_each_node_at_its_target_until_release():
    text = thermal.hold_lines(["a.t", "b.t"], [0.5, 1.25], release=33e-9)
    assert "pwl(0 1 3.300000e-08 1 3.305000e-08 0)" in text
    assert "bthermal0 a.t 0 i=0.1*(v(a.t)-0.50000)*v(thermal_hold)" in text
    assert "bthermal1 b.t 0 i=0.1*(v(b.t)-1.25000)*v(thermal_hold)" in text
    assert "vthermal_hold thermal_hold 0 1" in thermal.hold_lines(["a.t"], [0.0])


@pytest.mark.parametrize("nodes, targets", [(["a.t"], [1.0, 2.0]), ([], []), (["a.t"], [float("nan")])])
def test_hold_lines_refuse_bad_targets(nodes, targets):
    with pytest.raises(ValueError):
        thermal.hold_lines(nodes, targets)


def test_read_rth_in_command_order():
    assert thermal.read_rth(LOG, DEVICES) == pytest.approx([11351.2, 6083.38])
    # showmod cuts a long name
    cut = LOG.replace("xdut.xline.xcell3.xq20:npn13g2_nx_vbic", "xdut.xline.xcell3.xq2")
    assert thermal.read_rth(cut, DEVICES) == pytest.approx([11351.2, 6083.38])


@pytest.mark.parametrize("log", [LOG.split("VBIC models")[0] + LOG.split("VBIC models")[1], "",
                                 LOG.replace("6083.38", "6083.3x"), LOG.replace("6083.38", "0"),
                                 LOG.replace("xcounter", "xselector")])
def test_read_rth_missing_garbled_swapped_or_off_fails(log):
    with pytest.raises(ValueError):
        thermal.read_rth(log, DEVICES)
    with pytest.raises(ValueError):
        thermal.read_rth(LOG, DEVICES[::-1])


def test_running_rise_from_the_hold_current():
    # a device of 0.46 mW held at zero rises by rth times its power; held at 2 K, the hold takes its power
    # less the 2 K / rth that rth already drains
    assert thermal.running_rise([0.0], [1e4], [0.46e-3]) == pytest.approx([4.6])
    assert thermal.running_rise([2.0], [1e4], [0.46e-3 - 2.0 / 1e4]) == pytest.approx([4.6])
    assert thermal.running_rise([0.0, 0.0], [1e4, 2e4], [1e-4, 1e-4]) == pytest.approx([1.0, 2.0])


@pytest.mark.parametrize("held, rth, power", [([0.0], [0.0], [1e-4]), ([0.0], [1e4], [float("nan")]),
                                              ([0.0, 0.0], [1e4], [1e-4])])
def test_running_rise_refuses_bad_inputs(held, rth, power):
    with pytest.raises(ValueError):
        thermal.running_rise(held, rth, power)
