# Envelope loop underdamped at ss_hot

## Problem

With the preset fixed, the envelope at ss_hot still rang with a period of about 9 us. Peaks of the envelope, read from node 1's half-period peaks, were 191, 142, 168, 157 and 162 mVpp (bench `master`, schematic, run `build/master/v3_ss_hot`). At ff_hot it rang less, with 188, 151, 172 and 161 mVpp.

The loop is an integrator (the envelope) closed through a proportional and integral hold. Its damping ratio is R sqrt(K Ch) / 2, where K is the envelope and detector gain. K is lowest at ss_hot, so the loop's natural frequency there, about 0.7 Mrad/s, fell below the hold's zero at 1 / (100 kohm x 5 pF) = 2 Mrad/s, and the damping ratio came to about 0.2.

## Fix

The zero resistor XRZ is 200 kohm, which doubles the damping ratio and halves the zero's frequency. The pump's 0.5 uA now steps the hold by 100 mV at full duty and by about 20 mV at the settled duty.

Bench `master` on the schematic with 200 kohm (runs `build/master/v4_<corner>`):

| Corner | Envelope peaks (mVpp) | Drift (%) |
|---|---|---|
| ss_hot | 188 at 4 us, 154 at 9 us, then 160 from 13 us | -0.03 |
| ff_hot | 179 at 2 us, then 165 from 5 us | -0.02 |

At ss_hot one undershoot of 4 % remains after the overshoot from the preset, and the envelope is flat from 13 us.
