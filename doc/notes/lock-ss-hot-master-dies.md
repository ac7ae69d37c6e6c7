# Master dies after DONE at ss_hot

## Problem

In the clean-clone CI run of the commit that renamed the detector's inner nodes, the lock deck of bench `tuned` ran to 105 us at every corner, but at ss_hot VTUNE still moved at the end, so the bench gave no figures there. The search ended on code 0 with DONE 53.75 us after EN, about 14 us later than at the other corners, since the master ran slow at every code.

## What the run shows

The same deck was run again by hand with the master's nodes, OSC and the pump's UP and DN saved (extracted core, ss_hot, 1641 s of analysis). Through the search the master oscillated with node 1's common mode at 0.69 V. After DONE the pump's first corrections put steps of 0.1 to 0.2 V on VTUNE through the filter's 160 kohm. Within 4 us node 1's common mode climbed to 0.99 V and node 2's fell to 0.49 V, the amplitude fell from 180 to 16 mVpp, and at 64.5 us the master stopped. UP then stayed high, VTUNE ran to 1.06 V, and 32 us later OUTSIDE restarted the search, too late for the deck's end.

| Time from the start | Amplitude | Node 1 common mode | Node 2 common mode | VTUNE |
|---|---|---|---|---|
| 59.0 us, searching | 139.9 mVpp | 0.691 V | 0.687 V | 0.540 V |
| 62.0 us, pumping | 153.7 mVpp | 0.843 V | 0.618 V | 0.585 V |
| 63.0 us | 97.3 mVpp | 0.937 V | 0.566 V | 0.594 V |
| 64.0 us | 16.0 mVpp | 0.991 V | 0.494 V | 0.635 V |
| 65.0 us, stopped | 1.5 mVpp | 1.014 V | 0.448 V | 0.917 V |

## Cause

This is the master's common mode running away at 125 C, the fault that the CMFB loop gain of 5.4 to 12.7 dB allows (doc/notes/master-common-mode-top-hot.md), reached here by the steps on VTUNE rather than by the top of its range. The earlier run that locked at ss_hot, 69.6 us after EN, had the detector driving OSC back, which loaded the comparator, so the master's edges and the pump's first pulses differed. The same death after DONE was seen at ss_hot in an earlier CI run at a truncation tolerance of 3 and then taken for the simulator's.

## Fix

None in this block. The rows of bench `tuned` at ss_hot wait for the folded-cascode gm cell and its CMFB, which hold each node within 10 mV of VCM. They stay in signoff/pending with this run's figures.

## On the schematic

Bench `tuned` on the schematic at ss_hot (`signoff sim signoff/lpf.toml tuned --schematic`, commit d982812, same circuits) kept its master through the pump's first corrections. It searched code 0, raised DONE 50.8 us after EN and locked 88.0 us after EN with VTUNE at 0.450 V, and its held slave gave 996.9 kHz. So the runaway comes with the drawn core, whose extra capacitance leaves the master slow at code 0, so that the pump drives VTUNE up from VMID where on the schematic it drives it down. The lock is within the 100 us limit there but 20 us later than at any other corner, so the CMFB of the folded-cascode gm cell must hold the extracted core as well.
