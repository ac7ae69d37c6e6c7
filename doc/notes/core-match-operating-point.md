# Operating point of the extracted core

## Cause

Bench `core_match` first proved its bias with an `op` before the transient, as bench `master` does. On the extracted core that op failed dynamic gmin, true gmin and source stepping, and ngspice fell back to a transient op. The fallback holds every source at its value at t = 0, which is zero for the ramped supply, IREF and VTUNE. The printed operating point at tt was therefore VCM 0.107 V, VTUNE 0 V and 0.004 uA of IBIAS, a wrong bias. The op that `.ac` solves after the transient converged by dynamic gmin stepping, so the unity-gain frequency itself was measured at the right bias.

## Fix

The bench now runs the transient first, then `op` twice. The first op still fails and falls back. The second one starts from that state and converges by gmin stepping, as the op of `.ac` does. The bench prints op_ok, which is 1 only with the supply above 1 V, VTUNE within 1 mV of its hold and IBIAS above 1 uA, and the row core_operating_point in `signoff/core.toml` holds it at 1.

## Figures

Bench `core_match` at tt on the extracted core (run build/lay/tt, first version): vcm_op_v 0.107 V and vtune_op_v 0 V with the fallback, error_pct 0.42 %.
