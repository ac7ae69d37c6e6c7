# First trials of the threshold amplitude loop

## Design

The loop in the limiter is described in the note on the master amplitude loop. These are the failures on the way to it, all from bench `master` on the schematic.

## Fixed ratio raised to 1.7

Before the loop, the negative pair's tail was raised from 1 uA to 1.5 uA, 1.7 times the damping, as the fallback with start margin.

| Corner | Amplitude (mVpp) | Drift in 5 us (%) | Error against Gm/C (%) |
|---|---|---|---|
| ff_cold | 249 | 0.0 | -9.8 |
| ss_hot | 263 | +13.2 | 0.0 |

At ss_hot the master was still growing at 30 us, and at ff_cold it sat at 249 mVpp with a larger error. The fixed ratio was dropped.

## Hold capacitor referred to VSS

The first loop had its hold capacitors from the hold node to VSS. They start at 0 V with the supply, which turns the control device fully on, and the 0.6 uA preset source needed about 7 us to pull the hold up. The master grew to 1.84 Vpp at tt and 1.47 Vpp at ss_hot before the pump brought it back. The capacitors now go to VDD, so the control current starts at zero, and the preset sinks 5 uA from NREF only while it is active.

## Threshold too high

With detector loads of 1.5 uA against 1 uA tails, the 0.5 uA excess on 56 kohm plus 2/gm gave 244 mVpp at tt. The pair's 2/gm was about 190 kohm, not the 74 kohm of a weak-inversion estimate. The loads are now 1.25 uA, which gives 145 mVpp at tt.

## Leak too strong

A leak of about 0.4 of the pump, tried to make the hold slew alike both ways, let the amplitude run away to 1.44 Vpp at ss_cold: the pump's PMOS line and the leak's IBIAS finger do not keep their ratio over the corners, and the pump cannot win when the leak needs more than about 80 % of its duty. The leak is back at about a fifth of the pump.

## Operating point without oscillation

Without oscillation nothing pumps the hold, so the leak pulls it down and the control current grows. At ss_cold the operating point before `.ac` then failed (gmin and source stepping) and became a transient op, which the bench showed as v(vcm) near 0 V. A clamp of the hold 0.8 V below VDD and a nodeset on the hold did not help. Short PMOS limits in series with the control device and its returns (XMCL, XMCLP, XMCLN, about 6 uA) now bound the control current, and the operating point converges at every corner.

## Start-up at the slow corners

At ss_cold and ss_hot the envelope did not settle within 30 us in most variants. Either the kick's amplitude was cut by the pump's proportional step (0.5 uA on 150 kohm, 75 mV on the hold, which divides the control current by about ten at -40 C), or the preset sat below the operating current and the leak wound the hold up while the amplitude was below the threshold, so it overshot by 20 to 50 % and relaxed over 10 to 20 us.

| Variant | Corner | Envelope 5, 10, 15 us (mVpp) | Final (mVpp) | Drift (%) |
|---|---|---|---|---|
| 100 kohm, preset 1.2 uA, no limit | ss_cold | 119, 141, 121 | 114 | -1.4 |
| 100 kohm, preset 1.2 uA, no limit | ss_hot | 132, 193, 165 | 164 | -3.1 |
| 150 kohm, preset 2 uA, clamp | ss_cold | 57, 144, 118 | 114 | -0.4 |
| 150 kohm, preset 2 uA, clamp | ss_hot | 123, 191, 164 | 162 | -1.2 |
| 150 kohm, preset 2 uA, 3 uA limit of 4 um length | ss_cold | 39, 24, 136 | 101 | -42 |
| 150 kohm, preset 2 uA, 6 uA limit of 4 um length | ss_hot | 25, 28, 165 | 148 | -37 |
| 100 kohm, 0.25 uA pump, preset 3.3 uA, 6 uA limit of 1 um length | ss_cold | 55, 132, 158 | 126 | +14 |
| 100 kohm, 0.25 uA pump, preset 3.3 uA, 6 uA limit of 1 um length | ss_hot | 106, 182, 187 | 166 | +11 |
| 100 kohm, preset 2 uA, 6 uA limit of 1 um length | ss_cold | 84, 142, 122 | 116 | -3.3 |
| 100 kohm, preset 2 uA, 6 uA limit of 1 um length | ss_hot | 131, 190, 155 | 161 | -4.6 |

The long current limits starved the start, because their drop at the operating current lowered the control current below the damping. Only the limited variants kept the operating point at ss_cold. The clamp on the hold and the nodeset alone did not.
