# Time step too small in the charge pump bench

## Problem

The `pfd_cp` bench stopped with "Timestep too small" about 1 ns after a clock or master edge, with the trouble reported on the shared clock input node or on the NREF line, at tt and at ff_hot. The method was gear with reltol 1e-4. The time of the failure moved from run to run as the bench changed.

## Cause

The bench holds four copies of the block on one clock, one NREF line and one master stimulus, so many flip-flops and pump switches toggle in the same instant. With gear, ngspice could not step through that instant with the kit's MOS model. More Newton iterations (itl4), a 1 Tohm shunt on every node, separate clock drivers and smoother clock edges each moved the failure but did not remove it. No fault in the circuit was found: every run that passed gave the same pump currents to four digits.

## Fix

The bench sets `.option method=trap rshunt=1e12`, which passed where gear failed at tt. It also drives the clock through 1 kohm into a 1 pF line, for edges of about 2 ns without the corners of a ramp. That passes at tt. At ff_hot it still stops at 16.5 us on the NREF line. With 1 pF on NREF, ff_hot passed and tt stopped at 6.2 us, so the bench keeps 200 fF and ff_hot stays open. A whole-circuit deck that stops in the same way can take the same options.

## Later cause

The stops came from a fault in the block, not from the simulator. Two inner nodes of `pfd_cp` were spelled like its DONE and OSC ports in lower case, so each input was driven back by its own buffers (doc/notes/pfd-inputs-driven-back.md), and the three copies on the slow master's line fought each other through their latches at every edge. With the nodes renamed, the bench runs to its end at all five corners with gear, the default tolerances and one NREF line (bench pfd_cp, schematic), and the trapezoidal rule and the shunt are gone from the bench.

The divider is held in reset until DONE, so the bench now counts eight reference periods from the third edge after DONE.
