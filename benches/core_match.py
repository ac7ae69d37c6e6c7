"""Master frequency against the slave integrator's unity-gain frequency on the drawn core"""

import re
import sys

from lpf import measure, spice, whole

# Circuit files that stand in for the extracted core when the schematic's operating point is solved
SCHEMATIC = ("limiter", "comparator", "core")


def extracted_nets(netlist):
    """Lower-case names of the nets inside the extracted core."""
    text = netlist.read_text()
    body = re.search(r"(?ms)^\.subckt core\b.*?$(.*?)^\.ends", text)
    if not body:
        raise spice.SimulationError(f"{netlist} holds no subcircuit core")
    nets = set()
    for line in body.group(1).splitlines():
        words = line.split()
        if not words or words[0][0] in "*+.":
            continue
        for word in words[1:]:
            if "=" in word:
                break
            nets.add(word.lower())
    return nets


def schematic_start(path, netlist):
    """Start the deck's operating point from the schematic core's solution at the same corner.

    The extracted core's operating point fails dynamic gmin, true gmin and source stepping at some
    corners, and so does a second try from a node set of its own transient op. The schematic's
    operating point converges by gmin stepping, and Newton's method converges from it on the
    extracted core. The node set is written into the deck, so that run_solved still tries its own
    node set for every other node if the operating point fails again.
    """
    text = path.read_text()
    include = f'.include "{netlist}"\n'
    if include not in text:
        raise spice.SimulationError(f"{path.name} does not include {netlist}")
    schematic = path.with_name(f"{path.stem}_schematic.sp")
    files = "".join(f".include {spice.ROOT}/circuits/{name}.sp\n" for name in SCHEMATIC)
    schematic.write_text(text.replace(include, files))
    node_set = spice.write_node_set(schematic)

    # Name each node as the extraction does, x1/n becoming x1_n inside the core
    nets = extracted_nets(netlist)
    lines = []
    for node, value in re.findall(r"(?m)^\.nodeset v\(([^)]+)\)=(\S+)$", node_set.read_text()):
        if node.startswith("xcore."):
            net = node[len("xcore."):].replace(".", "_")
            if net not in nets:
                continue
            node = f"xcore.{net}"
        lines.append(f".nodeset v({node})={value}\n")
    print(f"{path.name}: starting from {len(lines)} nodes of the schematic's operating point", file=sys.stderr, flush=True)
    path.write_text(text.replace(include, include + "".join(lines)))
    return path


def main():
    header, netlist, folder = spice.environment()
    vtune = 0.5 * spice.supply()
    parameters = {"vtune_hold": f"{vtune:.6f}"}
    try:
        # Run the master from its preset with VTUNE held
        tran = spice.deck("benches/core_match_tran.sp", "tran", folder, header, netlist, parameters)
        tran = spice.run_solved(schematic_start(tran, netlist))
        whole.check_hold(spice.need(tran, "vtune_start")[0], vtune, "tran")
        vd_max, vd_min, first, last = spice.need(tran, "vd_max", "vd_min", "t_first", "t_last")
        frequency = 5 / (last - first)

        # Measure the slave integrator at the same bias and code
        ac = spice.deck("benches/core_match_ac.sp", "ac", folder, header, netlist, parameters)
        ac = spice.run_solved(schematic_start(ac, netlist))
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
