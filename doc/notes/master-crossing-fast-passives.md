# Master at the crossing of slow devices and fast passives

## Problem

At ss, 1.08 V, 125 C with bcs passives the master still dies out with the new loop. The envelope falls from 114.9 mVpp in the window from 5 us to 8.6 mVpp in the window from 15 us and ends at 7.4 mVpp. Node 1 sits 228 mV above VCM and node 2 126 mV below it, so the cells have left their operating range before the loop can act (bench `master` on the schematic through crossings/crossings.toml, run `build/master/x_ss_hot_fp`). The error reads -28 % there and means nothing on a dying master.

At ff, 1.32 V, -40 C with wcs passives the master holds 141.1 mVpp with a drift of 0.002 %, a start of 2.2 us and an error of -0.26 %, and its common mode is 49.2 mV off VCM (run `build/master/x_ff_cold_sp`).

## Cause

The node common modes split by 350 mV, far more than the limiter's share of 9 to 18 mV at the corners. The cells' CMFB loop and their headroom at this crossing set it, as at the corners in the note on the master's common mode. It stays open with the gm cell's bias.
