# Common-mode loop gain on node 1

## Problem

The common-mode loop on node 1 of a damped loop has 12.0 dB of gain at tt, 10.4 dB at ss_cold, 12.2 dB at ff_hot, 5.4 dB at ss_hot and 12.6 dB at ff_cold, against about 30 dB in the plan (bench `gm_cell`, schematic, runs `build/gmcell/base_<corner>`).

## Cause

The loop splits into the CMFB amplifier, -12.1 dB from the sensed common mode to CMC, and the cells, +24.1 dB from CMC to the node. Both are flat up to 100 kHz at tt. With the damping cell's inputs moved from node 1 to VCM, the cells' part rose to 62.4 dB. So the node's common-mode resistance is set by the damping cell, whose inputs sit on its own outputs (bench `gm_cell` with diagnostic prints, tt, schematic, runs `build/gmcell/diag_tt` and `build/gmcell/diag2_tt`).

A common-mode step on the damping cell's inputs moves its sources, and its tails answer with their output conductance. Each tail of the 1.848 cell has gds 19.5 uS at 34 uA, an Early voltage of only 1.75 V for an sg13_lv_nmos of 2 um. More Vds hardly helps, so the conductance is not the edge of saturation.

## Attempts

Each attempt was run on the schematic and taken out again.

| Attempt | Loop gain, code 0 | Phase margin, code 0 | Runs |
|---|---|---|---|
| Sense devices 4/4 um instead of 1/4 um | 17.3 dB at tt | 46.2 degrees at tt, 45.9 at ff_cold | `build/gmcell/cm1_gm_cell_<corner>` |
| VCM about 50 mV higher, 40 mV more on the tails | 12.6 dB at tt, 7.4 at ss_hot | 59.8 degrees at tt | `build/gmcell/vcm1_gm_cell_<corner>` |
| Tails 4/4 um fingers from a local bias (two more devices), fixed loads 13 fingers | 14.7 dB at tt, 15.2 at ss_cold | 50.1 degrees at tt, 48.0 at ss_cold | `build/gmcell/nb4_gm_cell_<corner>` |

The wider sense devices raise the crossover with the gain, so the margin falls with it. The longer tails raise the node's resistance but gain only 2.7 dB, and they moved Gm/Go at ff_hot to 89 (see the note on the cascode length). The previous attempt with a fixed PMOS source on CMC reached 22 dB at tt with 26 degrees at code 15.

## Still open

The loop gain stays at 5.4 to 12.7 dB (runs `build/gmcell/final_gm_<corner>`), with a phase margin of at least 58.9 degrees. At the crossing ss, 1.08 V, 125 C with fast passives it is only 2.5 dB (run `build/gmcell/final_x_gm_cell_ss_hot_fast_passives`). Raising it needs a tail with a much higher output resistance in every cell, or a CMFB amplifier with a second stage and its own compensation. The nodes sit up to 46 mV off VCM (node 1 at ff_cold) with the present gain.
