"""Model of the filter against cases with exact answers, and its fit against missing or garbled outputs"""

from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import filter as equations
from model import fit

CASES = Path(__file__).resolve().parent / "cases" / "model"
KT = equations.BOLTZMANN * 300.15
BUTTERWORTH_LOW = 2 * np.cos(np.pi / 8)
BUTTERWORTH_HIGH = 2 * np.cos(3 * np.pi / 8)


def ideal(c=8e-12, cutoff=1e6, noise=0.0):
    """A slave of ideal cells, Gm/C at the cutoff and the damping of a fourth-order Butterworth."""
    gm = 2 * np.pi * cutoff * c
    unit = equations.Cell(gm_ratio=1.0, go=0.0, co=0.0, ci=0.0, noise_white=noise * gm)
    low = replace(unit, gm_ratio=BUTTERWORTH_LOW, noise_white=noise * gm * BUTTERWORTH_LOW)
    high = replace(unit, gm_ratio=BUTTERWORTH_HIGH, noise_white=noise * gm * BUTTERWORTH_HIGH)
    bank = equations.Bank(c_unit=1e-30, r_on=1.0, g_off=0.0, c_off=0.0)
    return equations.Parameters(
        gm=gm, gm_pole_hz=1e15, unit=unit, low_q=low, high_q=high, bank=bank, g_fixed=0.0, c_fixed=c, code=0,
        c_output_cut=0.0, c_output_load=0.0, c_wire=0.0, source_resistance=0.0)


def test_butterworth_cutoff_and_gain_are_exact():
    p = ideal()
    assert equations.cutoff(p) == pytest.approx(1e6, rel=1e-5)
    assert equations.dc_gain_db(p) == pytest.approx(0.0, abs=1e-6)
    assert 20 * np.log10(abs(equations.response(p, [1e6])[0])) == pytest.approx(-3.0103, abs=1e-3)


def test_butterworth_follows_gm_over_c():
    assert equations.cutoff(ideal(c=4e-12, cutoff=2.5e6)) == pytest.approx(2.5e6, rel=1e-5)
    doubled = replace(ideal(), gm=2 * ideal().gm)
    assert equations.cutoff(doubled) == pytest.approx(2e6, rel=1e-5)


def test_swapped_damping_moves_the_cutoff():
    p = ideal()
    swapped = replace(p, low_q=p.high_q, high_q=p.low_q)

    # Swapping the sections' dampings leaves the same fourth-order denominator
    assert equations.cutoff(swapped) == pytest.approx(1e6, rel=1e-5)
    both_low = replace(p, high_q=p.low_q)
    assert equations.cutoff(both_low) < 0.8e6


@pytest.mark.parametrize("flipped", [1, 4])
def test_feedback_sign_matters(flipped):
    scale = [1.0] * len(equations.TRANSFERS)
    scale[flipped] = -1.0
    assert equations.cutoff(replace(ideal(), gm_scale=scale)) < 0.7e6


def test_source_resistor_noise_of_a_butterworth_is_exact():
    # The noise bandwidth of an n-th order Butterworth is fc (pi / 2n) / sin(pi / 2n)
    p = replace(ideal(), source_resistance=1e3)
    bandwidth = 1e6 * (np.pi / 8) / np.sin(np.pi / 8)
    expected = np.sqrt(4 * KT * 2e3 * bandwidth)
    assert equations.integrated_noise(p, 1.0, 1e9, points_per_decade=400) == pytest.approx(expected, rel=2e-3)


def test_noise_scales_with_kt_over_c():
    small = equations.integrated_noise(ideal(c=4e-12, noise=4 * KT), 1.0, 1e9, points_per_decade=200)
    large = equations.integrated_noise(ideal(c=8e-12, noise=4 * KT), 1.0, 1e9, points_per_decade=200)
    assert (small / large) ** 2 == pytest.approx(2.0, rel=1e-3)


def test_off_bank_switch_is_a_loss_above_g_over_c():
    # Bit 3 off: eight units of 1 pF in series with 3.2 uS, a loss that rises to half its full value at 64 kHz
    bank = equations.Bank(c_unit=1e-12, r_on=1e-9, g_off=0.4e-6, c_off=0.0)
    corner = 3.2e-6 / (2 * np.pi * 8e-12)
    assert corner == pytest.approx(63.66e3, rel=1e-4)

    # Take half a side, since the two sides' branches are in series
    assert bank.admittance(7, [corner])[0].real == pytest.approx(0.5 * 3.2e-6 / 2, rel=1e-6)
    assert bank.admittance(7, [corner / 10])[0].real == pytest.approx(0.01 / 1.01 * 3.2e-6 / 2, rel=1e-6)
    assert bank.admittance(7, [corner * 100])[0].real == pytest.approx(3.2e-6 / 2, rel=1e-3)


