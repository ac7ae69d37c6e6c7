# Amplitude loop preset lost at its release

## Problem

The preset set the hold node HOLD, while the integral capacitor sits on HOLDC behind the 100 kohm zero resistor. HOLDC was still 116 mV above HOLD when the preset ended at ss_hot, so HOLD followed it up by about 50 mV at release. In the same 0.5 us the preset current fell slowly with the starved ramp on DLY1 while the preset switch was still closed, which raised HOLD further. The pump never fired in that time. The control current started far below its preset, the leak wound the hold down for 5 us, and the envelope overshot.

Bench `master` on the schematic, preset at 2.5 uA (runs `build/master/v1_<corner>`):

| Corner | Envelope 5, 10, 15 us (mVpp) | Amplitude (mVpp) | Drift (%) | Start (us) |
|---|---|---|---|---|
| ss_hot | 172, 182, 163 | 165.2 | -2.71 | not held |
| ss_cold | 139, 138, 124 | 119.6 | -0.92 | 8.4 |

## Fix

The preset switch XSP now sets HOLDC, and HOLD follows it through 100 kohm and 1 pF in 0.1 us. An inverter gives ARMEDB from ARMED, and the preset current stops on ARMEDB, one gate after the switch opens. The preset current is 2.5 uA (XMP twice XMC), above the operating current at every corner, so the start always wins and the loop settles from above.

With the fix and the 100 kohm zero (runs `build/master/v3_<corner>`):

| Corner | Envelope 5, 10, 15 us (mVpp) | Amplitude (mVpp) | Drift (%) | Start (us) |
|---|---|---|---|---|
| ss_hot | 190, 166, 168 | 161.8 | +0.08 | 2.7 |
| ss_cold | 120, 119, 118 | 118.2 | -0.02 | 2.3 |

ss_hot still rang, as the note on the envelope loop's damping describes.
