"""Code search and master trim at one temperature"""

import os
import sys

from lpf import measure, spice, whole

TARGET = 1e6
TOLERANCE = 0.002
TRIALS = 8
STOP = 20e-6
KVCO = 0.87e6
SEARCH_STOP = 75e-6
STALL = 5e-3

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


def next_vtune(points, dead, target, kvco, low, high):
    """The next VTUNE of the trim within low and high, halfway to the nearest VTUNE at which the master died
    if the step would reach it; None when the step stalls or repeats a VTUNE already tried."""
    vtune = secant(points, target, kvco)
    if vtune is None:
        return None
    vtune = min(max(vtune, low), high)
    last = points[-1][0]
    above = [point for point in dead if point > last]
    below = [point for point in dead if point < last]
    if above and vtune >= min(above):
        edge = min(above)
        vtune = 0.5 * (edge + max(tried for tried, _ in points if tried < edge))
    elif below and vtune <= max(below):
        edge = max(below)
        vtune = 0.5 * (edge + min(tried for tried, _ in points if tried > edge))
    if any(abs(tried - vtune) < STALL for tried in [tried for tried, _ in points] + list(dead)):
        return None
    return vtune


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

    # Run the search deck with up to three largest steps, since it has no other use outside CI
    whole.clock_stimulus(folder / "clock.txt", stop=SEARCH_STOP)
    figures, attempts = whole.transient("crossings/search.sp", "search", folder, header, netlist,
                                        {"tstop": f"{SEARCH_STOP:g}"}, [], steps=whole.LOCK_STEPS)
    supply = spice.supply()
    enable, done_at, fault, done_start = spice.need(figures, "t_enable", "t_done", "fault_final", "done_start")
    if done_start > 0.1 * supply:
        raise measure.MeasureError(f"search: DONE starts at {done_start:.3f} V, so the operating point is wrong")
    if done_at > SEARCH_STOP - 1e-6:
        raise measure.MeasureError(f"search: DONE rises at {done_at * 1e6:.1f} us, after the code is read")
    return {"code": code_from(figures, supply), "search_fault": float(fault > 0.5 * supply),
            "done_us": (done_at - enable) * 1e6, "vtune_at_done": figures.get("vtune_at_done", float("nan")),
            "search_attempts": attempts, "from_lock": 0}


def trim(header, netlist, folder, code):
    """Trim the master to 1 MHz by held transients at the code, probing past the tuning range if it needs to."""
    supply = spice.supply()
    points, dead = [], []
    vtune = 0.5 * supply
    for trial in range(TRIALS):
        try:
            frequency, _ = whole.held(header, netlist, folder, code, vtune, stop=STOP, name=f"held{trial}")
        except measure.MeasureError as error:
            if "rising crossings" not in str(error):
                raise
            dead.append(vtune)
            print(f"trim: code {code}, vtune {vtune:.4f} V: the master does not oscillate ({error})", flush=True)
            if not points:
                break
        else:
            points.append((vtune, frequency))
            print(f"trim: code {code}, vtune {vtune:.4f} V gives {frequency / 1e3:.2f} kHz", flush=True)
            if abs(frequency / TARGET - 1) < TOLERANCE:
                break
        vtune = next_vtune(points, dead, TARGET, KVCO, PROBE_MARGIN, supply - PROBE_MARGIN)
        if vtune is None:
            print("trim: the next step repeats a VTUNE already tried", flush=True)
            break
    if not points:
        raise measure.MeasureError(f"the master does not oscillate at code {code} and VTUNE {dead[0]:.3f} V")
    best_vtune, best_frequency = min(points, key=lambda point: abs(point[1] - TARGET))
    converged = abs(best_frequency / TARGET - 1) < TOLERANCE
    needed = best_vtune if converged else secant(points, TARGET, KVCO)
    low, high = RANGE_MARGIN, supply - RANGE_MARGIN
    nan = float("nan")
    return {
        "code": code, "trim_converged": float(converged), "trials": len(points) + len(dead),
        "vtune": best_vtune, "master_khz": best_frequency / 1e3, "master_error_pct": (best_frequency / TARGET - 1) * 100,
        "vtune_needed": nan if needed is None else needed,
        "range_low": low, "range_high": high,
        "range_margin_mv": nan if needed is None else range_margin(needed, low, high) * 1e3,
        "dead_above": min((point for point in dead if point > best_vtune), default=nan),
        "dead_below": max((point for point in dead if point < best_vtune), default=nan),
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
