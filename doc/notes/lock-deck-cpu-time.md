# CPU time of the lock deck

## Problem

The lock deck of bench `tuned` took 30 to 35 CPU minutes a corner at 120 us, and a rerun after a time-step stop doubled that. With every corner locking, CI would pass 60 minutes.

## Cause

ngspice cuts the truncation-error tolerance trtol from 7 to 1 in any deck that holds XSPICE code models, and prints "Reducing trtol to 1 for xspice 'A' devices". The lock deck holds the d_cosim search logic and its bridges, so every analog node was integrated seven times more strictly than in the block decks. The 24 gate drivers inside the six banks also added 96 devices on lines that are DC once the search ends.

## Fix

The lock deck sets `xtrtol=3`. The bridges carry only the clock, the master's squared output and the code, so their edge times do not depend on it. One code buffer a bit at the top level now drives all six banks. The deck stops at 105 us, and CI makes one attempt. signoff voids a run whose bench reports a stop of ngspice, even when a second attempt then passes, so a retry in CI cannot help. `make lock-retry CORNER=name` runs a corner with up to three largest steps outside CI.

At tt, on the same deck and the schematic, the lock reached 45.5 us with `xtrtol=7` in the CPU time in which it reached 31.5 us without it. At 7 the tt lock stopped at 47 us with a time step too small at both 20 ns and 19 ns, and at 3 it passed at 19 ns.

## Back to a truncation tolerance of 1

At 3 the lock deck with the drawn core stopped with a time step too small at tt, ss_cold and ff_cold, so it runs at 1 again, as the note on the lock transient's time step records. A lock that reaches its end is worth more than a fast one. With five corners at once the lock took 1402 to 1824 s of transient analysis (bench `tuned`, extracted core, runs build/lock/CORNER), which the bench prints as `lock_cpu_s`.

## After the detector's nodes were renamed

In the clean-clone CI run of commit 90ff34a, with the detector no longer driving its own DONE and OSC inputs, the lock took 2790 s at tt, 2797 s at ss_cold, 2706 s at ff_hot, 1858 s at ss_hot and 2897 s at ff_cold, beside the rest of CI on 8 cores. Three corners ran past the 45 CPU minutes (2700 s) that the lock deck may take. The same ss_hot deck, run by hand beside fewer jobs, took 1641 s against the 1858 s in CI, so part of the rise is the load of the machine. Why the other corners rose from 1402 to 1824 s before the change was not found. That whole CI run took 98 minutes, of which the planted faults took 28, most of it bench `model` at five corners on two jobs.

A second clean-clone CI run, of commit 2e31854, had five block benches at the lowest priority beside it on the one core that CI leaves free. Its lock decks took 3557 to 3781 s and its spec phase 89 minutes against 69, with the same figures. The lock deck's time therefore depends strongly on what else runs on the machine, and CI at about 98 minutes unloaded has too little margin against its 100. A cut of the lock deck's time, or of the 28 minutes that the planted fault in bench `model` takes on two jobs, comes before more benches are added.

## Where the lock deck spends its time points

Bench `tuned` at tt alone (`signoff sim signoff/lpf.toml tuned --corner tt`, commit b53ddb6, extracted core, one to eight other ngspice runs beside it) took 3225 s of transient analysis for the lock and 828 s for the held deck, 68 minutes in all, with the figures of the CI run of commit 90ff34a. So the lock deck's time is mostly its own and not the machine's load.

The lock deck wrote 120,697 time points over 105 us, about 1000 a microsecond before DONE and 1200 to 1360 after. Each CLK edge costs about 74 points, most of them steps of 10 to 70 ps in the detector's clock buffers, and there are eight a microsecond whether the pump runs or not. Each edge of the master's comparator costs about 100 points in the same way. After DONE the divider, the detector and the pump add their own edges. The tolerances that set these steps stay as they are.

Gating CLK at the detector's input with the pump's enable removes most of the clock's points before DONE and saves the divider's power during the search and while HOLD is high. The first 30 us of the tt lock deck (extracted core, the deck of the run above cut at 30 us, two runs side by side) took 803.8 s and 29,580 points with the present detector, and 542.0 s and 21,359 points with CLK through a NAND with the pump's enable in place of the first clock inverter, with VTUNE equal to 1e-8 V at 10, 20 and 29 us. That is a third of the deck's time before DONE, about 12 % of the whole deck. The change sits on branch clockgate. There bench `pfd_cp` at the five corners (`signoff sim signoff/lpf.toml pfd_cp`, schematic) gives a 1 MHz reference and the same pump currents as the present detector, 2.479 and 2.453 uA at tt. It needs a lock run at every corner before it lands.

