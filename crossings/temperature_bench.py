"""Code search and master trim at one temperature"""

import os
import shutil
import sys
from pathlib import Path

import numpy as np

from lpf import measure, spice, whole

TARGET = 1e6
TOLERANCE = 0.002
TRIALS = 8
STOP = 20e-6
KVCO = 0.87e6
SEARCH_STOP = 75e-6
TENABLE = 6e-6
STALL = 0.5e-3


# Tuning range of bench tuning and of the matching trim: 0.25 V from either rail
RANGE_MARGIN = 0.25

# Let the trim probe up to 0.1 V from a rail, so that a VTUNE needed outside the range is still found
PROBE_MARGIN = 0.1


def code_from(figures, supply):
    """The bank code from the levels of the four code lines."""
    half = 0.5 * supply
    return sum(2 ** bit for bit in range(4) if spice.need(figures, f"code{bit}")[0] > half)


def secant(points, target, kvco):
    """The VTUNE that the last two points, or the first point and the nominal Kvco, put at the target."""
    v1, f1 = points[-1]
    if len(points) == 1:
        return v1 + (target - f1) / kvco
    v0, f0 = points[-2]
    if f1 == f0:
        return None
    return v1 + (target - f1) * (v1 - v0) / (f1 - f0)


def next_vtune(points, lost, target, kvco, low, high):
    """The next VTUNE of the trim within low and high, halfway to the nearest VTUNE at which the master stopped
    or stopped tuning if the step would reach it; None when the step stalls or repeats a VTUNE already tried."""
    vtune = secant(points, target, kvco)
    if vtune is None:
        return None
    vtune = min(max(vtune, low), high)

    # Halve the way to a VTUNE that lost the master, rather than step past it
    last = points[-1][0]
    above = [point for point in lost if point > last]
    below = [point for point in lost if point < last]
    if above and vtune >= min(above):
        edge = min(above)
        vtune = 0.5 * (edge + max(tried for tried, _ in points if tried < edge))
    elif below and vtune <= max(below):
        edge = max(below)
        vtune = 0.5 * (edge + min(tried for tried, _ in points if tried > edge))

    # Stop on a VTUNE already tried
    if any(abs(tried - vtune) < STALL for tried in [tried for tried, _ in points] + list(lost)):
        return None
    return vtune


def tunes(points, vtune, frequency):
    """Whether a new point keeps the frequency rising with VTUNE against every point before it."""
    return all((tried < vtune) == (found < frequency) for tried, found in points if tried != vtune)


def range_margin(vtune, low, high):
    """Distance from VTUNE to the nearer end of the range, negative outside it."""
    return min(vtune - low, high - vtune)


def search(header, netlist, folder, lock=True):
    """Run the lock deck for the searched code, or the search deck alone when ngspice stops the lock."""
    try:
        if lock:
            figures, _, _ = whole.lock(header, netlist, folder)
            return figures | {"from_lock": 1}
    except spice.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
        print(f"search: the lock stopped ({error}); taking the code from the search deck", flush=True)

    # Run the search deck with up to three largest steps, and stop once one of them holds DONE high
    whole.clock_stimulus(folder / "clock.txt", stop=SEARCH_STOP)
    supply = spice.supply()
    for attempt, step in enumerate(whole.LOCK_STEPS, start=1):
        whole.fresh(folder, "search.txt")
        deck = spice.deck("crossings/search.sp", "search", folder, header, netlist,
                          {"tstop": f"{SEARCH_STOP:g}", "tmax": step})
        try:
            figures = spice.run_solved(deck)
            break
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error):
                raise
            found = stopped_search(folder, supply, error)
            if found is not None:
                return found | {"search_attempts": attempt}
            if attempt == len(whole.LOCK_STEPS):
                raise
            print(f"search: ngspice stopped before DONE held high; running again with a largest step of "
                  f"{whole.LOCK_STEPS[attempt]}", flush=True)
    enable, done_at, fault, done_start = spice.need(figures, "t_enable", "t_done", "fault_final", "done_start")
    if done_start > 0.1 * supply:
        raise measure.MeasureError(f"search: DONE starts at {done_start:.3f} V, so the operating point is wrong")
    if done_at > SEARCH_STOP - 1e-6:
        raise measure.MeasureError(f"search: DONE rises at {done_at * 1e6:.1f} us, after the code is read")
    return {"code": code_from(figures, supply), "search_fault": float(fault > 0.5 * supply),
            "done_us": (done_at - enable) * 1e6, "vtune_at_done": figures.get("vtune_at_done", float("nan")),
            "search_attempts": attempt, "search_stop_us": float("nan"), "from_lock": 0}


