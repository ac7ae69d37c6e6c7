"""Trim search of the master, shared by the matching and model benches, against a known tuning law"""

import importlib.util
from pathlib import Path

import pytest

from lpf import measure

PATH = Path(__file__).resolve().parent.parent / "benches" / "matching.py"


@pytest.fixture
def bench(monkeypatch):
    spec = importlib.util.spec_from_file_location("matching_bench", PATH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return module


def master(monkeypatch, bench, law):
    calls = []

    def held(header, netlist, folder, code, vtune, stop):
        calls.append(vtune)
        return law(vtune), float("nan")

    monkeypatch.setattr(bench.whole, "held", held)
    return calls


def test_trim_finds_a_slow_master(monkeypatch, bench):
    calls = master(monkeypatch, bench, lambda vtune: 0.97e6 + 0.7e6 * (vtune - 0.6) + 0.2e6 * (vtune - 0.6) ** 2)
    vtune, frequency = bench.whole.trim("h", "n", "f", 6)
    assert frequency == pytest.approx(1e6, rel=bench.whole.TRIM_TOLERANCE)
    assert vtune > 0.6
    assert len(calls) <= 4


def test_trim_finds_a_fast_master(monkeypatch, bench):
    master(monkeypatch, bench, lambda vtune: 1.04e6 + 1.1e6 * (vtune - 0.6))
    vtune, frequency = bench.whole.trim("h", "n", "f", 6)
    assert frequency == pytest.approx(1e6, rel=bench.whole.TRIM_TOLERANCE)
    assert vtune == pytest.approx(0.6 - 0.04 / 1.1, abs=2e-3)


def test_trim_fails_when_vtune_does_nothing(monkeypatch, bench):
    master(monkeypatch, bench, lambda vtune: 0.8e6)
    with pytest.raises(measure.MeasureError):
        bench.whole.trim("h", "n", "f", 6)


def test_trim_fails_beyond_the_tuning_range(monkeypatch, bench):
    master(monkeypatch, bench, lambda vtune: 0.75e6 + 0.2e6 * (vtune - 0.6))
    with pytest.raises(measure.MeasureError, match="outside the tuning range"):
        bench.whole.trim("h", "n", "f", 6)


def test_trim_follows_a_falling_law(monkeypatch, bench):
    master(monkeypatch, bench, lambda vtune: 1.02e6 - 0.8e6 * (vtune - 0.6))
    vtune, frequency = bench.whole.trim("h", "n", "f", 6)
    assert vtune == pytest.approx(0.625, abs=2e-3)


def test_trim_starts_from_a_predicted_frequency(monkeypatch, bench):
    calls = master(monkeypatch, bench, lambda vtune: 1.03e6 + 0.9e6 * (vtune - 0.6))
    vtune, frequency = bench.whole.trim("h", "n", "f", 5, predicted=1.027e6)
    assert frequency == pytest.approx(1e6, rel=bench.whole.TRIM_TOLERANCE)
    assert calls[0] == pytest.approx(0.6 - 0.027e6 / bench.whole.TRIM_KVCO)
    assert len(calls) == 2


def test_trim_steps_the_right_way_from_a_wrong_prediction(monkeypatch, bench):
    calls = master(monkeypatch, bench, lambda vtune: 0.98e6 + 0.786e6 * (vtune - 0.6))
    vtune, frequency = bench.whole.trim("h", "n", "f", 0, predicted=0.995e6)
    assert frequency == pytest.approx(1e6, rel=bench.whole.TRIM_TOLERANCE)
    assert calls[1] > calls[0]
    assert len(calls) <= 3


def test_trim_ends_only_on_a_held_transient(monkeypatch, bench):
    calls = master(monkeypatch, bench, lambda vtune: 1.01e6 + 1.0e6 * (vtune - 0.6))
    vtune, frequency = bench.whole.trim("h", "n", "f", 5, predicted=1e6)
    assert calls[0] == pytest.approx(0.6)
    assert frequency == pytest.approx(1e6, rel=bench.whole.TRIM_TOLERANCE)
    assert len(calls) >= 2
