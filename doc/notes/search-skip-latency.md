# Search window holding a period of the old code

## Problem

With the count of both edges mended (`search-count-sign.md`), the logic bench still gave one failure. At ratio 1.08 the search ended at code 8 where it must end at 7, and the master then ran 4.33 % slow. Its first window at code 8 averaged 1015.4 ns a period, where code 8 gives 1045.3 ns.

## Cause

The state SKIP waits for one osc edge after a code change and then starts the window. An osc edge takes two to three clock cycles, 0.5 to 0.75 us, through the synchroniser. At code 0 with the master 1.08 times fast, a period is 0.57 us, so the edge that SKIP took had risen before the code changed. The window then began with a period in which the code changed, part of it at code 0.

## Fix

SKIP ignores osc edges for the two clock cycles after the code changes, the depth of the synchroniser, and starts the window at the first edge that rose after the change. The search takes one master period longer a bit only where an edge was in flight. Every ratio of the logic bench, 0.50 to 1.70, then ends at its code, and the bench gives `failures = 0` (run `build/logic/logic`).
