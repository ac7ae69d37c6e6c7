"""Subcircuit copies with a feedback loop broken"""

import re

from lpf.spice import SimulationError

# Inductance and capacitance of a break: each keeps the operating point and opens the loop above a millihertz
BREAK_HENRY = "1e6"
BREAK_FARAD = "1"


def subcircuit(text, name):
    """Ports, parameters and body lines of one subcircuit in a netlist's text."""
    found = re.findall(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$\n(.*?)^\.ends\b", text)
    if len(found) != 1:
        raise SimulationError(f"the netlist holds {len(found)} subcircuits {name}, not one")
    header, body = found[0]
    words = header.split()
    ports = [word for word in words if "=" not in word]
    parameters = [word for word in words if "=" in word]
    if words != ports + parameters:
        raise SimulationError(f"subcircuit {name} has a port after its parameters")
    return ports, parameters, body.splitlines()


def break_loop(text, name, instance, pins=None):
    """A copy of a subcircuit, named with _break, whose loop through one instance is opened and driven from TEST.

    With pins, the instance's nodes at those positions leave their nets: each reaches its net through
    a large inductor, which keeps the operating point, and TEST through a large capacitor. Without
    pins, TEST is passed on to the instance, whose subcircuit is taken to be broken itself.
    """
    ports, parameters, body = subcircuit(text, name)
    if "TEST" in (port.upper() for port in ports):
        raise SimulationError(f"subcircuit {name} already has a port TEST")
    lines = []
    found = 0
    for number, line in enumerate(body):
        words = line.split(";")[0].split()
        if not words or words[0].lower() != instance.lower():
            lines.append(line)
            continue
        found += 1
        if number + 1 < len(body) and body[number + 1].lstrip().startswith("+"):
            raise SimulationError(f"instance {instance} of {name} continues on a second line")
        nodes = [word for word in words[1:] if "=" not in word]
        settings = [word for word in words[1:] if "=" in word]
        *nodes, model = nodes

        # Open the named pins, or pass TEST down to the broken subcircuit
        added = []
        if pins:
            for count, pin in enumerate(pins, 1):
                if not 0 <= pin < len(nodes):
                    raise SimulationError(f"instance {instance} of {name} has no node {pin}")
                sense = f"SENSE{count}"
                added += [f"LBREAK{count} {nodes[pin]} {sense} {BREAK_HENRY}", f"CBREAK{count} TEST {sense} {BREAK_FARAD}"]
                nodes[pin] = sense
        else:
            nodes.append("TEST")
            model = f"{model}_break"
        lines.append(" ".join([words[0], *nodes, model, *settings]))
        lines += added
    if found != 1:
        raise SimulationError(f"subcircuit {name} holds {found} instances {instance}, not one")
    header = " ".join([f".subckt {name}_break", *ports, "TEST", *parameters])
    return "\n".join([header, *lines, f".ends {name}_break"]) + "\n"
