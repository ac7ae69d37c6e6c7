# Master stops tuning at the top of VTUNE when hot

## Problem

At tt, 1.20 V, 125 C with typical passives (crossing tt_hot, schematic), the held master at code 10, the code searched at -40 C, tunes from 602.4 kHz at VTUNE 0.600 V to 700.9 kHz at 0.857 V. Above that it stops tuning: it runs at 601.97 kHz at 0.864 V, 540.7 kHz at 0.871 V and 493.7 kHz at 0.886 V, and it does not oscillate at 0.943 V or 1.057 V. The tuning range reaches 0.95 V. These figures come from the trim of run `build/tempstep/hot_with_cold` (`make temperature-step LOCK=0`, held transients of 20 us).

## Cause

Two of the trim's held decks were run again by hand for 60 us with the master nodes saved (run folders `build/tempstep/probe_hot` and `build/tempstep/probe_hot3`, schematic). Both operating points converged with VTUNE on its hold.

| VTUNE | Master | Node 1 common mode from VCM | Node 2 common mode from VCM | Amplitude loop hold |
|---|---|---|---|---|
| 0.886 V | 2.0 us period, about 500 kHz, 176 to 199 mVpp after 40 us | +260 mV | -117 mV | 0.60 V |
| 0.943 V | dies within 5 us | +321 mV | -144 mV | falls to 0.014 V, full negative conductance |

The master's common mode leaves VCM by hundreds of millivolts at the top of the VTUNE range when hot, so the master does not run as a Gm/C oscillator there, even with its amplitude loop at full negative conductance. The 500 kHz at 0.886 V is settled, so the short held transient of the trim does not cause the fall. This is the same symptom as the master that dies at ss, 1.08 V, 125 C with fast passives (node 1 228 mV above VCM, node 2 126 mV below). Why the common mode leaves VCM was not traced. The gm cell's headroom when hot (row gm_headroom, 3.7 mV at ss_hot) is the first place to look.

## What it means for the tuning

At 125 C the master tunes only up to about 0.86 V, not to 0.95 V. With the code searched at -40 C held, the master reaches 700.9 kHz at most, and its slope of about 0.4 MHz/V below 0.83 V would need VTUNE near 1.6 V, above the supply. The loop would drive VTUNE to the rail and lose the master. A search run again when VTUNE nears an end of its window (row vtune_window) avoids the range where this happens, but the master's common mode at high bias when hot is still open.

## In the whole circuit at ss_hot

In the clean-clone CI run with the drawn core (bench `tuned`, ss_hot, extracted core), the search ended on code 0 at 60 us with VTUNE at 0.540 V. Within 5 us of DONE, VTUNE rose to 0.93 V, and it reached 1.068 V by the end. The held deck at that VTUNE found no oscillation. The pump drove up without pause, so the master's edges stopped reaching the detector. The same run before the undrawn integrators got their 1.22 pF wire load (run build/lead/tuned_ss_hot) locked at 0.570 V in 71.1 us. The master's bias lines are shared with the slave, but no mechanism linking the slave's load to the master's stop was found. The fix is not known. Row cutoff and the held rows list ss_hot as giving no figure.
