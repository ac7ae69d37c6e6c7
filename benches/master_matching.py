"""Master start, amplitude and common mode at one mismatch sample"""

import os
import re
import sys
import time
from pathlib import Path

from lpf import measure, spice, whole

DECK = spice.ROOT / "benches/master.sp"
FIGURES = ("vcm_op_v", "ibias_op_ua", "amplitude_mvpp", "amplitude_drift_pct", "startup_us",
           "envelope_5us_mvpp", "envelope_10us_mvpp", "envelope_15us_mvpp",
           "cm1_mv", "cm2_mv", "cms_mv", "cm_offset_mv", "hold_v", "error_pct")


def template(folder, cells):
    """Bench master's deck with its leaf cells left to the sample's netlist and the levels above from the project."""
    lines = []
    for line in DECK.read_text().splitlines():
        if match := re.match(r"\.include\s+\.\./circuits/(\w+)\.sp", line):
            if match[1] in cells:
                continue
            line = f".include $ROOT/circuits/{match[1]}.sp"
        lines.append(line)
    path = Path(folder) / "master_template.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def main():
    header, netlist, folder = spice.environment()
    cells = set(re.findall(r"^\.subckt\s+(\w+)", Path(netlist).read_text(), re.M | re.I))
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"master_matching: seed {seed}, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}", file=sys.stderr, flush=True)

    # Run the master deck, whose log is checked for a failed operating point
    start = time.monotonic()
    try:
        figures = spice.run_solved(spice.deck(template(folder, cells), "master", folder, header, netlist), minutes=10)
        values = dict(zip(FIGURES, spice.need(figures, *FIGURES)))
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"master_matching: deck done in {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)

    # Report the rows' figures and the nodes that prove the operating point
    whole.report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