## Cuts made

Bench `model` now takes the master's frequency at VMID from the model, where it ran a held transient for it, and starts its trim one nominal Kvco step from there. At tt this took two held transients in place of three and cut the bench from 706 s to 523 s (runs build/model_tt and build/model_tt2). The planted fault in bench `model` reruns that bench at five corners on two jobs, so the cut counts there too.

## Third clean-clone CI run

The clean-clone CI run of commit fe9f84d, with nothing else on the machine, ended green (SIGNOFF OPEN for lpf, SIGNOFF PASS for core) in 124.7 minutes. Its spec phase took 5484 s and its planted faults 1929 s. Every figure equals that of the run of commit 90ff34a, but the whole run used 670 CPU minutes against 516, and core.toml's DRC took 160 s against 119. The lock deck took 3815 s at tt, 3598 s at ss_cold, 3672 s at ff_hot, 2231 s at ss_hot and 3840 s at ff_cold, and the held decks 802 to 889 s. So the same work ran about 30 % slower on this machine than in the earlier run, and bench `tuned`, about 80 minutes a corner, sets CI's length.

CI therefore needs more than a few minutes of margin. The lock deck and the held deck of bench `tuned` must shrink by about a third, so that CI ends under 100 minutes whatever the machine's speed.

## Divider in the logic, and shorter decks

Gating CLK at the detector was dropped for a larger cut. The divider by four now sits in `cap_search` (doc/notes/reference-divider-in-logic.md), so no transistor sees CLK's edges, and the detector lost 44 devices. The other cuts keep every tolerance as it was.

- The held deck of bench `tuned` ends at 50 us in place of 70 us, and takes its THD over the last two 100 kHz cycles. Over 30 us to 50 us the CI run of commit fe9f84d gave the same THD as over 30 us to 70 us to 0.01 dB at tt, ss_cold, ff_hot and ff_cold, and the master's frequency over 40 us to 50 us within 0.005 % of that over 60 us to 70 us.
- Bench `model` trims the master alone (its 30 us deck of the master at a held VTUNE) in place of the whole filter's 20 us held deck, at about half the CPU time a step. That deck's DC operating point at the full supply failed source stepping at ff_cold, code 13, so it now starts from zero supply with no operating point, as bench `master` does, and proves its bias by VTUNE over its last 6 us. The model's agreement moved by 0.014 % at most (ff_hot, -1.238 % against -1.224 %).
- `make signoff` runs signoff/lpf.toml on 9 jobs in place of 7. signoff gives each of the three planted faults a third of the jobs, so the fault in bench `model` runs its five corners in two rounds rather than three.

Bench `tuned` at the five corners (`signoff sim signoff/lpf.toml tuned`, extracted core, five to ten ngspice runs on the 8 cores) then took 1992 to 2393 s for the lock deck, against 3598 to 3840 s in the CI run of commit fe9f84d, with the same codes and the same lock times to 0.05 us:

| Corner | Code | Lock from EN | Lock deck CPU | Before |
|---|---|---|---|---|
| tt | 5 | 66.51 us | 2281 s | 3815 s |
| ss_cold | 6 | 65.26 us | 2393 s | 3598 s |
| ff_hot | 3 | 58.29 us | 1992 s | 3672 s |
| ss_hot | 0 at DONE | not locked | 1156 s | 2231 s |
| ff_cold | 13 | 40.88 us | 2290 s | 3840 s |

At ss_hot the master's common mode still runs away after DONE, as before (doc/notes/lock-ss-hot-master-dies.md).

## Fourth clean-clone CI run

The clean-clone CI run of commit 2626119, with nothing else on the machine, ended green (SIGNOFF OPEN for lpf with every failure on the pending list, SIGNOFF PASS for core) in 76.7 minutes, 511 CPU minutes. Its spec phase took 3637 s and its planted faults 883 s, against 5484 s and 1929 s in the run of commit fe9f84d. The lock deck took 2820 s at tt, 2925 s at ss_cold, 2542 s at ff_hot, 2823 s at ff_cold and 1536 s at ss_hot, with nine to eleven ngspice runs on the 8 cores, and the held decks 639 to 703 s. The same decks took 1992 to 2393 s with fewer runs beside them, so the lock deck's CPU time still grows with the machine's load, and three corners stay above the 2700 s that the lock deck may take. Every figure of bench `tuned` equals that of the run of commit fe9f84d to the digits that the datasheet gives, except the held master's error, which moved by up to 0.005 %, and the supply current at tt, 0.511 mA against 0.512 mA.
