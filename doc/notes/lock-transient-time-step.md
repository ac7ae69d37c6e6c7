# Time step too small in the lock transient

## Problem

The whole-circuit lock transient (bench `tuned`, deck `tuned_lock.sp`) takes about 920 time points a microsecond at reltol 1e-4, most of them at the clock edges of the transistor-level divider and detector and at the events of the d_cosim bridges. With reltol loosened to 1e-3 the count fell to about 490 a microsecond, but ngspice then stopped with "Timestep too small" (step 2.5e-20 s) between 3 us and 29 us, about 1 ns into a clock edge in most runs. It named the node IREF, the clock node, or no node. The same stop came at reltol 3e-4, and in one run at 1e-4 with the search logic replaced by DC sources.

## What was tried

Each of these moved the stop without removing it: a shunt of 1 Tohm on every node, trapezoidal integration, gmin of 1e-10, a 1 pF clock line, a larger largest step, the search logic replaced by DC sources, IREF driven by a voltage source, and the NREF gates of the comparator, the pump and the limiter each fed from a separate ideal source. Ideal resistors in place of every rsil did not remove it either. No circuit fault was found, and runs that pass give the same figures.

## Fix

The lock deck runs at the project's reltol of 1e-4 with gear integration, and the bench runs a transient again with a largest step of 19 ns if ngspice stops with a time step too small, and a held transient a third time at 21 ns. The lock deck gets two attempts only, because each takes about 30 minutes of CPU. The bench prints `lock_attempts`. The detector's clocks are gated while it is reset (see the note on the detector clock in reset), which removed the stop from the held deck. tune_bias decouples NREF with 2 pF of cap_cmim, which a real bias line needs anyway against the gate kicks of the comparator, pump and limiter. The cause in the simulator is still open.

## Later trials

Each of these was run on the tt lock deck (schematic), which ngspice stopped at 49.2509 us, about 1 ns into a CLK edge where CLK crosses the adc_bridge threshold. A time precision of 1 fs in the search logic in place of 1 ps and `minbreak=1e-15` stopped at the same instant. A sine clock stopped at 17.25 us, again at a threshold crossing. The search logic clocked from a d_source with the same edges passed that instant and stopped at 58.91 us, which is no CLK edge. The stop therefore follows events at the analog to digital boundary, not the clock source. The logic's clock now comes from the d_source, which removes 840 threshold crossings from each lock, and CI still allows a second attempt.

A later stop at tt named the node IREF, which was tied to NREF through 1.75 ohm of rsil beside 2 pF. With that link made 5 kohm, which now filters the gate kicks on NREF, the same deck passed the earlier stop and stopped at 47.0 us. No change tried so far removes the stop.

In the whole run of `signoff run signoff/lpf.toml` on the schematic, the lock at a largest step of 20 ns stopped at tt, ss_cold, ss_hot and ff_cold, and at 19 ns it passed at tt, ss_hot and ff_cold. The lock now runs at 19 ns. ss_cold stopped at both steps and stays on the pending list.

## Trials on the held deck and the reference pin

In bench `matching` at tt (run build/lead/matching4, schematic), the held transients of samples 6, 7, 8 and 10 stopped between 2.22 us and 2.28 us, 1.2 us after EN, each naming the node IREF. Each was rerun by hand from its own deck.

| Change | Sample 6 | Sample 7 |
|---|---|---|
| none | stops at 2.28 us | stops |
| `.option itl4=100` | stops at 2.28 us | |
| 1 pF on the IREF pin | stops at 2.16 us | |
| XR1 (IREF to NREF) as an ideal 5 kohm | passes 20 us | |
| `.option trtol=1` | passes 20 us in 95 s | passes 20 us |
| XR1 carrying IREF into the NREF diode | passes 20 us | passes 20 us |

XR1 had zero volts across it, since only gate current flowed between the diode at IREF and NREF. The held deck now runs with a truncation tolerance of 1.

## Trials on the lock at the cold corners

The lock deck at ss_cold and ff_cold (bench `tuned`, schematic) with those changes still stopped: at 82.25 us and 101.25 us, 1 ns into a CLK edge, with the cause unrecorded. With the search logic's clock moved from 1.1 ns to 4 ns after each CLK edge, the stops came at 60.53 us (node IREF) at ss_cold and 56.75 us at ff_cold, again 1 ns into a CLK edge, where the transistor divider switches. A lock with the truncation tolerance of code-model decks left at 1 had not reached its end after 37 minutes of CPU at either corner, against the 20 minutes a corner that CI allows, so the lock deck keeps 3.

