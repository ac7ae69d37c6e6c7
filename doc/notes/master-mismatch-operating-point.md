# Master mismatch samples without a bias

## Design

Bench `master_matching` runs the deck of bench `master` at each of 16 seeded mismatch samples at tt. It drops the deck's includes of the leaf cells, which come from the sample's netlist, and reads the deck's log. A sample whose operating point failed is refused.

## Problem

In 11 of the 16 samples the operating point at the DC supply fails (gmin and source stepping) and ngspice goes on from a transient op. The bench's proof shows the bias off, with VCM at 0.10 V and IBIAS at 2.3 nA against 0.65 V and 8.8 uA in the samples that converge. The limiter of the last commit fails in the same way at samples 1, 2 and 3 (run `build/master/mm_head`), and which samples converge moves between limiter versions, so the limiter is not the cause. The zero-current state is the bias block's, in circuits/tune_bias.sp, which is another helper's file. Bench `matching` refuses 7 of its samples for what is likely the same reason.

## Results

Bench `master_matching` on the schematic, run `build/master/mm2`, samples 5, 12, 13, 14 and 16, which converged.

| Figure | Worst over the samples | Limit |
|---|---|---|
| Amplitude | 111.9 to 160.7 mVpp | 100 to 170 mVpp |
| Drift in 5 us | -0.023 % | within 2 % |
| Start | 3.5 us | at most 10 us |
| Common mode | 56.4 mV | at most 10 mV |
| Error against the slave integrator | +1.80 % | within 1 % |

Each sample took about 53 s of one thread, so 16 samples take about 14 CPU minutes. The error with mismatch is the mismatch between the master's and the slave's integrators, and the common mode follows the cells' CMFB as in the note on the master's common mode.

## Enable low and a supply sweep, without the limiter's rest state

Bench `master` was given its own EN source, low in the operating point, and bench `master_matching` a second try from a node set at the end of a DC sweep of VDD up to the corner's supply, both on the extracted core (run build/lead/mm17, tt, 16 samples). Without a rest state of node 1 in the limiter, the master's DC loop holds node 1 near zero, where the comparator's hysteresis makes the operating point bistable, and 10 of the first 13 samples failed their operating point, against 6 of 16 with EN following the supply (run build/lead/mm16). Both changes were taken out. The limiter's rest state that makes them work moved the extracted core_match error to -3.30 % at ff_hot and -2.05 % at ff_cold, so it is not in the design yet.

## Power-up start with no operating point

Bench `master` now starts its transient from zero with `uic`, the supply, IREF and VTUNE ramping from zero over 1 us and EN following the supply, as the master starts on silicon. No operating point is solved. The bench proves the bias from the transient instead. It prints VCM and the IBIAS mirror's current averaged over the last 5 us (`vcm_op_v`, `ibias_op_ua`) and fails when IBIAS ends below 1 uA, which the zero-current state (2.3 nA) cannot pass. The amplitude, drift and start-up figures are unchanged.

The slave integrator's unity-gain frequency came from an .ac run, which needed the operating point at the DC supply. The deck now drives the slave input with 10 mV peak differential at 1 MHz and reads the gain from the integrator's own input pins to its output over the last ten periods (`tone` in lpf/measure.py). The gain falls as 1/f there, so the unity-gain frequency is 1 MHz times that gain. At tt without mismatch it gave 959.07 kHz against 959.27 kHz from the .ac run of the earlier deck (bench `master`, extracted core, build/lock/mtone against the earlier deck run by hand). At 40 mV peak the cell's compression lowered it to 957.59 kHz, so the tone stays at 10 mV.

Open, the slave integrator's output sat wherever its mismatch offset times its DC gain put it, up to 0.455 V off zero in sample 11. There its phase at 1 MHz was -68 degrees, and the error read -4.30 % (run build/lock/mm). The .ac run of the earlier deck, on the same sample, read +3.35 %. Neither measured the integrator in the state the slave's own loop holds it. The deck now feeds the slave output back to its input with a gain of one through ideal sources, and the gain is still read between the integrator's pins. Every sample's output then stays within 4.1 mV of zero, with a phase of -90.2 to -90.3 degrees.

## Results

Bench `master_matching` at tt with the extracted core gives figures in all 16 samples (run build/lock/mm2), each deck taking 47 to 67 s. In the earlier deck the operating point failed in samples 3, 6, 8, 10, 12 and 15 even from a node set.

| Sample | Amplitude | Start | Common mode | Error | IBIAS |
|---|---|---|---|---|---|
| 1 | 180.7 mVpp | 2.25 us | 53.4 mV | -0.16 % | 8.86 uA |
| 2 | 205.3 mVpp | 2.27 us | 48.9 mV | +0.56 % | 9.04 uA |
| 3 | 223.8 mVpp | 2.75 us | 31.5 mV | -0.46 % | 8.38 uA |
| 4 | 178.6 mVpp | 2.30 us | 30.3 mV | -1.31 % | 8.92 uA |
| 5 | 196.6 mVpp | 2.30 us | 33.4 mV | -0.36 % | 8.76 uA |
| 6 | 154.8 mVpp | 1.90 us | 41.4 mV | +0.61 % | 8.48 uA |
| 7 | 187.2 mVpp | 2.75 us | 48.3 mV | -0.65 % | 9.01 uA |
| 8 | 154.4 mVpp | 1.81 us | 31.7 mV | +1.05 % | 8.70 uA |
| 9 | 200.6 mVpp | 2.76 us | 53.8 mV | +0.24 % | 8.33 uA |
| 10 | 181.9 mVpp | 2.48 us | 63.2 mV | -0.34 % | 8.80 uA |
| 11 | 184.5 mVpp | 2.28 us | 28.0 mV | +0.96 % | 8.81 uA |
| 12 | 181.1 mVpp | 2.27 us | 57.3 mV | +0.25 % | 8.75 uA |
| 13 | 138.4 mVpp | 2.18 us | 59.2 mV | +0.80 % | 8.43 uA |
| 14 | 189.1 mVpp | 2.26 us | 43.5 mV | +0.87 % | 9.09 uA |
| 15 | 178.8 mVpp | 1.85 us | 25.3 mV | +0.41 % | 8.54 uA |
| 16 | 208.9 mVpp | 2.81 us | 31.1 mV | +0.43 % | 8.47 uA |

The drift over the last two 5 us windows stays within 0.31 %. The amplitude misses its 170 mVpp top in 13 samples and the common mode its 10 mV in all 16, as without mismatch. The error misses 1 % in samples 4 and 8.

Without mismatch (bench `master`, extracted core, run build/lock/master) the new deck gives an error of +0.73 % at tt, +0.70 % at ss_cold, -0.84 % at ff_hot, +1.10 % at ss_hot and +0.13 % at ff_cold, against +0.70 % at tt, -0.83 % at ff_hot and +1.06 % at ss_hot from the .ac runs of the earlier deck (run build/lead/master5). The amplitude, 167.4 to 177.2 mVpp, and the common mode, 2.4 to 66.4 mV, are those of the earlier deck.
