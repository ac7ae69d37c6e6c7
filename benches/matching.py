"""Slave against master with mismatch, trimmed at the typical corner"""

import sys

from lpf import measure, spice, whole

IDLE_CODE = 6
TARGET = 1e6


def main():
    header, netlist, folder = spice.environment()
    try:
        vtune, frequency = whole.trim(header, netlist, folder, IDLE_CODE)
        figures = whole.small_signal(header, netlist, folder, IDLE_CODE, vtune)
        whole.report({"vtune": vtune, "master_error_pct": (frequency / TARGET - 1) * 100} | figures)
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
