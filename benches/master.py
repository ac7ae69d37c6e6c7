"""Master start, amplitude, common mode and error, at a corner or a mismatch sample"""

import os
import sys
import time

from lpf import measure, spice, whole

DECK = "benches/master.sp"
TONE, TONE_CYCLES = 1e6, 10
BIAS_FLOOR_UA = 1.0
FIGURES = ("vcm_op_v", "ibias_op_ua", "amplitude_mvpp", "amplitude_drift_pct", "startup_us", "frequency_hz", "ugf_hz",
           "envelope_5us_mvpp", "envelope_10us_mvpp", "envelope_15us_mvpp",
           "cm1_mv", "cm2_mv", "cms_mv", "cm_offset_mv", "hold_v", "error_pct")


def main():
    header, netlist, folder = spice.environment()
    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"master: seed {seed}, corner {os.environ.get('SIGNOFF_CORNER', 'unknown')}", file=sys.stderr, flush=True)

    # Run the master deck from zero supply, with no operating point
    start = time.monotonic()
    try:
        whole.fresh(folder, "slave.txt")
        deck = spice.deck(spice.template(DECK, folder, netlist), "master", folder, header, netlist)
        figures = spice.run(deck, minutes=10)

        # Refuse a bias that ends in its zero-current state
        (bias,) = spice.need(figures, "ibias_op_ua")
        if bias < BIAS_FLOOR_UA:
            raise measure.MeasureError(f"IBIAS ends at {bias:.3g} uA, below {BIAS_FLOOR_UA} uA")

        # Take the slave integrator's unity-gain frequency from its gain at 1 MHz, which falls as 1/f there
        samples, (slave_in, slave_out) = measure.read_columns(folder / "slave.txt", 2)
        gain = abs(measure.tone(samples, slave_out, TONE, TONE_CYCLES) / measure.tone(samples, slave_in, TONE, TONE_CYCLES))
        figures["ugf_hz"] = TONE * gain
        figures["error_pct"] = 100 * (spice.need(figures, "frequency_hz")[0] / figures["ugf_hz"] - 1)
        values = dict(zip(FIGURES, spice.need(figures, *FIGURES)))
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"master: deck done in {time.monotonic() - start:.0f} s", file=sys.stderr, flush=True)

    # Report the rows' figures and the nodes that prove the operating point
    whole.report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
