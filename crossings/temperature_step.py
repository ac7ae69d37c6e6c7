"""Search at one end of the temperature range, run at the other"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

CONFIG = "crossings/crossings.toml"
FOLDER = Path("build/tempstep")
OUTPUT = Path("doc/crossings.md")
HEADING = "## Search at one end, run at the other"
ENDS = {"tt_cold": "-40 C", "tt_hot": "125 C"}
OTHER = {"tt_cold": "tt_hot", "tt_hot": "tt_cold"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures_of(lines):
    """The figures that a bench printed as name = number, nan included."""
    figures = {}
    for line in lines:
        if match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def replace_section(text, heading, section):
    """The text with the section under heading replaced by section, or section appended when there is none."""
    lines = text.rstrip("\n").split("\n") if text.strip() else []
    if heading in lines:
        start = lines.index(heading)
        end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
        lines = lines[:start] + section.rstrip("\n").split("\n") + [""] * (end < len(lines)) + lines[end:]
    else:
        lines += ([""] if lines else []) + section.rstrip("\n").split("\n")
    return "\n".join(lines) + "\n"


def kept_section(text, heading=HEADING):
    """The section under heading, to be carried over when the rest of the page is written again."""
    lines = text.split("\n")
    if heading not in lines:
        return ""
    start = lines.index(heading)
    end = next((index for index in range(start + 1, len(lines)) if lines[index].startswith("## ")), len(lines))
    return "\n".join(lines[start:end]).rstrip("\n") + "\n"


def against_range(figures):
    """Words that place a trim's VTUNE against the tuning range."""
    needed, low, high = figures.get("vtune_needed", math.nan), figures["range_low"], figures["range_high"]
    if not figures.get("reachable", 1):
        return "outside, no VTUNE puts the master at 1 MHz"
    if math.isnan(needed):
        return "no estimate"
    margin = figures["range_margin_mv"]
    if margin >= 0:
        return f"inside, {margin:.0f} mV from the nearer end"
    side = "above" if needed > high else "below"
    return f"outside, {-margin:.0f} mV {side} the range"


class Run:
    """One signoff sim run of a bench at a corner, started in the background."""

    def __init__(self, bench, corner, name, environment):
        self.bench, self.corner, self.name = bench, corner, name
        self.folder = FOLDER / name
        self.log = self.folder / "spec" / bench / corner / "command.log"
        FOLDER.mkdir(parents=True, exist_ok=True)
        print(f"temperature-step: {bench} at {corner} into {self.folder}", flush=True)
        self.output = open(FOLDER / f"{name}.out", "w")
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(self.folder)]
        self.process = subprocess.Popen(command, stdout=self.output, stderr=subprocess.STDOUT,
                                        env=os.environ | environment)

    def wait(self):
        """Wait for the run, and return its figures and the lines its bench printed."""
        self.process.wait()
        self.output.close()
        lines = self.log.read_text().splitlines() if self.log.exists() else []
        figures = figures_of(lines)
        state = "done" if self.process.returncode == 0 else f"failed ({self.process.returncode})"
        print(f"temperature-step: {self.bench} at {self.corner} {state}", flush=True)
        return figures, lines, self.process.returncode == 0


def side_by_side(*runs):
    """Wait for runs started together, two at most, since each is one ngspice process."""
    return [run.wait() for run in runs]


def trims(pairs, attempts):
    """Trim at each corner with each code, two runs at a time."""
    results = {}
    for (corner, code, name), other in zip(pairs[::2], pairs[1::2] + [None] * (len(pairs) % 2)):
        started = [Run("temperature_trim", corner, name, {"TEMPERATURE_STEP_CODE": str(code), "LPF_ATTEMPTS": attempts})]
        if other:
            started.append(Run("temperature_trim", other[0], other[2],
                               {"TEMPERATURE_STEP_CODE": str(other[1]), "LPF_ATTEMPTS": attempts}))
        for run, result in zip(started, side_by_side(*started)):
            results[run.name] = (run, *result)
    return results


def crossing_sentence(label, figures):
    """One sentence on a crossing trim against the tuning range."""
    low, high = figures["range_low"], figures["range_high"]
    best = f"{figures['master_khz']:.1f} kHz ({figures['master_error_pct']:+.1f} %) at {figures['vtune']:.3f} V"
    if not figures.get("reachable", 1):
        return f"{label}, no VTUNE puts the master at 1 MHz. It comes nearest at {best} and stops tuning beyond."
    if figures["trim_converged"]:
        return f"{label}, the master needs VTUNE at {figures['vtune']:.3f} V, {against_range(figures)}."
    edge = low if figures["vtune"] < low else high if figures["vtune"] > high else None
    where = "inside the range" if edge is None else f"{abs(figures['vtune'] - edge) * 1e3:.0f} mV beyond the range"
    return f"{label}, the trim ends at {best}, {where}, without reaching 1 MHz."


def trim_row(label, run, figures, lines, passed):
    folder = f"`{run.folder}`"
    if not passed or "vtune" not in figures:
        error = next((line for line in reversed(lines) if line.startswith("error:")), "no figures")
        return f"| {label} | {figures.get('code', math.nan):.0f} | failed, {error} | | | {folder} |"
    if figures["trim_converged"]:
        needed = f"{figures['vtune']:.3f} V"
    elif not figures.get("reachable", 1):
        needed = "none, the master stops tuning first"
    elif math.isnan(figures["vtune_needed"]):
        needed = "not reached"
    else:
        needed = f"not reached, the last secant gives {figures['vtune_needed']:.3f} V"
    best = f"{figures['master_khz']:.1f} kHz at {figures['vtune']:.3f} V"
    for key in ("lost_above", "lost_below"):
        if not math.isnan(figures.get(key, math.nan)):
            best += f", stops or no longer tunes at {figures[key]:.3f} V"
    return f"| {label} | {figures['code']:.0f} | {needed} | {best} | {against_range(figures)} | {folder} |"


