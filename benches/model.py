"""Model of the filter fitted at a corner and held to the transistors' trimmed slave"""

import os
import sys
import time
from dataclasses import replace
from pathlib import Path

# Drop this script's folder from the import path, since the script's own name hides the model package
sys.path[:] = [entry for entry in sys.path if Path(entry or ".").resolve() != Path(__file__).resolve().parent]

from lpf import measure, spice, whole  # noqa: E402
from model import filter as equations  # noqa: E402
from model import fit  # noqa: E402

BLOCKS = "benches/model_blocks.sp"
MASTER = "benches/model_master.sp"
BLOCK_OUTPUTS = ("blocks_ac.txt", "blocks_dc.txt", *fit.NOISE_FILES.values())
UNTUNED_CODE = 8
TARGET = 1e6

# Hold the damping scales of the design here, not read from circuits/slave.sp, so that the model
# keeps the design's Q when a scale in the circuit is wrong
SCALES = {"scale1": 1.771, "scale2": 0.773}
DEVICES = ("resistor_ohm", "pair_gm_us", "pair_id_ua", "tail_gm_us", "tail_id_ua")
NODES = ("node1_cm_mv", "node2_cm_mv", "node3_cm_mv", "node4_cm_mv")


def temperature():
    """The corner's temperature in C."""
    try:
        return float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise spice.SimulationError("SIGNOFF_TEMP is not a number: run this bench through signoff") from None


def code_parameters(code):
    return {f"code{bit}": (code >> bit) & 1 for bit in range(4)}


def blocks(header, netlist, folder, vtune, code, name):
    """Run the block deck at a held VTUNE and code, and fit the model's parameters from it."""
    whole.fresh(folder, *BLOCK_OUTPUTS)
    deck = spice.deck(BLOCKS, name, folder, header, netlist,
                      {"vtune_hold": f"{vtune:.6f}"} | code_parameters(code) | SCALES)
    figures = spice.run_solved(deck, minutes=10)
    whole.check_hold(spice.need(figures, "vtune_op")[0], vtune, name)
    parameters, checks = fit.blocks(folder, code, temperature())

    # Take each slave node's common mode from its replica, since the cells' Gm falls with it at the hot corners
    parameters = replace(parameters, node_cm=[value / 1e3 for value in spice.need(figures, *NODES)])
    voltage, current = fit.large_signal(folder / "blocks_dc.txt")
    devices = dict(zip(DEVICES, spice.need(figures, *DEVICES)))
    return parameters, checks | devices, (voltage, current)


def master(header, netlist, folder, vtune, code, name="master_untuned"):
    """Run the master alone at a held VTUNE and code; return its frequency, amplitude and nodes' common mode."""
    deck = spice.deck(MASTER, name, folder, header, netlist,
                      {"vtune_hold": f"{vtune:.6f}"} | code_parameters(code))
    figures = spice.run(deck, minutes=15)
    whole.check_hold(spice.need(figures, "vtune_end")[0], vtune, name, "settles at")
    frequency, amplitude, drift, *common_mode = spice.need(
        figures, "master_hz", "master_amplitude_mvpp", "master_drift_pct", "master_cm1_mv", "master_cm2_mv")
    if abs(drift) > 2:
        raise measure.MeasureError(f"the untuned master's amplitude drifts by {drift:.2f} % over its last 12 us")
    return frequency, amplitude, [value / 1e3 for value in common_mode]


