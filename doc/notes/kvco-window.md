# Tuning gain window and tails from an rsil replica

## Problem

The row `kvco` divides the change of the unit cell's Gm per volt of VTUNE by 2 pi times a fixed 8 pF and asks for 0.69 to 1.1 MHz/V at every corner. It reads 0.97 at tt, 1.25 at ss_cold, 0.70 at ff_hot, 0.49 at ss_hot and 1.83 at ff_cold (bench `tuning`, schematic, runs `build/gmcell/final_tun_<corner>`).

## Cause

Kvco is the product of two factors. The first is the change of Gm per microampere of tail current. It falls with gm/Id and with the degeneration, and it runs from 0.72 of its tt value at ss_hot to 1.24 at ff_cold. The second is the V to I's slope, which its 29 kohm rsil sets, so it follows 1/R, from 0.67 at ss_hot to 1.47 at ff_cold. Both grow at cold, so Kvco spreads by 3.8 times against a window of 1.6 times. A slope that rises about as R^0.75 would hold the window. Every element at hand (rsil, a MOS gm, a triode MOS) gives a slope that falls with temperature.

The loop itself sees Kvco over the capacitance at lock, which is Gm at VMID over 2 pi times 1 MHz. On that scale the same runs give 0.97, 1.07, 0.88, 0.69 and 1.37 MHz/V. The architecture's fractional V to I aims at that figure, and the row's fixed 8 pF adds the whole untuned Gm spread to it.

## Attempts

Each attempt was run on the schematic and taken out again.

| Attempt | Kvco at tt, ss_cold, ff_hot, ss_hot, ff_cold | Runs |
|---|---|---|
| Tails from IREF, slope from 29 kohm of rsil (the present circuit) | 0.97, 1.25, 0.70, 0.49, 1.83 | `build/gmcell/final_tun_<corner>` |
| V to I pair 5/2 um instead of 40/2 um, so its 1/gm takes part of the slope | 0.74, 0.85, 0.54, 0.30, 1.39 | `build/gmcell/kv1_tuning_<corner>` |
| V to I pair undegenerated (70 um of rsil) on 3 uA tails | 1.34, 1.66, 0.98, 0.77, 2.43, and the Gm range fell to about -11 % and +8 % | `build/gmcell/kv2_tun_<corner>` |

## Tails from an rsil replica

Tails set by a voltage across an rsil replica would hold I_tail R, and so the linear range. They also make the untuned Gm follow 1/R. From the measured Gm at VMID and a Gm that grows as about the 0.6th power of the tail current, the untuned cutoff would run from about 0.51 MHz at ss_hot to 1.9 MHz at ff_cold, against a bank of 0.60 to 1.55 of nominal. So they were not built. The THD row keeps its margin through the degeneration instead.

## Still open

The `kvco` row stays unmet at ss_cold, ss_hot and ff_cold. You meet it either with a slope that rises with the resistor's spread, which this kit's passives do not give, or with the row measured over the capacitance at lock, which is a change to the project's own row and not made here.
