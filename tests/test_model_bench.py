"""Bench model against a missing or garbled block deck output"""

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
CASES = Path(__file__).resolve().parent / "cases" / "model"


@pytest.fixture
def bench(monkeypatch, tmp_path):
    spec = importlib.util.spec_from_file_location("model_bench", PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setattr(module.spice, "environment", lambda: (tmp_path / "h", tmp_path / "n", tmp_path))
    monkeypatch.setattr(module.spice, "deck", lambda template, name, *rest: tmp_path / f"{name}.sp")
    monkeypatch.setattr(module.spice, "schematic_start", lambda deck, netlist: deck)
    monkeypatch.setattr(module.whole, "trim", lambda *rest: (0.6, 1e6))
    monkeypatch.setattr(module.whole, "small_signal", lambda *rest: {"cutoff_hz": 1e6, "dc_gain_db": 0.0, "noise_uv": 1.0})
    return module


def simulate(monkeypatch, bench, run):
    """Stand in for ngspice in both the master deck's run and the block decks' run_solved."""
    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.spice, "run_solved", run)


def figures(vtune=0.6):
    values = {"vtune_op": vtune, "vtune_end": vtune, "master_hz": 0.9e6, "master_amplitude_mvpp": 150.0,
              "master_drift_pct": 0.1, "master_cm1_mv": 10.0, "master_cm2_mv": 10.0, "resistor_ohm": 4800.0, "pair_gm_us": 140.0,
              "pair_id_ua": 16.0, "tail_gm_us": 230.0, "tail_id_ua": 16.0}
    return values | {f"node{node}_cm_mv": 10.0 for node in range(1, 5)}


def test_missing_block_output_fails(monkeypatch, bench, capsys):
    simulate(monkeypatch, bench, lambda deck, minutes: figures())
    assert bench.main() == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_block_output_fails(monkeypatch, bench, tmp_path, capsys):
    def run(deck, minutes):
        if deck.name.startswith("blocks"):
            (tmp_path / "blocks_ac.txt").write_text((CASES / "blocks_ac_word.txt").read_text())
        return figures()
    simulate(monkeypatch, bench, run)
    assert bench.main() == 1
    assert "error" in capsys.readouterr().err


def test_failed_simulation_fails(monkeypatch, bench):
    def run(deck, minutes):
        raise bench.spice.OperatingPointError("master_untuned.sp: the operating point failed")
    simulate(monkeypatch, bench, run)
    assert bench.main() == 1


def test_vtune_off_its_hold_fails(monkeypatch, bench, capsys):
    simulate(monkeypatch, bench, lambda deck, minutes: figures(vtune=0.59))
    assert bench.main() == 1
    assert "from its hold" in capsys.readouterr().err


def test_a_drifting_master_fails(monkeypatch, bench, capsys):
    simulate(monkeypatch, bench, lambda deck, minutes: figures() | {"master_drift_pct": -3.0})
    assert bench.main() == 1
    assert "drifts" in capsys.readouterr().err


def test_missing_temperature_fails(monkeypatch, bench, capsys):
    monkeypatch.delenv("SIGNOFF_TEMP")
    simulate(monkeypatch, bench, lambda deck, minutes: figures())
    assert bench.main() == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
