# Lock deck with the VTUNE window comparator

## Problem

With the window comparator in `lpf_top` and its output in the search logic, bench `tuned` at tt (extracted core, run `build/logic/tuned`) stopped in the lock deck with a time step too small at 59.50 us, cause unrecorded. Without the comparator the same deck had stopped at 98.50 us in the clean-clone CI run. VTUNE read 0.578 V at the stop, inside the window.

## What was tried

The lock deck of that run was run again by hand with the truncation tolerance at 1 in place of the deck's 3, on one thread (run `build/logic/lock1`). It ran to 105 us in 1995 s of analysis, on a loaded machine.

| Figure | Value |
|---|---|
| Searched code | 5 |
| DONE after EN | 39.5 us |
| VTUNE at DONE | 0.600 V |
| VTUNE after DONE | 0.531 to 0.644 V |
| VTUNE within 1 % of its final 0.5731 V | 63.8 us after EN |
| OUTSIDE after EN | at most 0.75 mV |
| fault | low |
| Supply current, 95 to 105 us | 0.512 mA |

The loop's approach to lock never came near either threshold, and the search did not start again. OUTSIDE was high only in the first 2.16 us of the supply ramp, while the preset charged VTUNE from 0 V, and the logic reads it only after DONE.

## Still open

The stop at a truncation tolerance of 3 is the one described in `lock-transient-time-step.md`, and it moved from 98.50 us to 59.50 us with the added devices. No cause was found.
