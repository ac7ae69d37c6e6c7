# Count of both clock edges off by two

## Problem

The first run of the logic bench (`tests/logic/cap_search_tb.sv` in Icarus on the RTL, run by hand before the bench entered `signoff/lpf.toml`) gave 5 failures. A master whose eight periods last exactly 65 half clock periods ended at codes 10 and 5 where it must end at 15, and ratios 1.25 and 1.50 ended at codes 9 and 13 instead of 10 and 14. At ratio 1.25 the residual was 4.76 %, against 4.26 % allowed. The count inside `cap_search` read 63 and 67 in turn for windows of exactly 65.

## Cause

`cap_search` counts both clock edges as twice the rising-edge cycles of the window, with a correction of one count at each end from the falling-edge synchroniser. The flag from that synchroniser is set when the osc edge came after the falling clock edge, in the half cycle before the rising edge that sampled it. Such a window starts after a falling edge, so it holds one falling edge less, and such a window end holds one more. The RTL added the start flag and took off the end flag, the reverse. A window of an even number of half periods has both ends in the same half cycle, so the two flags cancel and the count was right. A window of an odd number had both corrections with the wrong sign, two counts off.

## Fix

The count is now `2 (cycles + 1) - start_late + osc_late`, and the flag is named `osc_late`. The bench's two fixed-period searches at 65 counts keep every bit, and those at 66 counts drop every bit, at two phases of the master against the clock.
