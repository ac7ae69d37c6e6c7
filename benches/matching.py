"""Slave against master with mismatch, trimmed at the typical corner"""

import sys

from lpf import measure, spice, whole

IDLE_CODE = 6
TARGET = 1e6
TOLERANCE = 0.002
TRIALS = 4
STOP = 20e-6
KVCO = 0.87e6
RANGE_MARGIN = 0.25


def trim(header, netlist, folder, code):
    """Find the VTUNE that puts the master at 1 MHz: a first step from the nominal Kvco, then secant steps."""
    points = []
    vtune = 0.5 * spice.supply()
    for trial in range(TRIALS + 1):
        if not RANGE_MARGIN <= vtune <= spice.supply() - RANGE_MARGIN:
            raise measure.MeasureError(f"1 MHz needs VTUNE at {vtune:.3f} V, outside the tuning range")
        frequency, _ = whole.held(header, netlist, folder, code, vtune, stop=STOP)
        points.append((vtune, frequency))
        print(f"trim: vtune {vtune:.4f} V gives {frequency / 1e3:.2f} kHz", file=sys.stderr, flush=True)
        if abs(frequency / TARGET - 1) < TOLERANCE:
            return vtune, frequency
        if len(points) == 1:
            vtune += (TARGET - frequency) / KVCO
            continue
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise measure.MeasureError("the master frequency does not move with VTUNE")
        vtune = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
    raise measure.MeasureError(f"the master is not within {TOLERANCE:.1%} of 1 MHz after {TRIALS} steps")


def main():
    header, netlist, folder = spice.environment()
    try:
        vtune, frequency = trim(header, netlist, folder, IDLE_CODE)

        # Start the small-signal deck from the operating point of the last held deck, at the trimmed VTUNE.
        # Both decks hold EN low there, where the end of the held transient has EN high and the
        # small-signal deck of sample 2 failed its operating point from it.
        start = spice.read_node_voltages(folder / "held_op.ic")
        figures = whole.small_signal(header, netlist, folder, IDLE_CODE, vtune, start)
        whole.report({"vtune": vtune, "master_error_pct": (frequency / TARGET - 1) * 100} | figures)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
