"""Terminal-pair stress of the bootstrapped switches"""

import netlist
from simulate import ROOT

TERMINALS = "dgsb"
PAIRS = ("gd", "gs", "gb", "ds", "db", "sb")
BULK = ("_gb", "_db", "_sb")

# Nets of the macro as the benches wire it
MACRO_NETS = {"vdd": "vdd", "vss": "0", "vref": "vref", "vinp": "inp", "vinn": "inn"}


def cell_devices(cell, prefix="x"):
    """The transistors of a cell whose instance names start with prefix, as (name, {terminal: net}) in the cell's
    own net names. Capacitors and subcircuits of the project's own are passed over."""
    circuits = netlist.subcircuits((ROOT / "cells" / f"{cell}.spice").read_text())
    if cell not in circuits:
        raise netlist.MeasureError(f"cells/{cell}.spice holds no subcircuit {cell}")
    devices = []
    for words in circuits[cell]["elements"]:
        name = words[0].lower()
        nodes = [word.lower() for word in words[1:] if "=" not in word]
        if not name.startswith(prefix) or len(nodes) != 5 or not nodes[4].startswith("sg13_"):
            continue
        devices.append((name, dict(zip(TERMINALS, nodes[:4]))))
    if not devices:
        raise netlist.MeasureError(f"no transistor named {prefix}* in {cell}")
    return devices


def cell_pairs(label, cell, path, ports, prefix="x"):
    """Every pair of terminals of every transistor of one instance, as (name, net, net) with nets named as ngspice
    names them: a port takes the net that ports maps it to, an inner net gets the instance path."""
    circuits = netlist.subcircuits((ROOT / "cells" / f"{cell}.spice").read_text())
    missing = [port for port in circuits[cell]["ports"] if port not in ports]

    def net(node):
        if node in ("0", "gnd"):
            return "0"
        if node in circuits[cell]["ports"]:
            if node in missing:
                raise netlist.MeasureError(f"port {node} of {path} has no net")
            return ports[node]
        return f"{path}.{node}"

    pairs = []
    for device, terminals in cell_devices(cell, prefix):
        for first, second in PAIRS:
            one, other = net(terminals[first]), net(terminals[second])
            if one != other:
                pairs.append((f"{label}_{device}_{first}{second}", one, other))
    return pairs


def instance_ports(cell, nets):
    """A cell's ports mapped to the nets of an instance line, in order."""
    ports = netlist.subcircuits((ROOT / "cells" / f"{cell}.spice").read_text())[cell]["ports"]
    if len(ports) != len(nets):
        raise netlist.MeasureError(f"{cell} has {len(ports)} ports and the instance {len(nets)} nets")
    return dict(zip(ports, (net.lower() for net in nets)))


def macro_pairs(macro="xdut", nets=None):
    """Both sides' bootstrapped sampling switches and reset gate generators with their reset switches, inside the
    macro huscal instantiated as macro with its supply and input pins on nets."""
    nets = dict(MACRO_NETS if nets is None else nets)
    circuits = netlist.subcircuits((ROOT / "cells" / "huscal.spice").read_text())
    core = f"{macro}.xcore"

    # Name each port of huscal_core by the net that it takes at the bench's level
    top_ports = circuits["huscal"]["ports"]
    core_line = next(words for words in circuits["huscal"]["elements"] if words[0].lower() == "xcore")
    core_nets = {}
    for port, node in zip(circuits["huscal_core"]["ports"], (word.lower() for word in core_line[1:-1])):
        core_nets[port] = nets.get(node) if node in top_ports else f"{macro}.{node}"

    def resolve(node):
        node = node.lower()
        if node not in core_nets:
            return f"{core}.{node}"
        if core_nets[node] is None:
            raise netlist.MeasureError(f"pin {node} of huscal has no net at the bench's level")
        return core_nets[node]

    pairs = []
    found = []
    for words in circuits["huscal_core"]["elements"]:
        name, master = words[0].lower(), words[-1].lower()
        if master not in ("huscal_boot", "huscal_cdac_sw"):
            continue
        found.append(name)
        ports = instance_ports(master, [resolve(word) for word in words[1:-1]])
        if master == "huscal_boot":
            pairs += cell_pairs(f"boot_{name[-1]}", master, f"{core}.{name}", ports)
        else:
            pairs += cell_pairs(f"reset_{name[-1]}", master, f"{core}.{name}", ports, prefix="xmr")
    if sorted(found) != ["xbootn", "xbootp", "xswn", "xswp"]:
        raise netlist.MeasureError(f"huscal_core holds {found}, not both sides' huscal_boot and huscal_cdac_sw")
    return pairs


def largest(found, names):
    """The name whose value is largest; a missing or unset value is an error."""
    if not names:
        raise netlist.MeasureError("no stress figures to compare")
    for name in names:
        value = found.get(name)
        if value is None or value != value:
            raise netlist.MeasureError(f"{name} has no value")
    return max(names, key=lambda name: found[name])


def across(first, second):
    """The ngspice expression of the voltage from one net to another, ground taken as zero."""
    if first == "0":
        return f"-v({second})"
    if second == "0":
        return f"v({first})"
    return f"v({first}) - v({second})"


def saved(pairs):
    """The nets that the pairs need, once each, ground left out."""
    return sorted({net for _, first, second in pairs for net in (first, second) if net != "0"})
