"""Joining of the extracted core's fingers, resistor segments and capacitances"""

import importlib.util
from pathlib import Path

import pytest

PATH = Path(__file__).resolve().parent.parent / "layout" / "reduce.py"
spec = importlib.util.spec_from_file_location("reduce", PATH)
reduce = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reduce)


def finger(drain, source, width=1e-6, area=1e-12):
    return [drain, "g", source, "VSS", "sg13_lv_nmos",
            {"w": width, "l": 1e-6, "ad": area, "as": area, "pd": 4e-6, "ps": 4e-6}]


def segment(first, second, length=100e-6, width=0.5e-6):
    return [first, second, "VSS", {"w": width, "l": length}]


# Numbers

def test_number_reads_scale_suffixes():
    assert reduce.number("2.5u") == pytest.approx(2.5e-6)
    assert reduce.number("1.456e-17") == pytest.approx(1.456e-17)
    assert reduce.number("3meg") == pytest.approx(3e6)


def test_number_refuses_garbled_text():
    with pytest.raises(ValueError):
        reduce.number("1.2.3x")


# Fingers

def test_fingers_with_swapped_diffusions_join():
    merged = reduce.merge_fingers([finger("a", "b", 2e-6), finger("b", "a", 3e-6)])
    assert len(merged) == 1
    values = merged[0][5]
    assert values["w"] == pytest.approx(5e-6)
    assert values["ng"] == 2
    assert values["ad"] == pytest.approx(2e-12)


def test_fingers_on_other_nets_stay_apart():
    merged = reduce.merge_fingers([finger("a", "b"), finger("a", "c")])
    assert len(merged) == 2


# Resistor segments

def test_series_segments_join_and_inner_nodes_move_to_the_nearer_end():
    chains, moved = reduce.merge_series([segment("n1", "n2"), segment("n3", "n2"), segment("n3", "end", 50e-6)],
                                        kept={"start", "end"})
    assert len(chains) == 1
    first, second, _, values = chains[0]
    assert {first, second} == {"n1", "end"}
    assert values["l"] == pytest.approx(250e-6)
    assert moved == {"n2": first, "n3": second}


def test_a_node_that_a_device_touches_ends_a_chain():
    chains, moved = reduce.merge_series([segment("a", "tap"), segment("tap", "b")], kept={"tap"})
    assert len(chains) == 2
    assert moved == {}


def test_segments_of_different_widths_refuse_to_join():
    with pytest.raises(ValueError):
        reduce.merge_series([segment("a", "n"), segment("n", "b", width=1e-6)], kept=set())


# Capacitances

def test_capacitances_between_the_same_nets_add_in_either_order():
    total = reduce.merge_capacitors([("a", "b", 1e-15), ("b", "a", 2e-15), ("n", "c", 4e-15)], moved={"n": "a"})
    assert total[("a", "b")] == pytest.approx(3e-15)
    assert total[("a", "c")] == pytest.approx(4e-15)


def test_a_capacitance_across_one_chain_is_dropped():
    total = reduce.merge_capacitors([("n1", "n2", 1e-15)], moved={"n1": "a", "n2": "a"})
    assert total == {}


# Nets of capacitance only

def test_a_floating_net_becomes_its_series_capacitances():
    total = reduce.eliminate_floating({("a", "f"): 2e-15, ("f", "VSS"): 2e-15}, ["f"])
    assert total == {("VSS", "a"): pytest.approx(1e-15)}


def test_a_floating_net_joins_each_pair_of_its_neighbours():
    total = reduce.eliminate_floating({("a", "f"): 1e-15, ("b", "f"): 1e-15, ("VSS", "f"): 2e-15}, ["f"])
    assert total[("a", "b")] == pytest.approx(0.25e-15)
    assert total[("VSS", "a")] == pytest.approx(0.5e-15)
    assert total[("VSS", "b")] == pytest.approx(0.5e-15)


def test_small_coupling_moves_to_ground_at_both_nets():
    total = reduce.ground_small({("a", "b"): 0.1e-15, ("a", "c"): 1e-15, ("VSS", "a"): 1e-15}, "VSS")
    assert total[("VSS", "a")] == pytest.approx(1.1e-15)
    assert total[("VSS", "b")] == pytest.approx(0.1e-15)
    assert total[("a", "c")] == pytest.approx(1e-15)
    assert ("a", "b") not in total
