"""Search logic through the stock OpenROAD flow"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "cap_search.sv"
DESIGN = "cap_search"
PLATFORM = "ihp-sg13g2"
CLOCK_PERIOD_NS = 250.0
DERATE = 0.05

CONFIG = """\
export DESIGN_NAME = {design}
export DESIGN_NICKNAME = {design}
export PLATFORM = {platform}
export VERILOG_FILES = {rtl}
export SDC_FILE = {sdc}
export SYNTH_HDL_FRONTEND = slang

# Run OpenROAD on two threads unless the environment says otherwise
export NUM_CORES ?= 2

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# Repair both corners, the slow one for setup and the fast one for hold
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Keep the clock tree within the cells' fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
"""

SDC = """\
current_design {design}

create_clock -name clk -period {period} [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Time the asynchronous inputs into their synchronisers like any other input
set_input_delay {io_delay} -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay {io_delay} -clock clk [all_outputs]
set_load 0.02 [all_outputs]

set_timing_derate -early {early}
set_timing_derate -late {late}
"""

# Judge one corner a session, on the routed design with its extracted wiring
STA = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
{spef}
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
"""

LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


class FlowError(Exception):
    """A flow step that failed, or a report that is missing or unparsed."""


def read(path):
    """The text of a report, which must exist."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text(errors="replace")


def route_violations(log_text):
    """Violations left by the detailed router, from its last count."""
    counts = re.findall(r"Number of violations\s*=\s*(\d+)", log_text)
    if not counts:
        raise FlowError("the detailed route log gives no 'Number of violations'")
    return int(counts[-1])


def drc_report_violations(report_text):
    """Violations listed in the detailed router's DRC report."""
    return len(re.findall(r"^\s*violation type\s*:", report_text, re.M))


def worst_slack(sta_text, kind):
    """Worst slack of kind max (setup) or min (hold) that OpenSTA printed."""
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", sta_text, re.M)
    if len(found) != 1:
        raise FlowError(f"the timing report gives {len(found)} 'worst slack {kind}' lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {kind} '{found[0]}' is not a number") from None
    if value != value or abs(value) > 1e6:
        raise FlowError(f"worst slack {kind} '{found[0]}' means an unconstrained design")
    return value


def time_unit(sta_text):
    """OpenSTA's time unit, which must be 1 ns."""
    match = re.search(r"^\s*time\s+(\S+)\s*$", sta_text, re.M)
    if not match:
        raise FlowError("the timing report gives no time unit")
    if match.group(1) not in ("1ns", "ns"):
        raise FlowError(f"the timing report is in {match.group(1)}, not ns")
    return match.group(1)


def run(command, log, **options):
    """Run one tool with its output in a log, and fail on a non-zero exit."""
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, **options)
    if done.returncode != 0:
        tail = "".join(Path(log).read_text(errors="replace").splitlines(True)[-20:])
        raise FlowError(f"{command[0]} stopped with exit code {done.returncode}, see {log}:\n{tail}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        print("flow: FLOW_HOME does not hold OpenROAD-flow-scripts", file=sys.stderr)
        return 1
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "work"
    folder.mkdir(parents=True, exist_ok=True)

    try:
        # Write the design's configuration and constraints
        sdc = folder / "constraint.sdc"
        config = folder / "config.mk"
        sdc.write_text(SDC.format(design=DESIGN, period=CLOCK_PERIOD_NS, io_delay=0.2 * CLOCK_PERIOD_NS,
                                  early=1 - DERATE, late=1 + DERATE))
        config.write_text(CONFIG.format(design=DESIGN, platform=PLATFORM, rtl=RTL, sdc=sdc))

        # Run the stock flow to the finished design
        print(f"flow: running OpenROAD-flow-scripts on {RTL.name} in {work}", flush=True)
        subprocess.run(["rm", "-rf", str(work)], check=True)
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", "finish"],
            folder / "flow.log")
        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"

        # Read the routing violations
        violations = route_violations(read(logs / "5_2_route.log"))
        listed = drc_report_violations(read(reports / "5_route_drc.rpt"))
        print(f"flow: detailed routing left {violations} violations and its DRC report lists {listed}", flush=True)
        violations = max(violations, listed)

        # Time each corner in its own session
        slack = {}
        odb = results / "6_final.odb"
        spef = results / "6_final.spef"
        for path in (odb, spef):
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        platform = Path(flow_home) / "platforms" / PLATFORM
        for corner, liberty in LIBERTY.items():
            script = folder / f"sta_{corner}.tcl"
            script.write_text(STA.format(odb=odb, liberty=platform / "lib" / liberty, sdc=sdc,
                                         spef=f"read_spef {spef}"))
            log = folder / f"sta_{corner}.log"
            run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], log)
            text = read(log)
            time_unit(text)
            slack[corner] = (worst_slack(text, "max"), worst_slack(text, "min"))
            print(f"flow: {corner} corner, worst setup slack {slack[corner][0]:.3f} ns, "
                  f"worst hold slack {slack[corner][1]:.3f} ns", flush=True)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr, flush=True)
        return 1

    # Print the worst of both corners, which the slow corner sets for setup and the fast one for hold
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
