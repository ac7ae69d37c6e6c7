"""Reduced netlist of the extracted core"""

import collections
import re
import sys
from pathlib import Path

MOS = re.compile(r"^X\S+ (\S+) (\S+) (\S+) (\S+) (sg13_lv_[np]mos)\s+(.*)$")
RESISTOR = re.compile(r"^X\S+ (\S+) (\S+) (\S+) rsil\s+(.*)$")
CAPACITOR = re.compile(r"^C\S+ (\S+) (\S+) (\S+)\s*$")
SUMMED = ("w", "ad", "as", "pd", "ps")
SMALL = 0.3e-15


def number(text):
    """A SPICE number with its scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match[1]) * scales.get(match[2], 1)


def parameters(text):
    """Parameters of an instance line as a dictionary of numbers, pre_layout kept apart."""
    values = {}
    for item in text.split():
        key, value = item.split("=")
        values[key] = value if key == "pre_layout" else number(value)
    return values


def read(path):
    """The subcircuit line, devices, resistors, capacitors and the remaining lines of a flat netlist."""
    header, transistors, resistors, capacitors, rest = None, [], [], [], []
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            header = line
        elif match := MOS.match(line):
            transistors.append(list(match.groups()[:5]) + [parameters(match[6])])
        elif match := RESISTOR.match(line):
            resistors.append(list(match.groups()[:3]) + [parameters(match[4])])
        elif match := CAPACITOR.match(line):
            capacitors.append((match[1], match[2], number(match[3])))
        elif line.strip() and not line.startswith("*") and not line.lower().startswith(".ends"):
            rest.append(line)
    if header is None:
        raise ValueError(f"{path} holds no .subckt line")
    return header, transistors, resistors, capacitors, rest


def merge_fingers(transistors):
    """Join devices in parallel (same gate, bulk, length and the same two diffusions) into one with ng fingers."""
    groups = collections.OrderedDict()
    for drain, gate, source, bulk, model, values in transistors:
        key = (model, gate, bulk, values["l"], frozenset((drain, source)))
        groups.setdefault(key, []).append((drain, source, values))
    merged = []
    for (model, gate, bulk, length, _), members in groups.items():
        drain, source, _ = members[0]
        values = {"l": length, "ng": sum(member[2].get("ng", 1) for member in members)}
        for key in SUMMED:
            values[key] = sum(member[2][key] for member in members)
        merged.append((drain, gate, source, bulk, model, values))
    return merged


def merge_series(resistors, kept):
    """Join rsil segments in series through nodes that nothing else touches, and map each such node to an end."""
    touching = collections.defaultdict(list)
    for index, (first, second, _, _) in enumerate(resistors):
        touching[first].append(index)
        touching[second].append(index)
    inner = {node for node, users in touching.items() if len(users) == 2 and node not in kept}

    chains, used, moved = [], set(), {}
    for start, segment in enumerate(resistors):
        if start in used:
            continue

        # Walk to one end of the chain, then collect it from that end
        index, node = start, segment[0]
        while node in inner:
            index = next(other for other in touching[node] if other != index)
            first, second = resistors[index][:2]
            node = second if first == node else first
        end, chain, nodes = node, [], []
        while True:
            used.add(index)
            chain.append(resistors[index])
            first, second = resistors[index][:2]
            node = second if first == node else first
            if node not in inner:
                break
            nodes.append(node)
            index = next(other for other in touching[node] if other != index)

        # Keep one width, and move each inner node to the nearer end
        widths = {round(item[3]["w"], 12) for item in chain}
        bulks = {item[2] for item in chain}
        if len(widths) != 1 or len(bulks) != 1:
            raise ValueError(f"segments between {end} and {node} differ in width or bulk")
        for place, inner_node in enumerate(nodes):
            moved[inner_node] = end if place < len(nodes) / 2 else node
        length = sum(item[3]["l"] for item in chain)
        chains.append((end, node, chain[0][2], {"w": chain[0][3]["w"], "l": length}))
    return chains, moved


def merge_capacitors(capacitors, moved):
    """Sum the capacitances between each pair of nets, after moving the inner nodes of resistor chains."""
    total = collections.OrderedDict()
    for first, second, value in capacitors:
        first, second = moved.get(first, first), moved.get(second, second)
        if first == second:
            continue
        key = tuple(sorted((first, second)))
        total[key] = total.get(key, 0.0) + value
    return total


def eliminate_floating(capacitors, floating):
    """Remove each net that only capacitances touch, joining its neighbours by the star to mesh rule.

    Magic leaves the body of each rsil segment as a net of its own with capacitance only. A node of
    capacitors alone is removed exactly by giving each pair of its neighbours Ci Cj / sum(C).
    """
    total = collections.OrderedDict(capacitors)
    for net in floating:
        neighbours = {}
        for key in [key for key in total if net in key]:
            other = key[0] if key[1] == net else key[1]
            neighbours[other] = neighbours.get(other, 0.0) + total.pop(key)
        whole = sum(neighbours.values())
        names = sorted(neighbours)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                key = (first, second)
                total[key] = total.get(key, 0.0) + neighbours[first] * neighbours[second] / whole
    return total


def ground_small(capacitors, ground):
    """Move each coupling capacitance under SMALL to ground at both of its nets, which keeps every net's total."""
    total = collections.OrderedDict()
    for (first, second), value in capacitors.items():
        pairs = [(first, second)]
        if value < SMALL and ground not in (first, second):
            pairs = [tuple(sorted((first, ground))), tuple(sorted((second, ground)))]
        for key in pairs:
            total[key] = total.get(key, 0.0) + value
    return total


