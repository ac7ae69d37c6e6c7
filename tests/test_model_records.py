"""Long records of the model: spreads, sigmas and the document's markers"""

import numpy as np
import pytest

from model import filter as equations
from model import records
from tests.test_model import ideal


def test_spread_in_both_orders():
    rising = records.spread([950e3, 1000e3, 1050e3])
    falling = records.spread([1050e3, 1000e3, 950e3])
    assert rising == falling
    assert rising[:3] == (950e3, 1050e3, 1000e3)
    assert rising[3] == pytest.approx(50e3)


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_spread_refuses_an_empty_or_broken_record(values):
    with pytest.raises(equations.ModelError):
        records.spread(values)


def test_gm_sigma_splits_between_resistor_and_pair():
    p = ideal()
    devices = {"resistor_ohm": 0.25 / p.gm, "pair_gm_us": 100.0, "pair_id_ua": 10.0, "tail_gm_us": 100.0,
               "tail_id_ua": 10.0}
    sigma = records.gm_sigma(p, devices)
    assert 0 < sigma < 0.01

    # A four times larger cell has half the sigma
    assert records.gm_sigma(p, devices, 4.0) == pytest.approx(sigma / 2, rel=0.05)
    with pytest.raises(equations.ModelError):
        records.gm_sigma(p, devices | {"resistor_ohm": 2 / p.gm})


def test_c_sigma_of_a_lone_capacitor_follows_its_area():
    bank = equations.Bank(c_unit=1e-12, r_on=1.0, g_off=0.0, c_off=0.0)
    p = equations.Parameters(
        gm=1e-4, gm_pole_hz=1e15, unit=ideal().unit, low_q=ideal().low_q, high_q=ideal().high_q, bank=bank,
        g_fixed=0.0, c_fixed=2 * records.FLOAT_C + records.FLOOR_C, code=0, c_output_cut=0.0)
    float_area = records.FLOAT_C / records.CMIM_DENSITY * 1e12
    floor_area = records.FLOOR_C / records.CMIM_DENSITY * 1e12
    expected = np.sqrt(2 * (records.FLOAT_C * 0.01 / np.sqrt(float_area)) ** 2
                       + 2 * (0.5 * records.FLOOR_C * 0.01 / np.sqrt(floor_area)) ** 2) / p.c_fixed
    assert records.c_sigma(p, 0) == pytest.approx(expected, rel=1e-6)


def test_document_without_markers_fails():
    with pytest.raises(equations.ModelError):
        records.replace_section("# Model\n", "figures")
    text = records.replace_section(f"a\n{records.START}\nold\n{records.END}\nb\n", "new")
    assert "new" in text and "old" not in text


def test_thd_of_a_linear_cell_is_low_and_grows_with_a_cubic():
    p = ideal()
    voltage = np.linspace(-0.6, 0.6, 1201)
    linear = records.harmonic_response(p, voltage, p.gm * voltage, 0.1)
    cubic = records.harmonic_response(p, voltage, p.gm * (voltage - 3 * voltage ** 3), 0.1)
    quiet = records.measure.harmonic_distortion(linear[0], linear[1], 100e3, 4)
    loud = records.measure.harmonic_distortion(cubic[0], cubic[1], 100e3, 4)
    assert quiet < -80
    assert -60 < loud < -20
