"""Tuning loop of the master"""

from dataclasses import dataclass, replace
from itertools import product

import numpy as np
from scipy import optimize

REFERENCE_HZ = 1e6
PASSIVE_SPREAD = 0.10


class LoopError(ValueError):
    """A loop whose gain never crosses unity in the searched band."""


@dataclass(frozen=True)
class Filter:
    """The loop filter: r in series with c1, and c2 across both."""
    r: float = 160e3
    c1: float = 60e-12
    c2: float = 2e-12

    def impedance(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        series = self.r + 1 / (s * self.c1)
        return series / (1 + s * self.c2 * series)


def open_loop(kvco, icp, loop_filter, frequency, delay=0.5 / REFERENCE_HZ):
    """Open-loop gain of the phase loop.

    The detector gives icp / (2 pi) per radian, the filter turns it into VTUNE, and the master
    integrates 2 pi kvco (Hz/V) into phase. The detector acts once a reference period, which is
    taken as a delay of half that period.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return icp * loop_filter.impedance(frequency) * kvco / s * np.exp(-s * delay)


def crossover(kvco, icp, loop_filter, delay=0.5 / REFERENCE_HZ, low=10.0, high=REFERENCE_HZ):
    """Frequency where the open-loop gain falls through unity."""
    if not kvco * icp > 0:
        raise LoopError(f"a loop gain of {kvco * icp:g} has no crossover")

    def excess(log_frequency):
        return np.log(abs(open_loop(kvco, icp, loop_filter, np.exp(log_frequency), delay)))

    if excess(np.log(low)) <= 0 or excess(np.log(high)) >= 0:
        raise LoopError(f"the loop gain does not cross unity between {low:g} and {high:g} Hz")
    return float(np.exp(optimize.brentq(excess, np.log(low), np.log(high), xtol=1e-12)))


def phase_margin(kvco, icp, loop_filter, delay=0.5 / REFERENCE_HZ):
    """Crossover in Hz and phase margin in degrees."""
    frequency = crossover(kvco, icp, loop_filter, delay)
    phase = np.degrees(np.angle(open_loop(kvco, icp, loop_filter, frequency, delay)))

    # Unwrap the phase below -180 degrees, which the delay can reach at a high crossover
    phase = phase - 360 if phase > 0 else phase
    return frequency, float(180 + phase)


def passive_corners(loop_filter, spread=PASSIVE_SPREAD):
    """The filter at each combination of its three passives at their ends."""
    for r, c1, c2 in product((1 - spread, 1 + spread), repeat=3):
        yield replace(loop_filter, r=loop_filter.r * r, c1=loop_filter.c1 * c1, c2=loop_filter.c2 * c2)


def worst_margin(kvco, icp, loop_filter=Filter(), spread=PASSIVE_SPREAD):
    """Lowest phase margin over the passives' corners, with its crossover, and the span of crossovers."""
    results = [phase_margin(kvco, icp, corner) for corner in passive_corners(loop_filter, spread)]
    frequency, margin = min(results, key=lambda result: result[1])
    crossovers = [result[0] for result in results]
    return {"margin_deg": margin, "crossover_hz": frequency,
            "crossover_low_hz": min(crossovers), "crossover_high_hz": max(crossovers)}
