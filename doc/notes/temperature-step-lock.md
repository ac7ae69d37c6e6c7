# Lock deck at the ends of the temperature step

## Problem

The temperature step (`make temperature-step`) takes each searched code from the lock deck of bench `tuned` first. At tt, 1.20 V, -40 C (crossing tt_cold, schematic) ngspice stopped that lock at 61.5008 us with a time step too small, naming the node IREF, after DONE had risen at 43.75 us (run `build/tempstep/lock_tt_cold`, `TEMPERATURE_STEP_LOCK=1 signoff sim crossings/crossings.toml temperature_search --corner tt_cold`). This is the stop described in the note on the time step of the lock transient.

## What was done

The bench then ran `crossings/search.sp`, the lock deck's first 75 us with the same circuit, and ngspice stopped it at the same instant. The code no longer changes once DONE is high, so the bench reads it from the code lines written up to the stop, when DONE has been high for at least 1 us, after it has read the log for a failed operating point. Both runs gave code 10. The run recorded in `doc/crossings.md` was made with `make temperature-step LOCK=0`, which skips the lock deck and takes the code from the search deck alone.

## Check at 125 C

At tt, 1.20 V, 125 C the lock deck ran to its end (run `build/tempstep/lock_tt_hot`, schematic). It found code 2, as the search deck did, and locked VTUNE at 0.5761 V in 71.3 us from EN. The trim at the same code and temperature put the master at 1001.5 kHz at 0.5774 V (run `build/tempstep/hot_with_hot`), 1.3 mV from the loop's own VTUNE, so the trim stands in for the loop.
