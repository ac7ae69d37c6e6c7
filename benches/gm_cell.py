"""Gm cell figures, and the common-mode loops of the slave nodes with three cells broken in place"""

import os
import sys
import time

import numpy as np

from lpf import measure, netlist, spice, whole

CELL = "benches/gm_cell.sp"
WINDOW = "benches/vtune_window.sp"
SLAVE = "benches/slave_cmfb.sp"
STEPS = 6
CASES = ("s1_code0", "s1_code0_loaded", "s1_code15", "s1_code15_loaded",
         "s3_code0", "s3_code0_loaded", "s3_code15", "s3_code15_loaded")
STAND_IN = ("cmfb_pm_code0_deg", "cmfb_pm_code15_deg")

# Refuse an operating point with a slave node's common mode this far from VCM, since the nodes sit within
# 55 mV of it at every corner, and another branch of the slave's common mode put node S3 240 mV below it
BRANCH_LIMIT = 0.1


def node_offsets(solution, case):
    """Common mode of each slave node of one case against its VCM, in volts."""
    prefix = f"x{case}."
    pairs = [f"{prefix}s1", f"{prefix}xslave.s2", f"{prefix}xslave.s3", case + "_"]
    try:
        vcm = solution[f"{prefix}vcm"]
        return [(solution[f"{node}p"] + solution[f"{node}n"]) / 2 - vcm for node in pairs]
    except KeyError as missing:
        raise spice.SimulationError(f"the operating point holds no node {missing}") from None


def slave_loops(header, cells, folder, low, high):
    """Worst phase margin with its VTUNE and crossover, and the least DC loop gain and return ratio, of each case.

    The return ratio of node S3 turns negative at DC near the top of the window at some corners,
    because the section's two nodes regenerate in common mode once the loop of S3 is opened.
    """
    root = spice.ROOT / "circuits"
    breaks = netlist.break_loop((root / "integrator.sp").read_text(), "integrator", "XF", pins=(0, 1))
    breaks += netlist.break_loop((root / "slave.sp").read_text(), "slave", "XI3")
    (folder / "breaks.sp").write_text(breaks)
    whole.fresh(folder, *(f"{kind}{step}" for kind in ("op", "loop") for step in range(STEPS + 1)))
    deck = spice.deck(spice.template(SLAVE, folder, cells), "slave_cmfb", folder, header, cells,
                      {"vtune_low": f"{low:.6f}", "vtune_high": f"{high:.6f}", "steps": STEPS})
    spice.run(deck, minutes=30)

    results = {case: {"pm_deg": float("inf"), "gain_db": float("inf"), "dc_return_min": float("inf")} for case in CASES}
    largest = 0.0
    for step in range(STEPS + 1):
        solution = spice.read_solution(folder / f"op{step}")
        if "tune" not in solution:
            raise spice.SimulationError(f"op{step} holds no node tune")
        vtune = solution["tune"]
        offset = max(abs(value) for case in CASES for value in node_offsets(solution, case))
        if offset > BRANCH_LIMIT:
            raise measure.MeasureError(f"at VTUNE {vtune:.4f} V a slave node's common mode lies {offset * 1e3:.0f} mV "
                                       "from VCM, so the operating point took another branch")
        largest = max(largest, offset)
        freq, columns = measure.read_columns(folder / f"loop{step}", 2 * len(CASES))
        for number, case in enumerate(CASES):
            loop = columns[2 * number] + 1j * columns[2 * number + 1]
            try:
                crossover, margin = measure.phase_margin(freq, loop)
            except measure.MeasureError as error:
                raise measure.MeasureError(f"{case} at VTUNE {vtune:.4f} V: {error}") from None
            result = results[case]
            result["gain_db"] = min(result["gain_db"], 20 * np.log10(abs(loop[0])))
            result["dc_return_min"] = min(result["dc_return_min"], loop[0].real)
            if margin < result["pm_deg"]:
                result |= {"pm_deg": margin, "pm_vtune_v": vtune, "crossover_hz": crossover}
        print(f"gm_cell: VTUNE {vtune:.4f} V, least margin {min(r['pm_deg'] for r in results.values()):.1f} deg so far",
              file=sys.stderr, flush=True)
    return results, largest


def main():
    header, cells, folder = spice.environment()
    print(f"gm_cell: corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}, run folder {folder}", file=sys.stderr, flush=True)
    start = time.monotonic()
    try:
        # Unit cell, and the stand-in node of a damped loop
        figures = spice.run(spice.deck(spice.template(CELL, folder, cells), "cell", folder, header, cells))
        stand_in = spice.need(figures, *STAND_IN)

        # Window thresholds, the ends of the VTUNE range that the loop may hold
        window = spice.run(spice.deck(spice.template(WINDOW, folder, cells), "window", folder, header, cells))
        low, high = spice.need(window, "low_threshold_v", "high_threshold_v")
        print(f"gm_cell: window {low:.4f} to {high:.4f} V", file=sys.stderr, flush=True)

        results, largest = slave_loops(header, cells, folder, low, high)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"gm_cell: decks done in {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)

    # Report the cell, each slave case, and every margin under the rows' names
    whole.report(figures | {"window_low_v": low, "window_high_v": high, "node_offset_mv": largest * 1e3})
    for case, result in results.items():
        whole.report({f"{case}_{name}": value for name, value in result.items()})
    for margin in stand_in:
        whole.report({"cmfb_pm_deg": margin})
    for result in results.values():
        whole.report({"cmfb_pm_deg": result["pm_deg"], "slave_cmfb_pm_deg": result["pm_deg"]})
    return 0


if __name__ == "__main__":
    sys.exit(main())