def test_on_bank_unit_is_a_first_order_rc():
    bank = equations.Bank(c_unit=1e-12, r_on=1e3, g_off=0.0, c_off=0.0)
    corner = 1 / (2 * np.pi * 1e3 * 1e-12)
    one = bank.admittance(1, [corner])[0] - bank.admittance(0, [corner])[0]

    # Take half a side, since the two sides' branches are in series
    assert one == pytest.approx(0.5 / (1e3 + 1 / (2j * np.pi * corner * 1e-12)), rel=1e-9)
    assert abs(one) == pytest.approx(0.5 * 2 * np.pi * corner * 1e-12 / np.sqrt(2), rel=1e-9)


def test_describing_function_of_a_cubic():
    voltage = np.linspace(-0.4, 0.4, 801)
    current = 50e-6 * (voltage - 2.0 * voltage ** 3)
    assert equations.describing_compression(0.1, voltage, current) == pytest.approx(1 - 0.75 * 2.0 * 0.01, rel=1e-3)
    with pytest.raises(equations.ModelError):
        equations.describing_compression(0.5, voltage, current)


def test_common_mode_lowers_the_cells_it_feeds():
    # A slave whose nodes sit where Gm is 2 % low runs 2 % slow, and its master, 2 % low, calibrates it back
    p = replace(ideal(), cm_slope=-1.0, node_cm=[0.02] * 4, master_cm=[0.02, 0.02])
    assert replace(p, node_cm=[0.0] * 4).common_mode(0.02) == pytest.approx(0.98)
    assert equations.cutoff(replace(p, master_cm=[0.0, 0.0])) == pytest.approx(0.98e6, rel=2e-3)
    assert equations.master_frequency(p) == pytest.approx(0.98e6, rel=1e-6)
    assert equations.cutoff(equations.calibrated(p, 1e6)) == pytest.approx(1e6, rel=2e-3)

    # Only the node that a cell takes counts, so a high output node alone leaves the input cell alone
    output_only = replace(p, node_cm=[0.0, 0.0, 0.0, 0.05])
    assert equations.cutoff(output_only) != pytest.approx(equations.cutoff(replace(p, node_cm=[0.0] * 4)), rel=1e-4)


def test_master_follows_gm_over_c_and_calibration_hits_the_target():
    p = ideal()
    assert equations.master_frequency(p) == pytest.approx(1e6, rel=1e-6)
    loaded = replace(p, c_limiter=8e-12)
    assert equations.master_frequency(loaded) == pytest.approx(0.5e6, rel=1e-6)
    assert equations.fit_limiter(p, 0.5e6) == pytest.approx(8e-12, rel=1e-6)
    assert equations.master_frequency(equations.calibrated(loaded, 1e6)) == pytest.approx(1e6, rel=1e-6)


def test_search_picks_the_code_of_the_slowest_fast_master():
    # A master at 1.6 MHz at code 0 that slows by 6 % a code unit
    def law(code):
        return 1.6e6 / (1 + 0.06 * code)
    code = equations.search(law)
    assert equations.edge_count(law(code)) <= 65.5 < equations.edge_count(law(code + 1))
    assert code == 10


def test_search_of_slow_and_fast_masters_both_ways():
    assert equations.search(lambda code: 0.9e6) == 0
    assert equations.search(lambda code: 1.2e6) == 15
    assert equations.search(lambda code: 1.2e6 if code < 4 else 0.9e6) == 3


def write_ac(path, frequency, vectors):
    columns = []
    for name in fit.AC_VECTORS:
        value = vectors[name]
        columns += [frequency, value.real, frequency, value.imag]
    np.savetxt(path, np.column_stack(columns))


