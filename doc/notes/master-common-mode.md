# Master common mode off VCM

## Problem

Row master_common_mode asks each master node's common mode within 10 mV of VCM. It is missed at tt, ff_hot and ff_cold, and node 2, which carries no limiter current, is off as well.

## What sets each node

Bench `master` now also prints the common mode of the slave integrator's output, a node with a single cell and its input on VCM, and the limiter's net current into node 1. Figures from the schematic, runs `build/master/final_<corner>` (limiter currents from `build/master/cm1_<corner>`).

| Corner | Node 1 (mV) | Node 2 (mV) | Slave integrator (mV) |
|---|---|---|---|
| tt | 22.2 | 13.1 | 23.4 |
| ss_cold | 5.7 | -3.7 | -0.8 |
| ff_hot | 28.9 | 22.2 | 35.9 |
| ss_hot | -4.2 | -6.7 | -9.3 |
| ff_cold | 63.1 | 44.7 | 73.0 |

The slave integrator, which has no limiter, sits as far off VCM as the master. The offset is the gm cell's own systematic error between its load and tail currents, divided by a CMFB loop gain of 5 to 13 dB. The fix belongs in circuits/gm_cmfb.sp and the gm cell, where the other helper is raising the loop gain. With mismatch the slave node sits up to 91 mV off VCM (bench `master_matching`, sample 13).

The master is symmetric except for the limiter on node 1, so the difference between node 1 and node 2 is the limiter's share. It is 9.1 mV at tt and 18.4 mV at ff_cold. The limiter's damping return exceeds its damping sink by 264 nA at tt and 510 nA at ff_cold, and the controlled pair's sinks exceed their returns by 95 nA and 76 nA.

## Attempt on the limiter

The damping pair was widened from 2 um to 8 um, which lifts its sources and gives the tails more Vds without changing the weak-inversion damping, and the controlled returns were raised by 5 %. The damping excess fell only to 218 nA at tt and 458 nA at ff_cold, and node 1 stayed at 22.0 mV and 63.1 mV (runs `build/master/cm2_tt`, `build/master/cm2_ff_cold`). The error at tt moved from -0.08 % to -0.18 %, so the change was taken back. The excess does not come from the tails' Vds, and a return mirrored from a replica of the damping tail is the next thing to try.

Earlier attempts on the same row are in the notes on the master's common-mode shift and on the master amplitude loop.
