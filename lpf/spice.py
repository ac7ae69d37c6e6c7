"""ngspice runs for command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|"
                   r"Unable to open input file|no such vector|failed!", re.M)
OPERATING_POINT = re.compile(r"source stepping failed|Transient op started|Transient op failed")


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


class OperatingPointError(SimulationError):
    """An ngspice run whose operating point failed and went on from a transient op."""


def environment():
    """The header and netlist that signoff wrote for this corner, and the run folder."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set: run this bench through signoff")
    return [Path(os.environ[name]) for name in names]


def supply():
    """The corner's supply voltage."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise SimulationError("SIGNOFF_VDD is not a number: run this bench through signoff") from None


def template(deck, folder, netlist):
    """A copy of a bench deck in folder, its leaf cells left to the netlist and the levels above taken from the project."""
    cells = set(re.findall(r"^\.subckt\s+(\w+)", Path(netlist).read_text(), re.M | re.I))
    lines = []
    for line in (ROOT / deck).read_text().splitlines():
        if match := re.match(r"\.include\s+\.\./circuits/(\w+)\.sp", line):
            if match[1] in cells:
                continue
            line = f".include $ROOT/circuits/{match[1]}.sp"
        lines.append(line)
    path = Path(folder) / f"{Path(deck).stem}_template.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(template, name, folder, header, netlist, parameters=None):
    """Write the template as a deck in folder, with the corner's header and cells ahead of its body."""
    text = (ROOT / template).read_text().replace("$ROOT", str(ROOT))

    # Link each d_cosim file into the run folder, since ngspice lowers the case of a path in sim_args
    def link(match):
        target = Path(match[2])
        if not target.exists():
            raise SimulationError(f"{template} needs {target}, which is not built: run make rtl")
        place = Path(folder) / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f"{match[1]}./{target.name}"

    text = re.sub(r'(sim_args\s*=\s*\[\s*")([^"]+)', link, text)
    title, body = text.split("\n", 1)

    # Put the parameters last, since the last .param wins over the template's defaults
    body, end = re.match(r"(?s)(.*?)(^\.end\s*)?\Z", body, re.M).groups()
    if not end:
        raise SimulationError(f"{template} has no .end line")
    lines = [title, f'.include "{header}"', f'.include "{netlist}"', body.rstrip()]
    lines += [f".param {key}={value}" for key, value in (parameters or {}).items()]
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines) + "\n.end\n")
    return path


def check(output, name, log):
    """Raise on a run that stopped, reported an error, or went on from a failed operating point."""
    if "Timestep too small" in output:
        raise SimulationError(f"{name}: 'Timestep too small'; see {log}")

    # Refuse a run whose operating point failed, since ngspice then goes on from a transient op
    # and every figure after it measures a wrong bias
    if match := OPERATING_POINT.search(output):
        raise OperatingPointError(f"{name}: the operating point failed ('{match.group(0)}'); see {log}")
    if match := FATAL.search(output):
        raise SimulationError(f"{name}: '{match.group(0).strip()}'; see {log}")


