"""Whole-filter runs shared by the command benches"""

import os
import sys
from pathlib import Path

import numpy as np

from lpf import measure, spice

THD_FREQUENCY = 100e3
THD_CYCLES = 2
HELD_STOP = 50e-6
NOISE_START, NOISE_STOP = 10.0, 1e6
STEPS = ("20n", "19n", "21n")
LOCK_STEPS = ("19n", "20n", "21n")
ATTEMPTS = int(os.environ.get("LPF_ATTEMPTS", "1"))
HOLD_TOLERANCE = 1e-3
SECTION_BAND = (100e3, 2e6)

# Trim of the master to 1 MHz by VTUNE
TRIM_TARGET = 1e6
TRIM_TOLERANCE = 0.002
TRIM_TRIALS = 4
TRIM_STOP = 20e-6
TRIM_KVCO = 0.87e6
TRIM_RANGE_MARGIN = 0.25

# CLK into the search logic: first rise at 1 us, 2 ns edges, 125 ns from one edge's start to the next
CLOCK_START, CLOCK_PERIOD, CLOCK_HIGH = 1e-6, 250e-9, 125e-9
CLOCK_CROSSING = 1.1e-9
LOCK_STOP = 106e-6
LOCK_END = 105e-6


def fresh(folder, *names):
    """Remove the outputs of an earlier run, so that a run that writes nothing cannot pass on old data."""
    for name in names:
        (folder / name).unlink(missing_ok=True)


def transient(template, name, folder, header, netlist, parameters, outputs, minutes=100, steps=STEPS[:ATTEMPTS],
              start=False):
    """Run a transient deck, again with another largest step when ngspice stops on a time step too small.

    With start set, the operating point starts from the schematic core's solution, or from the node
    voltages that start gives.
    """
    for attempt, step in enumerate(steps):
        fresh(folder, *outputs)
        try:
            deck = spice.deck(template, name, folder, header, netlist, parameters | {"tmax": step})
            if isinstance(start, dict):
                deck = spice.start_from(deck, start)
            elif start:
                deck = spice.schematic_start(deck, netlist)
            return spice.run_solved(deck, minutes=minutes), attempt + 1
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(steps) - 1:
                raise
            print(f"{name}: {error}; running again with a largest step of {steps[attempt + 1]}", flush=True)


def held_parameters(code, vtune, stop):
    bits = {f"code{bit}": (code >> bit) & 1 for bit in range(4)}
    return bits | {"vtune_hold": f"{vtune:.6f}", "tstop": f"{stop:g}"}


def clock_stimulus(path, stop=LOCK_STOP):
    """Write the search logic's clock: the edges of CLK at half the supply, 100 ps late."""
    lines = ["0 0s"]
    start = CLOCK_START
    while start < stop:
        lines.append(f"{start + CLOCK_CROSSING:.12e} 1s")
        lines.append(f"{start + CLOCK_HIGH + CLOCK_CROSSING:.12e} 0s")
        start += CLOCK_PERIOD
    Path(path).write_text("\n".join(lines) + "\n")


def lock(header, netlist, folder):
    """Run the lock transient and return its figures, the searched code and the locked VTUNE."""
    clock_stimulus(folder / "clock.txt")

    # Lock with a largest step of 19 ns, since ngspice stopped the lock at 20 ns at tt, ss_hot and ff_cold.
    # CI makes one attempt, because signoff voids a run that reports a stop; make lock-retry allows three.
    figures, attempts = transient("benches/tuned_lock.sp", "lock", folder, header, netlist, {}, ["vtune.txt", "code.txt"],
                                  steps=LOCK_STEPS[:ATTEMPTS])
    enable, supply, done_at, fault, end = spice.need(figures, "t_enable", "idd_avg", "t_done", "fault_final", "lock_end")
    ripple, common_ripple = spice.need(figures, "output_ripple", "output_cm_ripple")
    seconds = spice.analysis_time(folder / "lock.log")
    if end < LOCK_END * (1 - 1e-9):
        raise spice.SimulationError(f"the lock transient reached {end * 1e6:.3f} us, not {LOCK_END * 1e6:g} us")
    half = 0.5 * spice.supply()
    code = sum(2 ** bit for bit in range(4) if spice.need(figures, f"code{bit}")[0] > half)
    fault = float(fault > half)
    time, (vtune,) = measure.read_columns(folder / "vtune.txt", 1)
    settle, final = measure.settling_time(time, vtune, enable, tolerance=0.01)
    result = {
        "code": code, "search_fault": fault, "done_us": (done_at - enable) * 1e6,
        "vtune_at_done": figures.get("vtune_at_done", float("nan")), "c1_at_done": figures.get("c1_at_done", float("nan")),
        "vtune_final": final, "lock_us": settle * 1e6, "idd_ma": -supply * 1e3, "lock_attempts": attempts,
        "lock_end_us": end * 1e6, "lock_cpu_s": seconds,
        "output_ripple_uvpp": ripple * 1e6, "output_cm_ripple_uvpp": common_ripple * 1e6,
    }
    return result, code, final


def check_hold(start, vtune, name, where="starts at"):
    """Raise when a deck's operating point leaves VTUNE more than 1 mV from its hold."""
    print(f"{name}: VTUNE {where} {start:.4f} V against a hold of {vtune:.4f} V", flush=True)
    if abs(start - vtune) > HOLD_TOLERANCE:
        raise measure.MeasureError(f"{name}: VTUNE {where} {start:.4f} V, more than 1 mV from its hold of {vtune:.4f} V")


