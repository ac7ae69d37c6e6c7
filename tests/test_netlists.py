"""Node names of the circuits"""

from pathlib import Path

import pytest

from lpf import spice

CIRCUITS = sorted((Path(__file__).resolve().parent.parent / "circuits").glob("*.sp"))


def test_port_and_inner_node_in_other_cases_are_found():
    text = (".subckt buffer IN OUT VDD VSS\n"
            "xfirst IN in_b VDD VSS inverter\n"
            "xsecond in_b in VDD VSS inverter ; drives the input back\n"
            ".ends buffer\n")
    assert spice.case_collisions(text) == [("buffer", ["IN", "in"])]


def test_comments_and_parameters_are_not_nodes():
    text = (".subckt stage A Y VDD VSS w=1u\n"
            "xn Y A VSS VSS sg13_lv_nmos w={w} l=0.13u ; y follows a\n"
            "xp Y A VDD VDD sg13_lv_pmos w=2u l=0.13u $ a and y again\n"
            "* the node y here is a comment\n"
            ".ends stage\n")
    assert spice.case_collisions(text) == []


# Check each circuit, since ngspice folds case and a node spelled like a port joins the port
@pytest.mark.parametrize("path", CIRCUITS, ids=[path.stem for path in CIRCUITS])
def test_circuit_spells_each_node_in_one_case(path):
    assert spice.case_collisions(path.read_text()) == []
