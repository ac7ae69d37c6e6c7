"""Tuning loop model against cases with exact answers"""

import numpy as np
import pytest

from model import loop, margin

# Pick R C1 = 10 us and the gain that puts the crossover at its zero, where the margin is 45 degrees
TAU = 1e-5
C1 = 100e-12
ICP = 1e-6
KVCO = C1 / (np.sqrt(2) * TAU ** 2) / ICP


def plain():
    return loop.Filter(r=TAU / C1, c1=C1, c2=0.0)


def test_crossover_at_the_zero_gives_45_degrees():
    frequency, margin = loop.phase_margin(KVCO, ICP, plain(), delay=0.0)
    assert frequency == pytest.approx(1 / (2 * np.pi * TAU), rel=1e-6)
    assert margin == pytest.approx(45.0, abs=1e-4)


def test_gain_scales_the_crossover():
    doubled, _ = loop.phase_margin(2 * KVCO, ICP, plain(), delay=0.0)
    halved, _ = loop.phase_margin(KVCO, 0.5 * ICP, plain(), delay=0.0)
    nominal, _ = loop.phase_margin(KVCO, ICP, plain(), delay=0.0)
    assert doubled > 1.5 * nominal
    assert halved < 0.75 * nominal


def test_delay_takes_its_phase_at_the_crossover():
    delay = 0.5e-6
    frequency, margin = loop.phase_margin(KVCO, ICP, plain(), delay=delay)
    assert frequency == pytest.approx(1 / (2 * np.pi * TAU), rel=1e-6)
    assert margin == pytest.approx(45.0 - np.degrees(delay / TAU), abs=1e-4)


def test_ripple_capacitor_takes_its_pole_phase():
    loop_filter = loop.Filter(r=160e3, c1=60e-12, c2=2e-12)
    frequency, margin = loop.phase_margin(1e6, 2.5e-6, loop_filter, delay=0.0)
    omega = 2 * np.pi * frequency
    tau_zero = loop_filter.r * loop_filter.c1
    tau_pole = loop_filter.r * loop_filter.c1 * loop_filter.c2 / (loop_filter.c1 + loop_filter.c2)
    gain = (2.5e-6 * 1e6 * np.hypot(1, omega * tau_zero)
            / (omega ** 2 * (loop_filter.c1 + loop_filter.c2) * np.hypot(1, omega * tau_pole)))
    assert gain == pytest.approx(1.0, rel=1e-6)
    assert margin == pytest.approx(np.degrees(np.arctan(omega * tau_zero) - np.arctan(omega * tau_pole)), abs=1e-4)


def test_worst_margin_is_the_lowest_over_the_passives():
    loop_filter = loop.Filter()
    margins = [loop.phase_margin(1e6, 2.5e-6, corner)[1] for corner in loop.passive_corners(loop_filter)]
    assert len(margins) == 8
    assert len(set(np.round(margins, 6))) > 1
    worst = loop.worst_margin(1e6, 2.5e-6, loop_filter)
    assert worst["margin_deg"] == pytest.approx(min(margins), abs=1e-9)
    assert worst["margin_deg"] < loop.phase_margin(1e6, 2.5e-6, loop_filter)[1]
    assert worst["crossover_low_hz"] < worst["crossover_high_hz"]


def test_no_crossing_fails():
    with pytest.raises(loop.LoopError):
        loop.phase_margin(1e6, 0.0, loop.Filter())
    with pytest.raises(loop.LoopError):
        loop.phase_margin(1e15, 1.0, loop.Filter())


def write_corner(run, corner, kvco="1.035", pump=("2.479", "2.453")):
    (run / "tuning" / corner).mkdir(parents=True)
    (run / "pfd_cp" / corner).mkdir(parents=True)
    (run / "tuning" / corner / "run.log").write_text(f"kvco_mhz_per_v = {kvco}\n")
    (run / "pfd_cp" / corner / "run.log").write_text(f"icp_up_ua = {pump[0]}\nicp_dn_ua = {pump[1]}\n")


def test_margin_record_reads_each_corner(tmp_path):
    for corner in margin.CORNERS:
        write_corner(tmp_path, corner)
    document = tmp_path / "model.md"
    document.write_text(f"# Model\n\n{margin.START}\nformer record\n{margin.END}\n")
    margin.write(tmp_path, tmp_path, "a test run", document)
    text = document.read_text()
    assert "former record" not in text
    assert text.count("| 1.035 MHz/V | 2.466 uA |") == len(margin.CORNERS)


def test_margin_record_without_a_figure_fails(tmp_path):
    for corner in margin.CORNERS:
        write_corner(tmp_path, corner)
    (tmp_path / "pfd_cp" / "ss_hot" / "run.log").write_text("icp_up_ua = 2.3\nicp_dn_ua = garbled\n")
    with pytest.raises(margin.RecordError):
        margin.table(tmp_path, tmp_path)
    (tmp_path / "tuning" / "tt" / "run.log").unlink()
    with pytest.raises(margin.RecordError):
        margin.table(tmp_path, tmp_path)