def write(path, header, transistors, chains, capacitors, rest, source):
    """Write the reduced subcircuit."""
    lines = [f"* core, reduced from {source} by layout/reduce.py", header]
    for index, (drain, gate, source_net, bulk, model, values) in enumerate(transistors):
        text = " ".join(f"{key}={values[key]:.6g}" for key in ("w", "l", "ng") + SUMMED[1:])
        lines.append(f"XM{index} {drain} {gate} {source_net} {bulk} {model} {text} pre_layout=0")
    for index, (first, second, bulk, values) in enumerate(chains):
        lines.append(f"XR{index} {first} {second} {bulk} rsil w={values['w']:.6g} l={values['l']:.6g}")
    lines += rest
    for index, ((first, second), value) in enumerate(capacitors.items()):
        lines.append(f"CW{index} {first} {second} {value:.6g}")
    lines.append(".ends")
    Path(path).write_text("\n".join(lines) + "\n")


def main(source, target):
    header, transistors, resistors, capacitors, rest = read(source)
    ports = set(header.split()[2:])

    # Keep the nodes that other devices touch out of the series merge
    touched = set(ports)
    for drain, gate, source_net, bulk, _, _ in transistors:
        touched.update((drain, gate, source_net, bulk))
    for line in rest:
        touched.update(line.split()[1:3])
    touched.discard("0")

    merged = merge_fingers(transistors)
    chains, moved = merge_series(resistors, touched)
    joined = merge_capacitors(capacitors, moved)
    floating = [line.split()[1] for line in rest if line.startswith("Rfloat")]
    joined = ground_small(eliminate_floating(joined, floating), "VSS")
    rest = [line for line in rest if not line.startswith("Rfloat")]
    write(target, header, merged, chains, joined, rest, Path(source).name)

    before = sum(value for _, _, value in capacitors)
    after = sum(joined.values())
    print(f"reduce: {len(transistors)} devices to {len(merged)}, {len(resistors)} rsil segments to {len(chains)}, "
          f"{len(capacitors)} capacitors to {len(joined)}, {len(floating)} nets of capacitance only removed")
    print(f"reduce: wiring {before * 1e12:.3f} pF, kept {after * 1e12:.3f} pF")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED REDUCED")
    main(sys.argv[1], sys.argv[2])