def held(header, netlist, folder, code, vtune, stop=HELD_STOP, name="held"):
    """Run the held transient with a 100 kHz input; return the master's frequency and the THD.

    The THD is taken over the last two input cycles, since four gave the same figure to 0.01 dB
    (doc/notes/lock-deck-cpu-time.md).

    A held deck starts from the operating point of the last held deck in the folder, where there is
    one and it converges, and otherwise from the schematic's. The deck writes its own operating point
    for the next held deck, and the node voltages at its end for the small-signal deck.
    """
    earlier = folder / "held_op.ic"
    start = spice.read_node_voltages(earlier) if earlier.exists() else True
    parameters = held_parameters(code, vtune, stop)
    outputs = ["master.txt", "output.txt", earlier.name, "held_end.ic"]
    try:
        figures, _ = transient("benches/tuned_held.sp", name, folder, header, netlist, parameters, outputs, start=start)
    except spice.OperatingPointError:
        if start is True:
            raise
        print(f"{name}: the earlier operating point gave no start, so starting from the schematic's", flush=True)
        figures, _ = transient("benches/tuned_held.sp", name, folder, header, netlist, parameters, outputs, start=True)
    check_hold(spice.need(figures, "vtune_start")[0], vtune, name)
    time, (master,) = measure.read_columns(folder / "master.txt", 1)
    frequency = measure.frequency(time, master, start=time[-1] - 10e-6)
    time, (output,) = measure.read_columns(folder / "output.txt", 1)
    thd = float("nan")
    if time[-1] >= THD_CYCLES / THD_FREQUENCY + 20e-6:
        uniform = np.arange(time[-1] - THD_CYCLES / THD_FREQUENCY, time[-1], 1 / (THD_FREQUENCY * 1000))
        thd = measure.harmonic_distortion(uniform, np.interp(uniform, time, output), THD_FREQUENCY, THD_CYCLES)
    return frequency, thd


def small_signal(header, netlist, folder, code, vtune, start=None):
    """Gain, cutoff, noise and supply rejection with the code and VTUNE held.

    The operating point starts from the node voltages that start gives, or else from the schematic's.
    """
    fresh(folder, "gain.txt", "noise.txt", "sections.txt")
    deck = spice.deck("benches/tuned_small.sp", "small", folder, header, netlist, held_parameters(code, vtune, 0))
    deck = spice.start_from(deck, start) if start else spice.schematic_start(deck, netlist)
    figures = spice.run_solved(deck)
    check_hold(spice.need(figures, "vtune_op")[0], vtune, "small")
    freq, (gain_db,) = measure.read_columns(folder / "gain.txt", 1)
    result = {"dc_gain_db": gain_db[0], "cutoff_hz": measure.cutoff(freq, gain_db),
              "gain_100k_db": measure.gain_at(freq, gain_db, 100e3) - gain_db[0]}

    # Fit each section from its input to its lowpass node
    freq, (real1, imag1, real2, imag2) = measure.read_columns(folder / "sections.txt", 4)
    for number, response in ((1, real1 + 1j * imag1), (2, real2 + 1j * imag2)):
        f0, q = measure.second_order(freq, response, *SECTION_BAND)
        result |= {f"section{number}_f0_hz": f0, f"section{number}_q": q}

    freq, (density,) = measure.read_columns(folder / "noise.txt", 1)
    result["noise_uv"] = measure.integrated_noise(freq, density, NOISE_START, NOISE_STOP) * 1e6
    supply_gain, signal_gain = spice.need(figures, "supply_gain", "signal_gain")
    result["psr_db"] = 20 * np.log10(signal_gain / supply_gain)
    return result


def trim(header, netlist, folder, code, predicted=None, oscillate=None):
    """Find the VTUNE that puts the master at 1 MHz: a first step from the nominal Kvco, then secant steps.

    With predicted, the master's frequency at VMID from a model, the first transient starts one
    nominal Kvco step from VMID. The secant steps use simulated frequencies alone, since a model that
    is 1 % off at VMID turned the first secant step the wrong way at ss_hot. oscillate gives the
    master's frequency at a VTUNE; without it each step runs the held deck of the whole filter.
    """
    points = []
    vtune = 0.5 * spice.supply()
    if predicted is not None:
        print(f"trim: vtune {vtune:.4f} V predicted at {predicted / 1e3:.2f} kHz", file=sys.stderr, flush=True)
        vtune += (TRIM_TARGET - predicted) / TRIM_KVCO
    for trial in range(TRIM_TRIALS + 1):
        if not TRIM_RANGE_MARGIN <= vtune <= spice.supply() - TRIM_RANGE_MARGIN:
            raise measure.MeasureError(f"1 MHz needs VTUNE at {vtune:.3f} V, outside the tuning range")
        if oscillate is None:
            frequency, _ = held(header, netlist, folder, code, vtune, stop=TRIM_STOP)
        else:
            frequency = oscillate(vtune)
        points.append((vtune, frequency))
        print(f"trim: vtune {vtune:.4f} V gives {frequency / 1e3:.2f} kHz", file=sys.stderr, flush=True)
        if abs(frequency / TRIM_TARGET - 1) < TRIM_TOLERANCE:
            return vtune, frequency
        if len(points) == 1:
            vtune += (TRIM_TARGET - frequency) / TRIM_KVCO
            continue
        (v0, f0), (v1, f1) = points[-2:]
        if f1 == f0:
            raise measure.MeasureError("the master frequency does not move with VTUNE")
        vtune = v1 + (TRIM_TARGET - f1) * (v1 - v0) / (f1 - f0)
    raise measure.MeasureError(f"the master is not within {TRIM_TOLERANCE:.1%} of 1 MHz after {TRIM_TRIALS} steps")


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
