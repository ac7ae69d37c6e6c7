# Operating point of the extracted core

## Cause

Bench `core_match` first proved its bias with an `op` before the transient, as bench `master` does. On the extracted core that op failed dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient op. The fallback holds every source at its value at t = 0, which is zero for the ramped supply, IREF and VTUNE. The printed operating point at tt was therefore VCM 0.107 V, VTUNE 0 V and 0.004 uA of IBIAS, a wrong bias. The op that `.ac` solves after the transient converged by dynamic gmin stepping, so the unity-gain frequency itself was measured at the right bias.

## Fix

The bench runs the transient first and `.ac` straight after it, where the op of `.ac` converged by dynamic gmin stepping in every run so far. An op of `.ac` that fell back would leave no unity-gain crossing, so the measure fails and signoff voids the run. Then the bench runs `op` twice. The first may fall back as above, and the second starts from that state and converges by gmin stepping. It prints op_ok, which is 1 only with the supply above 1 V, VTUNE within 1 mV of its hold and IBIAS above 1 uA, and the row core_operating_point in `signoff/core.toml` holds it at 1.

A second trial, with the two ops between the transient and `.ac`, converged at ss_hot but not at tt. There the second op converged, and then the op of `.ac` fell back and the unity-gain measure found nothing (run build/lay/tt, second version).

## Figures

Bench `core_match` at tt on the extracted core (run build/lay/tt, first version): vcm_op_v 0.107 V and vtune_op_v 0 V with the fallback, error_pct 0.42 %.

In the whole run (build/lay/signoff) the op of `.ac` converged at ss_cold, ff_hot and ss_hot, and fell back at tt and ff_cold, where the unity-gain measure found nothing. At ff_cold both later ops fell back too and printed op_ok 0. A cold op of the same deck with itl1 1000, gminsteps 50 and srcsteps 50 failed as well. The next step is a DC solution that does not depend on the order of analyses, for example a node set on the bias lines and the master nodes that is removed before the transient, or a held deck with the sources at their final values from t = 0.

## Command bench

Bench `core_match` is now a command bench (`benches/core_match.py`) with two decks, as bench `tuned` has. The transient deck starts from the supply, IREF and VTUNE at their final values and raises EN at 1 us, so its operating point has the master in its preset. The small-signal deck holds EN low. Each deck whose operating point fails is solved again from a node set of its own transient op solution (`spice.run_solved`), and each must show VTUNE within 1 mV of its hold. The row core_operating_point and its figure op_ok were dropped, since the bench now fails on a bias it cannot prove.

At tt on the extracted core (run build/lead/cm1) both decks converged without stepping failures and gave a master of 970.1 kHz against a slave unity-gain frequency of 975.7 kHz, an error of -0.57 %.

## Node set from the schematic

The decks' operating point on the extracted core still failed dynamic gmin, true gmin and source stepping at ss_cold and ff_cold (transient deck) and at ff_hot (small-signal deck), and again from a node set of its own transient op. That transient op is no DC solution. It leaves the bottom plates of the switched-off bank bits (XP0, XN0, XP3, XN3 at code 6) at 0.60 to 0.68 V, held only by their capacitors, where the true DC level is near VSS. A node set of those 16 nodes at 0 V alone did not converge either (run build/layout-runs/optrial, ss_cold).

The same deck with the core's schematic in place of its extraction converged at ss_cold by dynamic gmin stepping in 1.8 s. From a node set of that solution, with each name mapped as the extraction writes it (xm1.xb.xp0 becoming xm1_xb_xp0), the extracted deck converged with no stepping at all in 3.3 s. Bench `core_match` now solves each deck on the schematic first and writes the node set of the 206 nodes that both netlists share into the deck (`schematic_start` in `benches/core_match.py`). The deck then runs through `spice.run_solved` as before, so a failed operating point still stops the run. Every check of the bench stands.

In the runs of the comb layout (build/layout-runs/final-tt, final-ff_hot, final-ss_hot, start-ss_cold and start-ff_cold) no deck's log shows a stepping note or a transient op, and both decks held VTUNE on its hold at every corner.
