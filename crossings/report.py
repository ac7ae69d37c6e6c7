"""Crossings of the specification's ranges"""

import subprocess
import sys
from pathlib import Path

from temperature_step import kept_section

CONFIG = "crossings/crossings.toml"
BENCHES = ["gm_cell", "tuning", "integrator", "comparator", "pfd_cp", "master", "untuned", "vtune_window"]
CORNERS = {
    "ss_cold_high": "ss, 1.32 V, -40 C, wcs passives",
    "ff_hot_low": "ff, 1.08 V, 125 C, bcs passives",
    "ss_hot_fast_passives": "ss, 1.08 V, 125 C, bcs passives",
    "ff_cold_slow_passives": "ff, 1.32 V, -40 C, wcs passives",
}
OUTPUT = Path("doc/crossings.md")


def run(bench, corner):
    """Run one bench at one crossing and return the lines that signoff printed."""
    folder = Path("build/crossings") / f"{bench}_{corner}"
    print(f"crossings: {bench} at {corner}", flush=True)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                          capture_output=True, text=True)
    return (done.stdout + done.stderr).splitlines()


def main():
    lines = ["# Crossings", "",
             "Each block's bench ran once at each crossing of the specification's ranges, on the schematic.",
             f"This page is written by `crossings/report.py` (`make crossings`), which ran `signoff sim {CONFIG} BENCH --corner CROSSING`",
             "for every bench and crossing below. Rows are the project's and the specification's limits, and every line that",
             "signoff printed about a row is kept, failures included.", ""]
    for corner, what in CORNERS.items():
        lines += [f"## {corner}", "", f"{what}.", "", "```"]
        for bench in BENCHES:
            printed = [line for line in run(bench, corner) if line.strip()]
            lines += [f"{bench}:"] + [f"  {line}" for line in printed]
        lines += ["```", ""]

    # Keep the temperature step's section, which crossings/temperature_step.py writes
    kept = kept_section(OUTPUT.read_text()) if OUTPUT.exists() else ""
    OUTPUT.write_text("\n".join(lines) + ("\n" + kept if kept else ""))
    print(f"crossings: wrote {OUTPUT}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
