# Master dies out at the hot and cold corners

## Problem

The limiter sets the negative conductance at 1.13 times its own damping, and the two master nodes add about 0.7 uS of loss of their own. At tt this leaves the master a small net gain and it settles. At ss_cold, ff_hot and ss_hot the margin is gone, and after the kick the amplitude keeps falling. The start-up figure still passes there, because it is taken against the amplitude at the end of the run, so read it together with `amplitude_drift_pct`.

## Results

Bench `master` on the schematic, with the frequency now taken over five periods so that ss_hot at 0.65 MHz fits the window.

| Corner | Final amplitude (mVpp) | Drift in 5 us (%) | Error against Gm/C (%) | Limiter current (uA) |
|---|---|---|---|---|
| tt | 116 | -1.2 | 0.0 | 4.0 |
| ss_cold | 56 | -9.9 | 0.3 | 2.6 |
| ff_hot | 37 | -13.6 | 0.1 | 5.4 |
| ss_hot | 41 | -5.1 | 0.6 | 3.4 |
| ff_cold | 99 | -1.2 | -6.2 | 5.1 |

With four mismatch samples at tt the final amplitude spreads from 63 to 140 mVpp, and the sample at 63 mVpp is dying by 11 % in 5 us.

## Fix

A fixed ratio cannot cover the spread of the node loss with the gm cell's output conductance and of the negative pair's gm against the degenerated damping. A first amplitude loop on a weak-inversion detector did not hold the window, as described in the note on that loop.

The limiter now holds the amplitude with a loop, described in the note on the master amplitude loop.
