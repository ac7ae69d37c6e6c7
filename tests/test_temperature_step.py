"""Trim steps and page sections of the temperature step"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

CROSSINGS = Path(__file__).resolve().parent.parent / "crossings"


def load(name):
    spec = importlib.util.spec_from_file_location(f"crossings_{name}", CROSSINGS / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def bench():
    return load("temperature_bench")


@pytest.fixture(scope="module")
def step():
    return load("temperature_step")


def test_code_is_read_from_the_line_levels(bench):
    figures = {"code0": 1.2, "code1": 0.0, "code2": 1.19, "code3": 0.01}
    assert bench.code_from(figures, 1.2) == 5


def test_first_step_follows_the_nominal_kvco(bench):
    vtune = bench.next_vtune([(0.6, 0.913e6)], [], 1e6, 0.87e6, 0.1, 1.1)
    assert vtune == pytest.approx(0.7)


def test_secant_finds_a_linear_master(bench):
    law = lambda vtune: 0.6e6 + 0.5e6 * vtune
    points = [(0.6, law(0.6)), (0.7, law(0.7))]
    assert bench.next_vtune(points, [], 1e6, 0.87e6, 0.1, 1.1) == pytest.approx(0.8)


def test_step_is_held_at_the_probe_bound(bench):
    points = [(0.6, 0.5e6), (0.8, 0.55e6)]
    assert bench.next_vtune(points, [], 1e6, 0.87e6, 0.1, 1.1) == pytest.approx(1.1)


def test_step_past_a_bound_already_tried_stalls(bench):
    points = [(0.8, 0.55e6), (1.1, 0.6e6)]
    assert bench.next_vtune(points, [], 1e6, 0.87e6, 0.1, 1.1) is None


def test_step_past_a_dead_master_goes_halfway(bench):
    points = [(0.6, 0.71e6)]
    assert bench.next_vtune(points, [0.93], 1e6, 0.87e6, 0.1, 1.1) == pytest.approx(0.765)


def test_step_below_a_dead_master_goes_halfway(bench):
    points = [(0.6, 1.5e6)]
    assert bench.next_vtune(points, [0.2], 1e6, 0.87e6, 0.1, 1.1) == pytest.approx(0.4)


def test_flat_master_stalls(bench):
    assert bench.next_vtune([(0.6, 0.7e6), (0.8, 0.7e6)], [], 1e6, 0.87e6, 0.1, 1.1) is None


def test_a_point_against_the_slope_does_not_tune(bench):
    points = [(0.6, 0.71e6), (0.77, 0.79e6), (0.85, 0.83e6)]
    assert bench.tunes(points, 0.81, 0.81e6)
    assert not bench.tunes(points, 0.89, 0.56e6)
    assert not bench.tunes(points, 0.7, 0.8e6)


def test_range_margin_is_negative_outside(bench):
    assert bench.range_margin(0.6, 0.25, 0.95) == pytest.approx(0.35)
    assert bench.range_margin(1.0, 0.25, 0.95) == pytest.approx(-0.05)
    assert bench.range_margin(0.2, 0.25, 0.95) == pytest.approx(-0.05)


def test_figures_keep_nan_and_skip_words(step):
    figures = step.figures_of(["code = 11", "vtune_needed = nan", "trim: code 11, vtune 0.6 V", "x = word"])
    assert figures["code"] == 11
    assert math.isnan(figures["vtune_needed"])
    assert "x" not in figures and "trim" not in figures


def test_section_is_appended_then_replaced(step):
    page = "# Crossings\n\n## ss_cold_high\n\ntext\n"
    first = step.replace_section(page, "## Temperature", "## Temperature\n\nfirst\n")
    assert first.endswith("## Temperature\n\nfirst\n")
    assert first.startswith(page)
    second = step.replace_section(first, "## Temperature", "## Temperature\n\nsecond\n")
    assert "first" not in second and second.endswith("second\n")
    assert second.count("## Temperature") == 1


def test_section_before_another_keeps_the_rest(step):
    page = "# Crossings\n\n## Temperature\n\nold\n\n## ff_hot_low\n\nkept\n"
    page = step.replace_section(page, "## Temperature", "## Temperature\n\nnew\n")
    assert page == "# Crossings\n\n## Temperature\n\nnew\n\n## ff_hot_low\n\nkept\n"


def test_kept_section_is_carried_over(step):
    page = "# Crossings\n\n## a\n\nx\n\n## Temperature\n\ny\n"
    assert step.kept_section(page, "## Temperature") == "## Temperature\n\ny\n"
    assert step.kept_section("# Crossings\n", "## Temperature") == ""


def test_vtune_is_placed_against_the_range(step):
    base = {"range_low": 0.25, "range_high": 0.95}
    assert step.against_range(base | {"vtune_needed": 0.6, "range_margin_mv": 350}).startswith("inside, 350 mV")
    assert step.against_range(base | {"vtune_needed": 1.1, "range_margin_mv": -150}) == "outside, 150 mV above the range"
    assert step.against_range(base | {"vtune_needed": math.nan, "range_margin_mv": math.nan}) == "no estimate"
    unreachable = base | {"vtune_needed": math.nan, "range_margin_mv": math.nan, "reachable": 0}
    assert step.against_range(unreachable).startswith("outside, no VTUNE")


def search_lines(stop):
    time = np.arange(0, stop, 1e-7)
    done = np.where(time > 50e-6, 1.2, 0.0)
    fault = np.zeros_like(time)
    bits = [np.where(time > 50e-6, level, 1.2) for level in (1.2, 0.0, 1.2, 1.2)]
    return time, [done, fault, *bits]


def test_code_is_read_after_done_from_a_stopped_run(bench):
    time, lines = search_lines(61.5e-6)
    code, rise, fault = bench.code_after_done(time, lines, 1.2)
    assert code == 13
    assert rise == pytest.approx(50e-6, abs=2e-7)
    assert fault == 0


def test_no_code_before_done_has_held(bench):
    time, lines = search_lines(50.5e-6)
    assert bench.code_after_done(time, lines, 1.2) is None
    time, lines = search_lines(40e-6)
    assert bench.code_after_done(time, lines, 1.2) is None


def test_crossing_sentences_name_the_miss(step):
    base = {"range_low": 0.25, "range_high": 0.95, "master_error_pct": -29.9}
    dead = base | {"reachable": 0, "trim_converged": 0, "master_khz": 700.9, "vtune": 0.857}
    assert "no VTUNE puts the master at 1 MHz" in step.crossing_sentence("At 125 C", dead)
    low = base | {"reachable": 1, "trim_converged": 0, "master_khz": 1120.3, "vtune": 0.1, "master_error_pct": 12.0}
    assert "150 mV beyond the range" in step.crossing_sentence("At -40 C", low)
    found = base | {"reachable": 1, "trim_converged": 1, "master_khz": 1000.5, "vtune": 0.577,
                    "vtune_needed": 0.577, "range_margin_mv": 327}
    assert "needs VTUNE at 0.577 V, inside" in step.crossing_sentence("At 125 C", found)
