"""Master frequency against the slave integrator's unity-gain frequency on the drawn core"""

import sys

from lpf import measure, spice, whole


def main():
    header, netlist, folder = spice.environment()
    vtune = 0.5 * spice.supply()
    parameters = {"vtune_hold": f"{vtune:.6f}"}
    try:
        # Run the master from its preset with VTUNE held
        tran = spice.deck("benches/core_match_tran.sp", "tran", folder, header, netlist, parameters)
        tran = spice.run_solved(spice.schematic_start(tran, netlist))
        whole.check_hold(spice.need(tran, "vtune_start")[0], vtune, "tran")
        vd_max, vd_min, first, last = spice.need(tran, "vd_max", "vd_min", "t_first", "t_last")
        frequency = 5 / (last - first)

        # Measure the slave integrator at the same bias and code
        ac = spice.deck("benches/core_match_ac.sp", "ac", folder, header, netlist, parameters)
        ac = spice.run_solved(spice.schematic_start(ac, netlist))
        whole.check_hold(spice.need(ac, "vtune_op")[0], vtune, "ac")
        (unity,) = spice.need(ac, "ugf_hz")
    except (spice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Report the error as a magnitude, since the row is a lone maximum
    error = 100 * (frequency / unity - 1)
    whole.report({"vtune": vtune, "vcm_start": tran["vcm_start"], "amplitude_mvpp": (vd_max - vd_min) * 1e3,
                  "frequency_hz": frequency, "ugf_hz": unity, "error_signed_pct": error, "error_pct": abs(error)})
    return 0


if __name__ == "__main__":
    sys.exit(main())