def batch(path, minutes):
    """Run ngspice in batch mode in the deck's folder and keep its log beside the deck."""
    log = path.with_suffix(".log")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True,
                              timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path.name} ran over {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    return done, log


def read_solution(raw):
    """Node voltages of an ASCII raw file that holds one operating point."""
    lines = Path(raw).read_text().splitlines()
    start = lines.index("Variables:") + 1
    end = next(index for index in range(start, len(lines)) if lines[index].startswith("Values:"))
    names = [(line.split()[1], line.split()[2]) for line in lines[start:end]]
    values = " ".join(lines[end + 1:]).split()[1:]
    if len(values) != len(names):
        raise SimulationError(f"{raw} holds {len(values)} values for {len(names)} vectors")
    solution = {}
    for (name, kind), value in zip(names, values):
        if kind == "voltage" and "#" not in name:
            solution[re.sub(r"^v\((.*)\)$", r"\1", name)] = float(value)
    return solution


def write_node_set(path, minutes=10):
    """Solve the deck's operating point alone and write its node voltages as a node set beside the deck.

    ngspice's gmin and source stepping give up on some mismatch samples of the whole filter, and
    then fall back to a transient op. Its node voltages are close to the true operating point, and
    Newton's method converges from them when they are given as a node set.
    """
    path = Path(path)
    raw = path.with_name(f"{path.stem}_op.raw")
    raw.unlink(missing_ok=True)
    text = path.read_text()
    control = re.compile(r"(?ms)^\.control\b.*?^\.endc\b")
    solve = f".control\nset filetype=ascii\nop\nwrite {raw.name}\n.endc"
    op_deck = path.with_name(f"{path.stem}_op.sp")
    op_deck.write_text(control.sub(lambda match: solve, text, count=1))
    print(f"running {op_deck.name}", file=sys.stderr, flush=True)
    _, log = batch(op_deck, minutes)
    if not raw.exists():
        raise SimulationError(f"{op_deck.name} wrote no solution; see {log}")
    given = set(re.findall(r"(?im)^\.nodeset\s+v\(([^)]+)\)", text))
    solution = {node: value for node, value in read_solution(raw).items() if node not in given}
    node_set = path.with_suffix(".nodeset")
    node_set.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in solution.items()))
    return node_set


IC_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.I)


