"""Subcircuit copies with a loop broken"""

from pathlib import Path

import pytest

from lpf import netlist
from lpf.spice import SimulationError

STAGE = """* stage
.subckt stage IN OUT CTRL VDD VSS gain=1
XA IN OUT CTRL VDD VSS amplifier scale={gain} ; forward cell
XS OUT VREF CTRL VDD VSS sense
XW OUT VSS cparasitic c=10f
.ends stage
"""

CHAIN = """.subckt chain A B VDD VSS
XFIRST A M VDD VSS stage gain=2
XSECOND M B VDD VSS stage
.ends chain
"""


def test_pins_leave_their_nets_through_the_break():
    text = netlist.break_loop(STAGE, "stage", "XS", pins=(0, 2))
    lines = text.splitlines()
    assert lines[0] == ".subckt stage_break IN OUT CTRL VDD VSS TEST gain=1"
    assert "XS SENSE1 VREF SENSE2 VDD VSS sense" in lines
    assert f"LBREAK1 OUT SENSE1 {netlist.BREAK_HENRY}" in lines
    assert f"CBREAK1 TEST SENSE1 {netlist.BREAK_FARAD}" in lines
    assert f"LBREAK2 CTRL SENSE2 {netlist.BREAK_HENRY}" in lines
    assert lines[-1] == ".ends stage_break"


def test_other_instances_are_kept():
    text = netlist.break_loop(STAGE, "stage", "XS", pins=(0,))
    assert "XA IN OUT CTRL VDD VSS amplifier scale={gain} ; forward cell" in text
    assert "XW OUT VSS cparasitic c=10f" in text


def test_test_port_is_passed_down_to_the_broken_child():
    text = netlist.break_loop(CHAIN, "chain", "XSECOND")
    assert text.splitlines()[0] == ".subckt chain_break A B VDD VSS TEST"
    assert "XSECOND M B VDD VSS TEST stage_break" in text
    assert "XFIRST A M VDD VSS stage gain=2" in text


def test_instance_with_its_settings_is_passed_down():
    text = netlist.break_loop(CHAIN, "chain", "xfirst")
    assert "xfirst A M VDD VSS TEST stage_break gain=2" in text.replace("XFIRST", "xfirst")


def test_missing_subcircuit_fails():
    with pytest.raises(SimulationError):
        netlist.break_loop(STAGE, "stages", "XS", pins=(0,))


def test_missing_instance_fails():
    with pytest.raises(SimulationError):
        netlist.break_loop(STAGE, "stage", "XT", pins=(0,))


def test_pin_beyond_the_nodes_fails():
    with pytest.raises(SimulationError):
        netlist.break_loop(STAGE, "stage", "XS", pins=(0, 5))


def test_continued_instance_fails():
    text = STAGE.replace("XS OUT VREF CTRL VDD VSS sense", "XS OUT VREF CTRL\n+ VDD VSS sense")
    with pytest.raises(SimulationError):
        netlist.break_loop(text, "stage", "XS", pins=(0,))


def test_subcircuit_with_a_test_port_fails():
    text = STAGE.replace(".subckt stage IN OUT", ".subckt stage TEST OUT")
    with pytest.raises(SimulationError):
        netlist.break_loop(text, "stage", "XS", pins=(0,))


# Break the project's own integrator and slave as the gm_cell bench does
def test_integrator_sense_inputs_are_broken():
    root = Path(__file__).resolve().parent.parent
    text = netlist.break_loop((root / "circuits/integrator.sp").read_text(), "integrator", "XF", pins=(0, 1))
    assert "XF SENSE1 SENSE2 VCM CMC IBIAS VDD VSS gm_cmfb" in text
    assert f"LBREAK1 OUTP SENSE1 {netlist.BREAK_HENRY}" in text
    assert f"LBREAK2 OUTN SENSE2 {netlist.BREAK_HENRY}" in text
    slave = netlist.break_loop((root / "circuits/slave.sp").read_text(), "slave", "XI3")
    assert " TEST integrator_break" in slave
