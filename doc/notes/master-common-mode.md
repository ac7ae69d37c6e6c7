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

## Where the cells' error comes from

Operating points of the master deck with the gm cell as it stands, schematic, hand runs `build/master/diag/base_<corner>.log`, slave integrator XS. The fixed loads copy XM11, one tail finger on IBIAS, but XM11's drain sits on VPB, 0.6 to 0.9 V, while the tails work at 0.15 to 0.23 V. With an Early voltage of about 1.75 V at this length XM11 carries 26 % more than a tail finger at tt and 38 % more at ff_cold, and the fixed part carries 77 to 84 % of the tail instead of the 5/8 that its ratio sets.

| Corner | Tail finger (uA) | XM11 (uA) | Fixed part of the tail | Slave common mode (mV) |
|---|---|---|---|---|
| tt | 2.04 | 2.57 | 77 % | 23.8 |
| ff_cold | 2.11 | 2.92 | 84 % | 73.3 |

The controlled part then has to make up a current that moves with the corner, and the CMFB's input-referred gain of about 12 to 20 uS a side turns each 0.1 uA of it into 5 to 8 mV.

## Replica of the tails' Vds

A pair finger on each input, half a finger's density, was put as a cascode on XM11, so that its drain sits on the pair's sources, and a copy of the load cascode at the load cascode's density was put under the reference load XM12, so that its Vds is the loads' Vds. The fixed part then carried 6.00 times the reference within 0.1 % at every corner, and with 18 load fingers the slave node sat at 7.0, -6.0, 23.6, 8.9 and 9.1 mV (tt, ss_cold, ff_hot, ss_hot, ff_cold, operating points with the limiter's pair tied as diodes, hand runs `build/master/diag/dv2_<corner>.log`). The rest is the controlled part's PMOS mirror, whose Vds of 0.30 to 0.49 V on the CMC diode against 0.15 to 0.22 V on the loads moves its ratio by 2.4 % over the corners, and the sense pair's own Early effect. A trim of the CMC diode to about 47 um would centre it.

The followers take their gates from the cell's own inputs, and that broke the operating point. Bench `gm_cell` failed its operating point at ff_cold and ss_cold (runs `build/master/gmB_<corner>`), and the master deck at ff_cold, where a transient op found the right solution and Newton's method converged from it as a node set, so only the homotopy fails. A small keeper beside the followers did not help. With the followers' gates on VCM, through a global node in a hand-run deck, the master deck converged at every corner, so the path through the signal inputs is the cause. VCM is not a port of gm_cell. VNC is, but it does not track the pair's sources, as the next section shows. A single extra pair finger sampling the tail current instead latched the master nodes at about 0.5 V above VCM when a pair cascode cut off, and cost 7 % of Gm. The gm cell was left as it was.

## VNC replica off by 0.2 V

In tune_bias, XM18 is drawn as w=2u with two fingers, one tail finger of current, while its comment asks for two. XM20 feeds it 2 uA through XM21, so the pair replica XM19 carries almost nothing and SR sits at 0.389 V against 0.194 V on the pair's sources at tt. VNC is therefore about 0.2 V above its design, which gives the pair Vds and takes it from the pair cascodes. A device with XM21's density on VNC would sit 20 mV above the pair's sources once XM18 is 4 um wide, and could then hold XM11's drain without a signal input.

## Next step

Give gm_cell a VCM port and gate the two replica followers from it, or widen XM18 in tune_bias and hold XM11's drain from VNC. Either changes a file outside the master's blocks, integrator.sp with the layout's gm cell ports, or tune_bias.sp.
