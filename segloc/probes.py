"""Current probes of MOS devices found by their nets, in a schematic or an extracted netlist.

An extracted cell has its devices renumbered and split into fingers, some with
drain and source swapped, so a bench finds the devices of a branch by their
gate and the net that the branch feeds rather than by name.
"""

import re

from segloc.sim import SimulationError

MODELS = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}


def subckt_lines(netlist, name):
    """The device lines of one subcircuit, with continuation lines joined."""
    lines = []
    inside = False
    for raw in netlist.split("\n"):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name.lower()
            continue
        if words[0].lower() == ".ends":
            if inside:
                return lines
            continue
        if inside:
            if words[0] == "+" or line.lstrip().startswith("+"):
                if lines:
                    lines[-1] += " " + line.lstrip()[1:]
                continue
            lines.append(line.strip())
    raise SimulationError(f"no subcircuit {name} in the netlist")


def branch_current(netlist, subckt, path, gate, node, model="sg13_lv_nmos"):
    """An ngspice expression for the current that the devices gated by gate pass into node.

    path is the instance path of the subcircuit (xlane.xcore). A device
    whose drain is node adds its drain current, and one whose source is node
    takes it away. Raises when no device matches.
    """
    terms = []
    for line in subckt_lines(netlist, subckt):
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != model:
            continue
        drain, device_gate, source = (word.lower() for word in words[1:4])
        if device_gate != gate.lower() or node.lower() not in (drain, source) or drain == source:
            continue
        probe = f"@n.{path}.{words[0].lower()}.{MODELS[model]}[ids]"
        terms.append(("+" if drain == node.lower() else "-") + probe)
    if not terms:
        raise SimulationError(f"no {model} in {subckt} with its gate on {gate} and a channel end on {node}")
    expression = " ".join(terms)
    return expression[1:] if expression.startswith("+") else expression


def tank_currents(netlist, injector, core):
    """Expressions of the injected and the core's differential currents into the tank (the
    current into tank_p less that into tank_n), for the injector and core at those paths."""
    injected = (f"({branch_current(netlist, 'segloc_inj', injector, 'cas', 'tank_p')}) - "
                f"({branch_current(netlist, 'segloc_inj', injector, 'cas', 'tank_n')})")
    oscillator = (f"({branch_current(netlist, 'segloc_core', core, 'tank_n', 'tank_p')}) - "
                  f"({branch_current(netlist, 'segloc_core', core, 'tank_p', 'tank_n')})")
    return injected, oscillator


def probes_of(expression):
    """The device vectors that an expression made by branch_current reads, for a save line."""
    return re.findall(r"@[\w.]+\[ids\]", expression)
