"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lpf import measure
from model import filter as equations
from model import fit, records

CORNERS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
SIZE = (6.4, 3.6)
DPI = 110


def figure(title, source):
    """Start a small figure whose footnote names the run that made its data."""
    fig, axes = plt.subplots(figsize=SIZE)
    axes.set_title(title, fontsize=10)
    fig.text(0.01, 0.01, source, fontsize=7, color="0.35")
    axes.grid(True, which="both", color="0.9")
    return fig, axes


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"plots: wrote {path}", flush=True)


def corner_folders(run, bench):
    """The run folder of each corner of a bench, failing on a corner that has none."""
    folders = {}
    for corner in CORNERS:
        folder = run / bench / corner
        if not folder.is_dir():
            raise FileNotFoundError(f"{folder} is missing")
        folders[corner] = folder
    return folders


def response(run, source, path):
    """Plot the slave's gain after calibration at every corner that gave one."""
    fig, axes = figure("Frequency response after calibration", source)
    for corner, folder in corner_folders(run, "tuned").items():
        try:
            freq, (gain,) = measure.read_columns(folder / "gain.txt", 1)
        except measure.MeasureError as error:
            print(f"plots: no response at {corner} ({error})", flush=True)
            continue
        axes.semilogx(freq, gain, label=corner)
    axes.set_xlim(1e3, 1e7)
    axes.set_ylim(-60, 5)
    axes.axvline(1e6, color="0.6", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=8)
    save(fig, path)


def lock(run, source, path, corner="tt"):
    """Plot VTUNE and the searched code against time from EN."""
    folder = run / "tuned" / corner
    time, (vtune,) = measure.read_columns(folder / "vtune.txt", 1)
    code_time, bits = measure.read_columns(folder / "code.txt", 4)
    half = 0.5 * max(bit.max() for bit in bits)
    code = sum((bit > half).astype(int) << k for k, bit in enumerate(bits))

    fig, axes = figure(f"Search and lock at {corner}, EN at 6 us", source)
    axes.plot(time * 1e6, vtune, color="C0")
    axes.set_xlabel("Time from the start of the supply ramp (us)")
    axes.set_ylabel("VTUNE (V)", color="C0")
    twin = axes.twinx()
    twin.step(code_time * 1e6, code, where="post", color="C1")
    twin.set_ylabel("Code", color="C1")
    twin.set_ylim(-0.5, 15.5)
    save(fig, path)


def noise(run, source, path):
    """Plot the output noise density with the tuning held at every corner."""
    fig, axes = figure("Output noise density, tuning held (estimated from .noise)", source)
    for corner, folder in corner_folders(run, "tuned").items():
        try:
            freq, (density,) = measure.read_columns(folder / "noise.txt", 1)
        except measure.MeasureError as error:
            print(f"plots: no noise at {corner} ({error})", flush=True)
            continue
        axes.loglog(freq, density * 1e9, label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Density (nV/rtHz)")
    axes.legend(fontsize=8)
    save(fig, path)


def distortion(run, source, path, corner="tt"):
    """Plot THD at 100 kHz against the input amplitude, from the model fitted at one corner."""
    parameters, extra = fit.load(run / "model" / corner / "model_parameters.json")
    rows = records.thd(equations.calibrated(parameters, 1e6), extra["voltage"], extra["current"])
    amplitude, value, _ = zip(*rows)

    fig, axes = figure(f"THD at 100 kHz against input amplitude at {corner}, from the model", source)
    axes.plot(amplitude, value, marker="o")
    axes.axhline(-40, color="0.6", linewidth=0.8)
    axes.set_xlabel("Input (mVpp differential)")
    axes.set_ylabel("THD (dB)")
    save(fig, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a signoff run of signoff/lpf.toml")
    parser.add_argument("source", help="the run's name, printed under each plot")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent)
    arguments = parser.parse_args()

    # Draw each plot from the run's outputs
    source = f"{arguments.source}, extracted core"
    response(arguments.run, source, arguments.out / "response.png")
    lock(arguments.run, source, arguments.out / "lock.png")
    noise(arguments.run, source, arguments.out / "noise.png")
    distortion(arguments.run, f"{arguments.source}, model fitted by bench model", arguments.out / "thd_model.png")


if __name__ == "__main__":
    main()