def main():
    header, netlist, folder = spice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    start = time.monotonic()
    print(f"model: corner {corner}, run folder {folder}", file=sys.stderr, flush=True)
    try:
        # Simulate the untuned master, VTUNE at VMID as the pump presets it during the search
        vmid = 0.5 * spice.supply()
        untuned_hz, amplitude_mvpp, master_cm = master(header, netlist, folder, vmid, UNTUNED_CODE)
        print(f"model: untuned master {untuned_hz / 1e3:.2f} kHz, {amplitude_mvpp:.1f} mVpp at code {UNTUNED_CODE}",
              file=sys.stderr, flush=True)

        # Pick the code as the search logic would, from the model's master fitted to the untuned one.
        # The model scales the simulated frequency at code 8 by each code's master capacitance.
        untuned, _, curve = blocks(header, netlist, folder, vmid, UNTUNED_CODE, "blocks_untuned")
        untuned = fit.with_master(untuned, amplitude_mvpp / 2e3, *curve, untuned_hz, master_cm)
        code = equations.search(lambda trial: equations.master_frequency(untuned, trial))
        print(f"model: searched code {code}", file=sys.stderr, flush=True)

        # Trim the transistors' master to 1 MHz at that code, from the model's master at VMID, then measure their slave.
        # Trim the master alone, which runs its 30 us in about half the CPU time of the whole filter's 20 us.
        predicted_hz = equations.master_frequency(untuned, code)
        vtune, trimmed_hz = whole.trim(header, netlist, folder, code, predicted_hz,
                                       oscillate=lambda trial: master(header, netlist, folder, trial, code, "master_trim")[0])
        slave = whole.small_signal(header, netlist, folder, code, vtune)

        # Fit the model at the trimmed VTUNE and code, its limiter load to the trimmed master
        parameters, checks, curve = blocks(header, netlist, folder, vtune, code, "blocks")
        parameters = fit.with_master(parameters, amplitude_mvpp / 2e3, *curve, trimmed_hz, master_cm)

        # Compare at the master frequency the trim reached, and predict the cutoff at 1 MHz
        at_trim = equations.cutoff(parameters)
        calibrated = equations.calibrated(parameters, TARGET)
        figures = {
            "cutoff_error_pct": (at_trim / slave["cutoff_hz"] - 1) * 100,
            "model_cutoff_hz": equations.cutoff(calibrated),
            "model_cutoff_at_trim_hz": at_trim,
            "model_dc_gain_db": equations.dc_gain_db(calibrated),
            "model_noise_uv": equations.integrated_noise(calibrated) * 1e6,
            "model_gm_us": parameters.gm * 1e6,
            "model_low_q_ratio": parameters.low_q.gm_ratio,
            "model_high_q_ratio": parameters.high_q.gm_ratio,
            "model_integrator_c_pf": checks["integrator_c_pf"],
            "model_bank_code0_error_pct": checks["bank_code0_error_pct"],
            "model_bank_code15_error_pct": checks["bank_code15_error_pct"],
            "model_off_switch_bit3_us": 8 * parameters.bank.g_off * 1e6,
            "model_gm_at_20mv_pct": checks["gm_at_20mv_pct"],
            "model_gm_at_40mv_pct": checks["gm_at_40mv_pct"],
            "model_node1_cm_mv": parameters.node_cm[0] * 1e3,
            "model_node4_cm_mv": parameters.node_cm[3] * 1e3,
            "master_cm1_mv": master_cm[0] * 1e3,
            "master_cm2_mv": master_cm[1] * 1e3,
            "model_compression": parameters.compression,
            "model_limiter_load_ff": parameters.c_limiter * 1e15,
            "model_untuned_limiter_load_ff": untuned.c_limiter * 1e15,
            "code": code,
            "vtune": vtune,
            "master_untuned_hz": untuned_hz,
            "model_master_predicted_hz": predicted_hz,
            "master_amplitude_mvpp": amplitude_mvpp,
            "master_trim_hz": trimmed_hz,
            "slave_cutoff_hz": slave["cutoff_hz"],
            "slave_dc_gain_db": slave["dc_gain_db"],
            "slave_noise_uv": slave["noise_uv"],
        }
        extra = {"corner": corner, "run": str(folder), "vtune": vtune, "master_trim_hz": trimmed_hz,
                 "master_amplitude_mvpp": amplitude_mvpp, "voltage": list(curve[0]), "current": list(curve[1]),
                 "slave": slave, "devices": {name: checks[name] for name in DEVICES}}
        fit.save(parameters, folder / "model_parameters.json", extra)
    except (spice.SimulationError, measure.MeasureError, equations.ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report, saying which figures come from the model
    print("Figures named model_ come from the Python model fitted at this corner; slave_ and master_ come from the transistors.")
    whole.report(figures)
    print(f"model: done in {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