def code_after_done(time, lines, supply, settle=1e-6):
    """The code and the time at which DONE rose, from the lines of a run that may have stopped early;
    None when DONE did not stay high for settle before the last point."""
    done, fault, *bits = lines
    half = 0.5 * supply
    high = done > half
    if not high[-1] or high[0]:
        return None
    rise = time[len(high) - np.argmin(high[::-1])]
    if time[-1] - rise < settle:
        return None
    code = sum(2 ** bit for bit, line in enumerate(bits) if line[-1] > half)
    return code, rise, float(fault[-1] > half)


def stopped_search(folder, supply, error):
    """The code from the lines that a search deck wrote before ngspice stopped it, or None before DONE held high."""
    log = Path(str(error).rsplit("see ", 1)[-1])
    if match := spice.OPERATING_POINT.search(log.read_text()):
        raise spice.OperatingPointError(f"search: the operating point failed ('{match.group(0)}'); see {log}")
    time, lines = measure.read_columns(folder / "search.txt", 6)
    found = code_after_done(time, lines, supply)
    if found is None:
        print(f"search: ngspice stopped at {time[-1] * 1e6:.2f} us, before DONE held high", flush=True)
        return None
    code, rise, fault = found
    print(f"search: ngspice stopped at {time[-1] * 1e6:.2f} us, {(time[-1] - rise) * 1e6:.2f} us after DONE rose, "
          f"so the code is read there", flush=True)
    return {"code": code, "search_fault": fault, "done_us": (rise - TENABLE) * 1e6, "vtune_at_done": float("nan"),
            "search_stop_us": time[-1] * 1e6, "from_lock": 0}


def trim(header, netlist, folder, code):
    """Trim the master to 1 MHz by held transients at the code, probing past the tuning range if it needs to."""
    supply = spice.supply()
    points, lost = [], []
    vtune = 0.5 * supply
    for trial in range(TRIALS):

        # Hold the code and VTUNE, and keep each trial's master
        try:
            frequency, _ = whole.held(header, netlist, folder, code, vtune, stop=STOP, name=f"held{trial}")
            shutil.copy(folder / "master.txt", folder / f"master{trial}.txt")
        except measure.MeasureError as error:
            if "rising crossings" not in str(error):
                raise
            lost.append(vtune)
            print(f"trim: code {code}, vtune {vtune:.4f} V: the master does not oscillate ({error})", flush=True)
            if not points:
                break
        else:

            # Count a point against the slope as lost, since the master no longer tunes there
            if not tunes(points, vtune, frequency):
                lost.append(vtune)
                print(f"trim: code {code}, vtune {vtune:.4f} V gives {frequency / 1e3:.2f} kHz, against the slope of the "
                      "points before, so the master no longer tunes there", flush=True)
            else:
                points.append((vtune, frequency))
                print(f"trim: code {code}, vtune {vtune:.4f} V gives {frequency / 1e3:.2f} kHz", flush=True)
                if abs(frequency / TARGET - 1) < TOLERANCE:
                    break
        vtune = next_vtune(points, lost, TARGET, KVCO, PROBE_MARGIN, supply - PROBE_MARGIN)
        if vtune is None:
            print("trim: the next step repeats a VTUNE already tried", flush=True)
            break

    # Report the point nearest 1 MHz and the VTUNE it needs
    if not points:
        raise measure.MeasureError(f"the master does not oscillate at code {code} and VTUNE {lost[0]:.3f} V")
    best_vtune, best_frequency = min(points, key=lambda point: abs(point[1] - TARGET))
    converged = abs(best_frequency / TARGET - 1) < TOLERANCE
    needed = best_vtune if converged else secant(points, TARGET, KVCO)

    # Give no VTUNE as needed when the master stops tuning on the side of 1 MHz
    side = [point for point in lost if (point > best_vtune) == (best_frequency < TARGET)]
    reachable = converged or not side
    if not reachable:
        needed = None
    low, high = RANGE_MARGIN, supply - RANGE_MARGIN
    nan = float("nan")
    return {
        "code": code, "trim_converged": float(converged), "reachable": float(reachable), "trials": len(points) + len(lost),
        "vtune": best_vtune, "master_khz": best_frequency / 1e3, "master_error_pct": (best_frequency / TARGET - 1) * 100,
        "vtune_needed": nan if needed is None else needed,
        "range_low": low, "range_high": high,
        "range_margin_mv": nan if needed is None else range_margin(needed, low, high) * 1e3,
        "lost_above": min((point for point in lost if point > best_vtune), default=nan),
        "lost_below": max((point for point in lost if point < best_vtune), default=nan),
    }


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    header, netlist, folder = spice.environment()
    try:
        if mode == "search":
            whole.report(search(header, netlist, folder, lock=os.environ.get("TEMPERATURE_STEP_LOCK", "1") != "0"))
        elif mode == "trim":
            code = int(os.environ.get("TEMPERATURE_STEP_CODE", ""))
            whole.report(trim(header, netlist, folder, code))
        else:
            print("usage: temperature_bench.py search|trim", file=sys.stderr)
            return 2
    except (spice.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