def synthetic(folder, gm=50e-6, go=0.1e-6, co=50e-15, ci=20e-15):
    """Block deck outputs of known cells, bank and capacitors."""
    frequency = np.geomspace(1e3, 1e7, 81)
    s = 2j * np.pi * frequency
    output = go + s * co
    vectors = {}
    for suffix, ratio in (("u", 1.0), ("1", 1.8), ("2", 0.75)):
        vectors[f"ao{suffix}"] = ratio * gm / (ratio * output)
        vectors[f"al{suffix}"] = ratio * gm / (fit.LOAD_CONDUCTANCE + ratio * output)
        vectors[f"yi{suffix}"] = s * ci * ratio
    bank = equations.Bank(c_unit=1e-12, r_on=200.0, g_off=1e-9, c_off=25e-15)
    for name, code in (("yis", 6), ("yiz", 0), ("yif", 15)):
        vectors[name] = 1e-7 + s * 5e-12 + bank.admittance(code, frequency)
    vectors["yson"] = np.full_like(s, 1 / 200.0)
    vectors["ysoff"] = 1e-9 + s * 25e-15
    vectors["ycu"] = s * 1e-12
    vectors["ycf"] = s * 1.5e-12
    vectors["yco"] = s * 1.0e-12
    vectors["ycm2"] = s * 1.38e-12
    vectors["al20"] = 0.99 * gm / (fit.LOAD_CONDUCTANCE + output)
    vectors["al40"] = 0.97 * gm / (fit.LOAD_CONDUCTANCE + output)
    write_ac(folder / "blocks_ac.txt", frequency, vectors)
    noise_frequency = np.geomspace(10, 1e6, 101)
    for kind, name in fit.NOISE_FILES.items():
        current = np.sqrt(4e-24 + 2e-19 / noise_frequency)
        density = current / abs(fit.LOAD_CONDUCTANCE + go)
        np.savetxt(folder / name, np.column_stack([noise_frequency, density]))


def test_fit_recovers_known_blocks(tmp_path):
    synthetic(tmp_path)
    p, checks = fit.blocks(tmp_path, 6, 27)
    assert p.gm == pytest.approx(50e-6, rel=1e-9)
    assert p.unit.go == pytest.approx(0.1e-6, rel=1e-6)
    assert p.unit.co == pytest.approx(50e-15, rel=1e-6)
    assert p.unit.ci == pytest.approx(20e-15, rel=1e-6)
    assert p.low_q.gm_ratio == pytest.approx(1.8, rel=1e-9)
    assert p.high_q.gm_ratio == pytest.approx(0.75, rel=1e-9)
    assert p.bank.r_on == pytest.approx(200.0, rel=1e-9)
    assert p.bank.g_off == pytest.approx(1e-9, rel=1e-6)
    assert p.c_fixed == pytest.approx(5e-12, rel=1e-9)
    assert p.g_fixed == pytest.approx(1e-7, rel=1e-6)
    assert p.c_output_cut == pytest.approx(0.5e-12, rel=1e-9)
    assert p.c_master_cut == pytest.approx(0.12e-12, rel=1e-9)
    assert p.unit.noise_white == pytest.approx(4e-24, rel=1e-3)
    assert p.unit.noise_flicker == pytest.approx(2e-19, rel=1e-3)
    assert p.common_mode(0.0) == 1.0
    assert p.common_mode(0.02) == pytest.approx(0.99, rel=1e-9)
    assert p.common_mode(0.04) == pytest.approx(0.97, rel=1e-9)
    assert p.common_mode(-0.02) == pytest.approx(1 + 0.25 * 0.02 - 12.5 * 0.02 ** 2, rel=1e-9)
    assert abs(checks["bank_code0_error_pct"]) < 1e-6
    assert abs(checks["bank_code15_error_pct"]) < 1e-6


def test_fit_fails_on_a_missing_output(tmp_path):
    synthetic(tmp_path)
    (tmp_path / "noise_scale1.txt").unlink()
    with pytest.raises(fit.ModelError, match="missing"):
        fit.blocks(tmp_path, 6, 27)


@pytest.mark.parametrize("case", ["blocks_ac_short_row.txt", "blocks_ac_word.txt", "blocks_ac_nan.txt",
                                  "blocks_ac_columns.txt", "blocks_ac_empty.txt"])
def test_fit_fails_on_a_garbled_output(tmp_path, case):
    synthetic(tmp_path)
    (tmp_path / "blocks_ac.txt").write_text((CASES / case).read_text())
    with pytest.raises(fit.ModelError):
        fit.blocks(tmp_path, 6, 27)


def test_parameters_survive_saving_and_refuse_a_garbled_file(tmp_path):
    p = ideal()
    fit.save(p, tmp_path / "p.json", {"corner": "tt"})
    loaded, extra = fit.load(tmp_path / "p.json")
    assert loaded == p and extra == {"corner": "tt"}
    (tmp_path / "bad.json").write_text('{"gm": 1')
    with pytest.raises(fit.ModelError):
        fit.load(tmp_path / "bad.json")
    with pytest.raises(fit.ModelError, match="missing"):
        fit.load(tmp_path / "none.json")
