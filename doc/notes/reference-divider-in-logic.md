# Reference divider in the search logic

## Problem

The lock deck of bench `tuned` took 3600 to 3840 s of analysis a corner in the clean-clone CI run of commit fe9f84d, against the 45 CPU minutes (2700 s) that it may take, and bench `tuned` set CI's length.

## Cause

ngspice evaluates every device at every Newton iteration, so the deck's time is its number of time points. After DONE the deck wrote 1200 to 1360 points a microsecond. A run of the whole filter with the pump acting and CLK running (deck of the held transient with HOLD released and CLK through 1 kohm, tt, extracted core, 4 us to 8 us) took about 290 points in every 250 ns CLK period, about 70 at each CLK edge. Each edge switched the clock buffers and both flip-flops of the transistor divider in `pfd_cp`, at steps of 5 to 20 ps for about 1 ns. A CLK edge of 0.3 ns in place of 2 ns saved 2.5 % of the points and 4 % of the CPU time, and a tanh-shaped edge without breakpoints saved 8 % of the points at 6 % more CPU time, so the edges cost points by the gates that switch and not by their shape.

## Fix

The divider by four now sits in `cap_search`, which is clocked by CLK anyway. It is a two-bit twisted ring held at zero while DONE is low, and its output `reference` rises one clock cycle after DONE and then at CLK divided by four. `pfd_cp` takes this reference on its REF port in place of CLK, buffers it like its other inputs and gates it with the pump's enable as before. The detector no longer sees CLK, so 44 devices and eight switching events a microsecond leave the analog part. In the lock deck the logic's reference reaches REF through a dac_bridge with 2 ns edges and 1 kohm, as CLK did.

The first lock run without any analog CLK (ss_hot, extracted core) wrote 28 "time reversal" errors of the Icarus shim at 13 of the logic's clock edges. With no ramp at CLK the time step ran long up to each clock event of the logic, the step that reached the event was then rejected, and ngspice stepped back past the time that Icarus had already reached. The lock deck therefore keeps CLK's source, 2 ns edges through 1 kohm into 50 fF, as the wire to the logic's clock input. No device loads it, but its breakpoints keep the step short at every clock edge, and the run then wrote no such error.

The logic bench checks the reference's first rise one cycle after DONE, its 1000 ns period and 500 ns high time, and that it stays low from two cycles after DONE falls. The reset test counts it among the outputs. Bench `search_cosim` measures the reference through d_cosim (tt: 249.65 ns after DONE, 1.0001 MHz).

## Result

Bench `tuned` at the five corners (extracted core) gave the same codes and the same lock times to 0.05 us as before, with the lock deck's CPU time 33 % to 48 % lower. doc/notes/lock-deck-cpu-time.md has the table. Bench `pfd_cp` (schematic) gives 2.479 and 2.453 uA of UP and DN current at tt, as with the detector's own divider, and 2.827 and 2.752 uA at ff_hot.
