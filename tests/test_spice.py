"""Deck writing and figure reading for command benches"""

import pytest

from lpf import spice


def test_parameters_follow_the_template_defaults(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("Title line\n.param code0=0 tstop=70u\n.control\ntran 10n $&tstop\n.endc\n.end\n")
    path = spice.deck(template, "run", tmp_path, "/h.spice", "/n.spice", {"code0": 1, "tstop": "2.5e-05"})
    lines = path.read_text().splitlines()
    assert lines[0] == "Title line"
    assert lines[1:3] == ['.include "/h.spice"', '.include "/n.spice"']
    assert lines.index(".param code0=1") > lines.index(".param code0=0 tstop=70u")
    assert lines[-1] == ".end"


def test_template_without_end_fails(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text("Title line\n.param a=1\n")
    with pytest.raises(spice.SimulationError):
        spice.deck(template, "run", tmp_path, "h", "n")


def test_cosim_file_is_linked_into_the_run_folder(tmp_path):
    target = tmp_path / "Logic.vvp"
    target.write_text("")
    template = tmp_path / "template.sp"
    template.write_text(f'Title\n.model search d_cosim simulation="ivlng" sim_args=["{target}"]\n.end\n')
    folder = tmp_path / "run"
    folder.mkdir()
    text = spice.deck(template, "run", folder, "h", "n").read_text()
    assert 'sim_args=["./Logic.vvp"]' in text
    assert (folder / "Logic.vvp").resolve() == target


def test_figures_are_read_with_trailing_words():
    assert spice.FIGURE.match("idd_avg             =  -4.5e-04 from=  1.4e-04 to=  1.5e-04")[2] == "-4.5e-04"
    assert spice.FIGURE.match("code = 6")[2] == "6"
    assert spice.FIGURE.match("code = six") is None
    assert spice.FIGURE.match("vtune = 0.6.1") is None


def test_need_names_the_missing_figure():
    with pytest.raises(spice.SimulationError, match="lock_us"):
        spice.need({"idd_ma": 0.5}, "idd_ma", "lock_us")


def test_environment_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.environment()


def test_supply_must_be_a_number(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert spice.supply() == 1.2
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(spice.SimulationError):
        spice.supply()


def test_failed_operating_point_fails_the_run():
    output = "Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\nNote: Transient op started\n"
    with pytest.raises(spice.SimulationError, match="operating point failed"):
        spice.check(output, "held.sp", "held.log")


def test_recovered_operating_point_passes():
    output = "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    spice.check(output, "held.sp", "held.log")


def test_time_step_stop_fails_the_run():
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        spice.check("doAnalyses: TRAN:  Timestep too small; time = 3e-06", "lock.sp", "lock.log")


def test_failed_operating_point_is_its_own_error():
    with pytest.raises(spice.OperatingPointError):
        spice.check("Warning: source stepping failed\nNote: Transient op started\n", "deck.sp", "deck.log")


def test_solution_keeps_node_voltages_only(tmp_path):
    raw = tmp_path / "deck_op.raw"
    raw.write_text("Title: deck\nPlotname: Operating Point\nFlags: real\nNo. Variables: 4\nNo. Points: 1\n"
                   "Variables:\n\t0\tv(vtune)\tvoltage\n\t1\txdut.xbias.pd\tvoltage\n"
                   "\t2\tn.xdut.xm1.nsg13_lv_nmos#SI\tvoltage\n\t3\tvsupply#branch\tcurrent\n"
                   "Values:\n 0\t5.999e-01\n\t6.937e-01\n\t0.0\n\t-5.1e-04\n")
    assert spice.read_solution(raw) == {"vtune": 0.5999, "xdut.xbias.pd": 0.6937}


def test_short_solution_fails(tmp_path):
    raw = tmp_path / "deck_op.raw"
    raw.write_text("Variables:\n\t0\tv(a)\tvoltage\n\t1\tv(b)\tvoltage\nValues:\n 0\t1.0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_solution(raw)


def test_missing_cosim_file_fails_before_the_run(tmp_path):
    template = tmp_path / "template.sp"
    template.write_text(f'Title\n.model search d_cosim simulation="ivlng" sim_args=["{tmp_path}/absent.vvp"]\n.end\n')
    with pytest.raises(spice.SimulationError, match="not built"):
        spice.deck(template, "run", tmp_path, "h", "n")


def test_analysis_time_is_read_from_the_log(tmp_path):
    log = tmp_path / "lock.log"
    log.write_text("No. of Data Rows : 1125\nlock_end = 1.050000e-04\n\nTransient analysis time = 1043.25\n\n")
    assert spice.analysis_time(log) == 1043.25


def test_missing_or_garbled_analysis_time_fails(tmp_path):
    log = tmp_path / "lock.log"
    for text in ("lock_end = 1.05e-04\n", "Transient analysis time = fast\n",
                 "Transient analysis time = 12\nTransient analysis time = 13\n", "Transient analysis time = 0\n"):
        log.write_text(text)
        with pytest.raises(spice.SimulationError):
            spice.analysis_time(log)
    with pytest.raises(spice.SimulationError):
        spice.analysis_time(tmp_path / "absent.log")


def test_node_voltages_are_read_from_wrnodev(tmp_path):
    path = tmp_path / "end.ic"
    path.write_text("* Intermediate Transient Solution\n* Circuit: t\n.ic v(a) = 1.2\n.ic v(xdut.xcore.x1p) = 0.634512\n")
    assert spice.read_node_voltages(path) == {"a": 1.2, "xdut.xcore.x1p": 0.634512}


def test_missing_or_garbled_node_voltages_fail(tmp_path):
    path = tmp_path / "end.ic"
    for text in ("* Intermediate Transient Solution\n", ".ic v(a) = high\n", ".ic v(a) = 1\nv(b) 2\n"):
        path.write_text(text)
        with pytest.raises(spice.SimulationError):
            spice.read_node_voltages(path)
    with pytest.raises(spice.SimulationError):
        spice.read_node_voltages(tmp_path / "absent.ic")


def test_start_keeps_the_decks_own_node_set(tmp_path):
    deck = tmp_path / "small.sp"
    deck.write_text('Title\n.include "h"\n.include "n"\n.nodeset v(xdut.xcore.xl_hold)=0.8\n.end\n')
    spice.start_from(deck, {"XDUT.xcore.xl_hold": 0.5, "vtune": 0.61, "x1#body": 0.1})
    lines = deck.read_text().splitlines()
    assert lines[3] == '.include "small_start.nodeset"'
    assert (tmp_path / "small_start.nodeset").read_text() == ".nodeset v(vtune)=0.61\n"