def read_node_voltages(path):
    """Node voltages that ngspice's wrnodev wrote, by node name."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimulationError(f"{path}: {error}") from None
    voltages = {}
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line)
        try:
            voltages[match[1]] = float(match[2])
        except (TypeError, ValueError):
            raise SimulationError(f"{path}: unread line '{line}'") from None
    if not voltages:
        raise SimulationError(f"{path} holds no node voltage")
    return voltages


def start_from(path, voltages):
    """Give a deck a node set of the given node voltages, leaving out the nodes that it sets itself."""
    path = Path(path)
    text = path.read_text()
    given = {node.lower() for node in re.findall(r"(?im)^\.nodeset\s+v\(([^)]+)\)", text)}
    node_set = path.with_name(f"{path.stem}_start.nodeset")
    node_set.write_text("".join(f".nodeset v({node})={value:.9g}\n" for node, value in voltages.items()
                                if node.lower() not in given and "#" not in node))
    lines = text.split("\n")
    lines.insert(3, f'.include "{node_set.name}"')
    path.write_text("\n".join(lines))
    print(f"{path.name}: starting from {len(voltages)} node voltages of an earlier run", file=sys.stderr, flush=True)
    return path


# Circuit files that stand in for the extracted core when the schematic's operating point is solved
SCHEMATIC_CORE = ("integrator", "limiter", "comparator", "core")


def extracted_nets(netlist):
    """Lower-case names of the nets inside the extracted core."""
    text = Path(netlist).read_text()
    body = re.search(r"(?ms)^\.subckt core\b.*?$(.*?)^\.ends", text)
    if not body:
        raise SimulationError(f"{netlist} holds no subcircuit core")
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
    path = Path(path)
    text = path.read_text()
    include = f'.include "{netlist}"\n'
    if include not in text:
        raise SimulationError(f"{path.name} does not include {netlist}")

    # Put the schematic core ahead of the netlist, since ngspice keeps the first definition of a subcircuit
    schematic = path.with_name(f"{path.stem}_schematic.sp")
    files = "".join(f".include {ROOT}/circuits/{name}.sp\n" for name in SCHEMATIC_CORE)
    own = re.compile(r"(?im)^\.nodeset\s+v\([^)]*xcore\.[^)]*\).*\n")
    schematic.write_text(own.sub("", text.replace(include, files + include)))
    node_set = write_node_set(schematic)

    # Name each node as the extraction does, x1/n becoming x1_n inside the core
    nets = extracted_nets(netlist)
    given = {node.lower() for node in re.findall(r"(?im)^\.nodeset\s+v\(([^)]+)\)", text)}
    lines = []
    for node, value in re.findall(r"(?m)^\.nodeset v\(([^)]+)\)=(\S+)$", node_set.read_text()):
        outside, inside, rest = node.lower().partition("xcore.")
        if inside:
            net = rest.replace(".", "_")
            if net not in nets:
                continue
            node = f"{outside}xcore.{net}"
        if node.lower() not in given:
            lines.append(f".nodeset v({node})={value}\n")
    print(f"{path.name}: starting from {len(lines)} nodes of the schematic's operating point", file=sys.stderr, flush=True)
    path.write_text(text.replace(include, include + "".join(lines)))
    return path


def run_solved(path, minutes=30):
    """Run a deck, and once more from a node set of its own solution if its operating point failed."""
    path = Path(path)
    try:
        return run(path, minutes)
    except OperatingPointError:
        print(f"{path.name}: the operating point did not converge, so solving it alone for a node set",
              file=sys.stderr, flush=True)
    node_set = write_node_set(path)
    lines = path.read_text().split("\n")
    lines.insert(3, f'.include "{node_set.name}"')
    path.write_text("\n".join(lines))
    print(f"{path.name}: starting again from the node set {node_set.name}", file=sys.stderr, flush=True)
    return run(path, minutes)


def run(path, minutes=30):
    """Run one deck in batch mode in its own folder and return the figures it printed."""
    path = Path(path)
    print(f"running {path.name}", file=sys.stderr, flush=True)
    done, log = batch(path, minutes)
    check(done.stdout + done.stderr, path.name, log)
    if done.returncode != 0:
        raise SimulationError(f"{path.name} exited with {done.returncode}; see {log}")
    return printed_figures(done.stdout)


def printed_figures(text):
    """Figures that a deck printed as name = number, by lower-case name."""
    figures = {}
    for line in text.splitlines():
        if match := FIGURE.match(line):
            figures[match[1].lower()] = float(match[2])
    return figures


ANALYSIS_TIME = re.compile(r"^Transient analysis time = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def analysis_time(log):
    """Seconds of transient analysis that ngspice's rusage trantime wrote once into the log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SimulationError(f"{log}: {error}") from None
    found = ANALYSIS_TIME.findall(text)
    if len(found) != 1:
        raise SimulationError(f"{log} holds {len(found)} lines of transient analysis time, not one")
    seconds = float(found[0])
    if seconds <= 0:
        raise SimulationError(f"{log} gives a transient analysis time of {seconds} s")
    return seconds


def need(figures, *names):
    """The named figures, or an error naming the first one that is absent."""
    for name in names:
        if name not in figures:
            raise SimulationError(f"the run printed no {name}")
    return [figures[name] for name in names]


def case_collisions(text):
    """Nodes of each subcircuit spelled in more than one case, which ngspice joins into one node."""
    collisions = []
    subcircuit, spellings = None, {}
    for line in text.splitlines():
        line = re.split(r"\s\$|;|//", line, maxsplit=1)[0].strip()
        if not line or line[0] in "*+":
            continue
        words = line.split()
        keyword = words[0].lower()

        # Open and close a subcircuit
        if keyword == ".subckt":
            subcircuit, spellings = words[1], {}
            nodes = words[2:]
        elif keyword == ".ends":
            collisions += [(subcircuit, sorted(names)) for names in spellings.values() if len(names) > 1]
            subcircuit = None
            continue
        elif subcircuit is None or keyword[0] not in "xmrcdvi":
            continue
        else:
            # Take the nodes before the first parameter, and drop a subcircuit's or model's name
            nodes = [word for word in words[1:] if "=" not in word and "(" not in word]
            nodes = nodes[:-1] if keyword[0] in "xmd" else nodes[:2]

        for node in nodes:
            if "=" not in node:
                spellings.setdefault(node.lower(), set()).add(node)
    return collisions