def section(searches, results, command):
    """The page's section on the temperature step, failures included."""
    low = high = None
    for _, figures, _, _ in results.values():
        low, high = figures.get("range_low", low), figures.get("range_high", high)
    out = [HEADING, "",
           "tt, 1.20 V, typ passives, schematic. The code is searched at one end of the temperature range and held, and",
           "the master is trimmed to 1 MHz within 0.2 % at the other end by held transients, as the matching trim does.",
           f"This section is written by `crossings/temperature_step.py` (`{command}`), which ran",
           f"`signoff sim {CONFIG} temperature_search --corner CORNER` at tt_cold (-40 C) and tt_hot (125 C), then",
           f"`signoff sim {CONFIG} temperature_trim --corner CORNER` with the code in TEMPERATURE_STEP_CODE.",
           "Every deck's log is read for a failed operating point.", ""]
    if low is not None:
        out += [f"The tuning range is {low:.2f} V to {high:.2f} V, the range of bench tuning and of the matching trim.",
                "The trim may probe up to 0.1 V from a rail, to find a VTUNE needed outside the range.", ""]

    # Searches
    out += ["| Search | Code | Source | Search time from EN | VTUNE after lock | Run folder |", "|---|---|---|---|---|---|"]
    for corner, (run, figures, lines, passed) in searches.items():
        if not passed or "code" not in figures:
            error = next((line for line in reversed(lines) if line.startswith("error:")), "no figures")
            out.append(f"| {ENDS[corner]} | none | failed, {error} | | | `{run.folder}` |")
            continue
        source = "lock deck" if figures.get("from_lock") else "search deck"
        stop = figures.get("search_stop_us", math.nan)
        if not math.isnan(stop):
            source += f", stopped by ngspice at {stop:.1f} us with DONE high"
        locked = f"{figures['vtune_final']:.3f} V" if "vtune_final" in figures else "no lock"
        out.append(f"| {ENDS[corner]} | {figures['code']:.0f} | {source} | {figures['done_us']:.1f} us | {locked} | `{run.folder}` |")
    out += ["", "| Trim | Code | VTUNE for 1 MHz | Master nearest 1 MHz | Against the range | Run folder |",
            "|---|---|---|---|---|---|"]
    leaves, sentences = [], []
    for name, (run, figures, lines, passed) in results.items():
        corner, source = name.split("_with_")
        label = f"at {ENDS['tt_' + corner]}, code of {ENDS['tt_' + source]}"
        out.append(trim_row(label, run, figures, lines, passed))
        if corner != source and passed and "range_margin_mv" in figures:
            margin = figures["range_margin_mv"]
            leaves.append(math.isnan(margin) or margin < 0 or not figures["trim_converged"])
            sentences.append(crossing_sentence(f"At {ENDS['tt_' + corner]} with the code found at {ENDS['tt_' + source]}",
                                               figures))
    out.append("")

    # Verdict for the VTUNE window
    out += sentences + [""] if sentences else []
    if any(not math.isnan(figures.get(key, math.nan)) for _, figures, _, _ in results.values()
           for key in ("lost_above", "lost_below")):
        out += ["Where the master stops or no longer tunes is described in `doc/notes/master-common-mode-top-hot.md`.", ""]
    if not leaves:
        out.append("No crossing trim gave a figure, so the question of the VTUNE window stays open.")
    elif all(leaves):
        out.append("VTUNE leaves the tuning range in both crossings, so the figure of row vtune_window is a miss.")
    elif any(leaves):
        out.append("VTUNE leaves the tuning range in one crossing, so the figure of row vtune_window is a miss.")
    else:
        out.append("VTUNE stays inside the tuning range in both crossings.")
    out += ["", "Each trim step as the bench printed it:", "", "```"]
    for name, (run, _, lines, _) in results.items():
        out += [f"{name}:"] + [f"  {line}" for line in lines if line.startswith(("trim:", "error:"))]
    out += ["```", ""]
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-lock", action="store_true", help="take each code from the search deck alone")
    parser.add_argument("--attempts", default="3", help="largest steps a held transient may try")
    options = parser.parse_args()
    command = "make temperature-step" + (" LOCK=0" if options.no_lock else "")

    # Search at both ends side by side
    environment = {"TEMPERATURE_STEP_LOCK": "0" if options.no_lock else "1"}
    started = [Run("temperature_search", corner, f"search_{corner}", environment) for corner in ENDS]
    searches = {run.corner: (run, *result) for run, result in zip(started, side_by_side(*started))}
    codes = {corner: int(figures["code"]) for corner, (_, figures, _, passed) in searches.items()
             if passed and "code" in figures}
    for corner, code in codes.items():
        print(f"temperature-step: code {code} at {ENDS[corner]}", flush=True)

    # Trim at the other end with each code, then at the same end for reference
    crossing = [(OTHER[corner], code, f"{OTHER[corner][3:]}_with_{corner[3:]}") for corner, code in codes.items()]
    same = [(corner, code, f"{corner[3:]}_with_{corner[3:]}") for corner, code in codes.items()]
    results = trims(crossing, options.attempts) | trims(same, options.attempts)

    OUTPUT.write_text(replace_section(OUTPUT.read_text() if OUTPUT.exists() else "", HEADING,
                                      section(searches, results, command)))
    print(f"temperature-step: wrote {OUTPUT}", flush=True)
    failed = len(codes) < len(ENDS) or any(not passed for _, _, _, passed in results.values())
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
