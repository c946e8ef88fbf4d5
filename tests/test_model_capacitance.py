import pytest

from modulophase import model
from test_model import GAIN, PERIOD, mapping, parameters

BY_BAND = [2.5e-12, 5e-12, 7.5e-12, 10e-12]


@pytest.mark.parametrize("capacitance", [BY_BAND, BY_BAND[::-1]])
def test_loop_gain_takes_the_band_capacitance(capacitance):
    found = parameters(capacitance=capacitance)
    for band in range(4):
        assert model.loop_gain(found, band) == pytest.approx(GAIN * 50e-6 / capacitance[band], rel=1e-9)


def test_one_figure_serves_every_band():
    found = parameters(capacitance=5e-12)
    assert [found.capacitance_of(band) for band in range(4)] == [5e-12] * 4
    assert model.loop_gain(found, 0) == model.loop_gain(found, 3)


@pytest.mark.parametrize("band", [0, 3])
def test_step_response_corrects_beta_of_its_band(band):
    found = parameters(capacitance=BY_BAND)
    errors = model.step_response(found, 40e-12, 6, band=band)
    beta = GAIN * 50e-6 / BY_BAND[band]
    assert 1 - errors[1] / errors[0] == pytest.approx(beta, rel=1e-9)


def test_period_step_moves_vc_on_the_band_capacitance():
    found = parameters(capacitance=BY_BAND)
    slow = model.period_step(found, 3, 40e-12, 4)
    fast = model.period_step(found, 0, 40e-12, 4)
    # band 0's quarter of the capacitance removes four times the error in the first period
    assert (slow[0] - slow[1]) * 4 == pytest.approx(fast[0] - fast[1], rel=1e-9)


def test_missing_reference_charge_is_the_step_on_band_zero():
    found = parameters(capacitance=BY_BAND)
    loop = model.Loop(found, vc=found.bands[1].solve(PERIOD), band=1)
    for _ in range(4):
        loop.period(1, False, False, True, False)
    before = loop.vc
    for _ in range(3):
        loop.period(1, False, False, True, False, reference=False)
    # the pump bench's step, 55 mV on band 0's 2.5 pF, is half as much on band 1's 5 pF
    assert loop.vc - before == pytest.approx(0.055 * BY_BAND[0] / BY_BAND[1], abs=0.5e-3)


def test_capacitance_by_band_round_trips():
    found = parameters(capacitance=BY_BAND)
    again = model.Parameters.from_mapping(found.to_mapping())
    assert again.to_mapping() == found.to_mapping()
    assert again.to_mapping()["capacitance"] == BY_BAND


@pytest.mark.parametrize("capacitance", [BY_BAND[:3], BY_BAND + [5e-12], [2.5e-12, -5e-12, 7.5e-12, 10e-12],
                                         [2.5e-12, 0.0, 7.5e-12, 10e-12], [2.5e-12, "5p", 7.5e-12, 10e-12],
                                         [2.5e-12, None, 7.5e-12, 10e-12], [], "5p"])
def test_garbled_capacitance_by_band_fails(capacitance):
    with pytest.raises(ValueError):
        model.Parameters.from_mapping(mapping(capacitance=capacitance))


@pytest.mark.parametrize("band", [-1, 4, True])
def test_capacitance_of_refuses_other_bands(band):
    with pytest.raises(ValueError):
        parameters(capacitance=BY_BAND).capacitance_of(band)
