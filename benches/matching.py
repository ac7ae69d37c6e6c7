"""Slave against master with mismatch, trimmed at the typical corner"""

import sys

from lpf import measure, spice, whole

IDLE_CODE = 6
TARGET = 1e6


def main():
    header, netlist, folder = spice.environment()
    try:
        vtune, frequency = whole.trim(header, netlist, folder, IDLE_CODE)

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