In a whole run with both changes (run build/lead/whole), the lock stopped at tt as well, at 63.5 us naming IREF after 1190 s of analysis, where it had passed in about 10 minutes before. Both changes were taken out again: tune_bias keeps the diode at IREF and XR1 to NREF, and the search logic is clocked 1.1 ns after each CLK edge. The cause of the stops in the lock is still open.

## Trials on the current tolerance

Bench `pfd_cp` at the crossing ss, 1.32 V, -40 C, wcs passives (run build/lead/pfdtrial, schematic, cut to 13.2 us) stops with the trapezoidal rule at 12.9037 us, where the slow master's falling edge crosses half the supply, naming NREF. It stopped at the same instant with 2 pF in place of 200 fF on NREF, with `itl4=50`, and at 6.88 us with `chgtol=1e-12`. With `abstol=1e-10` it passed, and with gear integration it passed too.

The lock deck at ss_cold with `abstol=1e-10` (run build/lead/abstol_ss_cold, schematic) stopped at 1.83 us, naming IREF, where it had stopped at 82.25 us without it. The option was taken out again. The current tolerance moves the stop in the lock deck as every change before it did.

## Stops with the drawn core

With the reduced extraction of the drawn core in the lock deck (bench `tuned`, runs build/lead/tuned_tt, tuned_ss_cold and tuned_ff_cold), ngspice stopped at tt at 71.75 us after 1099 s of analysis, at ss_cold at 50.75 us and at ff_cold at 59.25 us. Each stop came 0.085 ns after the start of a rising CLK edge and named no node ("cause unrecorded"), where the earlier stops named IREF or the clock node 1 ns into an edge. ngspice reports no node when the step was cut for a reason other than Newton's method failing at a node, for example a device's own convergence test or a breakpoint that an XSPICE model requested. At 1099 s for 71.75 us the lock deck runs at about 25 CPU minutes for its 105 us, above the 20 minutes a corner that CI allows.

A clock with no breakpoints, half the supply times one plus tanh(54.7 sin(2 pi 4 MHz t)), which has the crossings and about the 10 to 90 % time of the 2 ns pulse, stopped the tt lock at 51.75 us naming IREF (run build/lead/clocktrial, by hand from the deck of build/lead/tuned_tt). The pulse's breakpoints are therefore not the cause either, and the deck keeps its pulse clock.

## Truncation tolerance of 1 with the drawn core

The lock deck now keeps the truncation tolerance of code-model decks at 1 (`set xtrtol=1`). At 3 it stopped 1 ns or less into a CLK edge at tt, ss_cold and ff_cold. Bench `tuned` prints the time the lock transient reached (`lock_end_us`) and its transient analysis time from ngspice's `rusage trantime` (`lock_cpu_s`), and fails when either is missing or the lock ends before 105 us.

The table gives the five corners of bench `tuned` with the reduced extraction of the drawn core (runs build/lock/CORNER, all five at once on one thread each, beside other work on the same 8 cores). Every lock reached 105 us with no time step too small and no failed operating point in any log.

| Corner | End | Analysis | Code | Lock from EN | Cutoff | DC gain | THD | Noise |
|---|---|---|---|---|---|---|---|---|
| tt | 105 us | 1739 s | 5 | 63.8 us | 980.0 kHz | -0.103 dB | -49.7 dB | 170.0 uV |
| ss_cold | 105 us | 1738 s | 6 | 67.3 us | 977.2 kHz | -0.126 dB | -48.9 dB | 142.8 uV |
| ff_hot | 105 us | 1663 s | 3 | 64.3 us | 918.9 kHz | +0.072 dB | -45.2 dB | 208.5 uV |
| ss_hot | 105 us | 1402 s | 0 | 69.6 us | 963.1 kHz | -0.123 dB | -54.1 dB | 231.1 uV |
| ff_cold | 105 us | 1824 s | 13 | 51.8 us | 991.6 kHz | -0.120 dB | -44.9 dB | 129.8 uV |

The analysis times are 1.2 to 1.9 times the 943 to 1166 s that the same decks took three or four at a time, because five decks and other benches shared the machine. They stay under the 45 CPU minutes a corner that the lock deck may take. At ff_hot the cutoff of 918.9 kHz misses its row as it did at a truncation tolerance of 3, because the bank's off switches leak at 125 C.
