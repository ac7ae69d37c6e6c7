"""Phase margin of the tuning loop at each corner of a finished run"""

import argparse
import sys
from pathlib import Path

from lpf import spice
from model import loop

ROOT = Path(__file__).resolve().parent.parent
DOCUMENT = ROOT / "doc" / "model.md"
START, END = "<!-- margin start -->", "<!-- margin end -->"
CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")


class RecordError(RuntimeError):
    """A run folder that lacks a figure the record needs."""


def figures(log):
    """Figures that a bench printed into its ngspice log."""
    path = Path(log)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return spice.printed_figures(path.read_text(errors="replace"))


def corner_figures(run, pump_run, corner):
    """Kvco at the searched code from bench tuning and the pump current from bench pfd_cp."""
    tuning = figures(Path(run) / "tuning" / corner / "run.log")
    pump = figures(Path(pump_run) / "pfd_cp" / corner / "run.log")
    for name, source in (("kvco_mhz_per_v", tuning), ("icp_up_ua", pump), ("icp_dn_ua", pump)):
        if name not in source:
            raise RecordError(f"{name} is missing from the {corner} run")
    return tuning["kvco_mhz_per_v"] * 1e6, 0.5 * (pump["icp_up_ua"] + pump["icp_dn_ua"]) * 1e-6


def table(run, pump_run):
    """One row a corner: Kvco, pump current, nominal and worst margin, crossover span."""
    rows = ["| Corner | Kvco | Pump current | Crossover | Margin | Worst margin | Crossover span |",
            "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        kvco, icp = corner_figures(run, pump_run, corner)
        crossover, margin = loop.phase_margin(kvco, icp, loop.Filter())
        worst = loop.worst_margin(kvco, icp)
        rows.append(f"| {corner} | {kvco / 1e6:.3f} MHz/V | {icp * 1e6:.3f} uA | {crossover / 1e3:.1f} kHz | "
                    f"{margin:.1f} deg | {worst['margin_deg']:.1f} deg | "
                    f"{worst['crossover_low_hz'] / 1e3:.1f} to {worst['crossover_high_hz'] / 1e3:.1f} kHz |")
    return rows


def write(run, pump_run, source, document=DOCUMENT):
    """Replace the margin section of the model's document."""
    text = document.read_text()
    if START not in text or END not in text:
        raise RecordError(f"{document} has no margin section markers")
    loop_filter = loop.Filter()
    body = [
        START,
        f"Every figure in this section comes from the model in `model/loop.py`, with Kvco from bench `tuning` "
        f"and the pump current, the mean of UP and DN, from bench `pfd_cp`, both on the schematic, from {source}. "
        f"`model/margin.py` wrote it, and `make loop-margin` runs it. The filter is {loop_filter.r / 1e3:.0f} kohm "
        f"in series with {loop_filter.c1 * 1e12:.0f} pF, with {loop_filter.c2 * 1e12:.0f} pF across both, and the "
        f"detector counts as a delay of half a reference period. The worst margin is the lowest over the eight "
        f"combinations of the three passives at {loop.PASSIVE_SPREAD * 100:.0f} % from nominal.",
        "",
        *table(run, pump_run),
        END,
    ]
    head, rest = text.split(START, 1)
    tail = rest.split(END, 1)[1]
    document.write_text(head + "\n".join(body) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="spec folder of a signoff run of signoff/lpf.toml, holding tuning/")
    parser.add_argument("pump_run", help="spec folder that holds pfd_cp/, which signoff run leaves out as no row uses it")
    parser.add_argument("source", help="the runs, as the document names them")
    arguments = parser.parse_args(argv)
    try:
        print(f"Reading Kvco from {arguments.run} and the pump current from {arguments.pump_run}")
        write(arguments.run, arguments.pump_run, arguments.source)
        print(f"Wrote the loop margin into {DOCUMENT}")
    except (RecordError, loop.LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
