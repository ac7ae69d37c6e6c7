# Master frequency error at ff_hot

## Problem

At ff_hot the master runs 1.41 % below the slave integrator's unity-gain frequency, against a limit of 1 % (bench `master`, schematic). The other corners lie between -0.16 % and +0.03 %.

## What sets it

Two trials at ff_hot, bench `master` on the schematic, each changing one thing.

| Trial | Amplitude (mVpp) | Error (%) | Run |
|---|---|---|---|
| Detector loads 1.25 uA, cload 120 fF | 164.8 | -1.41 | `build/master/f1_ff_hot` |
| Detector loads 1.225 uA, cload 120 fF | 154.3 | -1.34 | `build/master/thr_ff_hot` |
| Detector loads 1.225 uA, cload 240 fF | 154.3 | -0.57 | `build/master/cload240_ff_hot` |

The amplitude, and so the limiter's compression of the cells' Gm, moves the error by only 0.07 % for 10 mVpp. Each 120 fF of cload moves the error by +0.77 % at every corner alike, as 60 fF of floating equivalent on 8 pF predicts. The cload value is therefore an offset that cannot follow the corner spread of 1.4 %. The spread itself comes with the cells at ff_hot, where the gm cell has the least headroom and Gm/Go, and where the master's nodes sit 22 to 29 mV above VCM while the slave's input sits on VCM.

## Proposal

Set cload to 200 fF in circuits/core.sp, which is not this helper's file. From the figures above it would give about -0.83 % at ff_hot, +0.43 % at tt, +0.38 % at ss_cold, +0.54 % at ss_hot and +0.29 % at ff_cold, inside 1 % at every corner. This is an estimate from the measured slope, not a run.

## Cause: the master cells' input common mode

The master cells take their inputs from the master nodes, which sit 23 to 28 mV above VCM at ff_hot, while the slave integrator of the bench takes its input on VCM. The slave integrator's unity-gain frequency was measured twice at the same bias, with its input on VCM and 25 mV above it (hand runs `build/master/diag/ugfcm_<corner>.log`, schematic).

| Corner | Input on VCM (kHz) | Input 25 mV above (kHz) | Change |
|---|---|---|---|
| tt | 1021.8 | 1021.0 | -0.08 % |
| ff_hot | 896.0 | 879.3 | -1.86 % |

At ff_hot the pair works at the edge of saturation, so a higher input common mode lifts its sources, takes Vds from it and lowers Gm. That accounts for nearly all of the -2.33 % of bench `master` at ff_hot in the clean-clone CI run of the schematic. The limiter does not: its small-signal load on node 1 at the hold voltage of each corner is 74 to 81 fF a side at all five corners (hand runs `build/master/diag/yl_<corner>.log`), a spread of 0.04 % in frequency.

The error at ff_hot therefore goes with the master's common mode, and a cload cannot follow it. It closes with the common-mode fix that the note on the master's common mode describes, and the slave integrators of the filter, whose inputs are other integrators' outputs, see the same shift.
