# Common-mode loop margin of the slave's node S3

## Problem

Bench `gm_cell` held the CMFB phase margin only on a stand-in for node 1 of the Q 0.541 section: a 1.848 damping cell, 30 fF of wiring, and the input and feedback cells' inputs on VCM. It read 58.9 degrees at worst, at ff_cold. Broken in place in the slave, node S3 (node 1 of the Q 1.307 section) misses the 45 degrees of the specification at code 0 at most corners.

The bench now breaks the loops of slave nodes S1 and S3 in place, each on its own bias lines with the code buffers and wire loads of lpf_top, at codes 0 and 15, without and with 0.5 pF a side on the outputs, at seven VTUNE points from the window's low to its high threshold. With the CMFB amplifier as it was (schematic, `signoff sim signoff/lpf.toml gm_cell` at each corner on commit 9997aaf, which holds the old amplifier):

| Corner | S3, code 0 | At VTUNE | S1, code 0 | S3, code 15 |
|---|---|---|---|---|
| tt | 46.5 degrees | 0.589 V | 54.2 degrees | 78.8 degrees |
| ss_cold | 47.8 degrees | 0.521 V | 57.5 degrees | 80.0 degrees |
| ff_hot | 50.8 degrees | 1.084 V | 59.9 degrees | 78.7 degrees |
| ff_cold | 40.4 degrees | 0.652 V | 50.2 degrees | 73.7 degrees |

At ss_hot, with the old amplifier and the deck of commit 90c51ae, the AC analysis's own operating point at the window's high threshold (0.793 V) failed gmin and source stepping and went on from a transient op, so the bench refused the run.

## Cause

S3 carries the 0.773 damping cell, whose tails load the node's common mode far less than the 1.848 cell does on S1. At code 0 the loop gain of S3 is therefore 25.4 dB against 12.8 dB on S1 at ff_cold, at about the same 1.6 MHz crossover, so the node pole lies about four times lower and gives its whole 90 degrees by the crossover. The second pole is the control line CMC, the diode's gm against the gates of the controlled loads of three cells, and it lay near the crossover. Code 15 puts about 15 pF more common-mode load on the node, which brings the crossover down to about 0.5 MHz and keeps 73.7 degrees or more.

## Fix

The CMFB amplifier carries twice its current with twice its widths: sense pairs of 2/4 um, tails of 8 uA each at nominal bias, the control-line diode 90/4 um. Every current density and so every voltage stays, the loop gain stays within 0.2 dB, and the diode's gm doubles against a control line whose capacitance is mostly the loads' gates, so its pole rises nearly twice. Each integrator draws 8 uA more, 48 uA in all, and the supply current at tt is 0.559 mA. The same cell sits in the master and the drawn core, which grows to 1.255 mm2 and still passes DRC and LVS. The figures below come from the clean-clone CI run of commit 90c51ae (schematic).

| Corner | S3, code 0 | S1, code 0 | S3, code 15 |
|---|---|---|---|
| tt | 57.0 degrees | 61.5 degrees | 85.1 degrees |
| ss_cold | 58.3 degrees | 64.6 degrees | 85.8 degrees |
| ff_hot | 63.0 degrees | 66.2 degrees | 85.1 degrees |
| ss_hot | 65.3 degrees | 70.6 degrees | 88.9 degrees |
| ff_cold | 50.2 degrees | 55.7 degrees | 81.5 degrees |

Three times the current and widths gave 55.9 degrees at ff_cold, code 0, on three VTUNE points, for another 48 uA, so twice was kept.

## Node S3 near the top of the window

At tt, ss_cold, ff_hot and ss_hot the return ratio of S3 is negative at DC at the window's high threshold (-25.3 at tt, -15.8 at ss_cold, -23.6 at ff_hot and -21.7 at ss_hot, in the same run), and at ff_cold it stays positive. Once the loop of S3 is opened, the section's two nodes regenerate in common mode through the section's integrator and feedback cell, so the opened loop has one unstable real pole, and the closed loop holds it with one counterclockwise turn of the Nyquist plot around -1. The bench counts that turn and takes the margin from the phase tracked from -180 degrees. A loop of the same kind between the master's two nodes runs its common mode away at the top of VTUNE at 125 C (doc/notes/master-common-mode-top-hot.md). In the slave each node's own loop holds it.

## Mismatch samples

In the same run bench `matching` gave figures for 10 of its 16 samples, where the run of commit 2626119 gave 14. The first held deck's operating point failed gmin and source stepping in samples 3, 5, 6, 7 and 12, from the schematic core's node voltages and again from the deck's own transient op. In sample 15 the master moved only from 933.5 to 940.0 kHz between 0.600 and 0.677 V of VTUNE, and that sample gave no figure before either. Sample 3's operating point converged by dynamic gmin stepping when it was run by hand from its own transient op's node voltages with the schematic core's left out, so the start of the held deck is the next thing to change. The cutoff and DC gain with mismatch stay on the pending list with these samples.
