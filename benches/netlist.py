"""Capacitors of a SPICE subcircuit, flattened"""

import re

from measure import MeasureError

KIT_CAPACITOR = "cap_cmim"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def number(text):
    """A SPICE number with an optional scale letter and unit, such as 2.15f or 1.145u."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumag])?[a-zA-Z]*", text.strip())
    if not match:
        raise MeasureError(f"not a number: {text!r}")
    scale = 1e6 if (match[2] or "").lower() == "meg" else SCALE.get((match[2] or "").lower(), 1.0)
    return float(match[1]) * scale


def subcircuits(text):
    """Each subcircuit's ports and element lines, with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if " $" in raw else raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    found = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1].lower(), {"ports": [w.lower() for w in ports], "elements": []})
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            current["elements"].append(words)
    return found


def capacitors(text, top, path):
    """Every cap_cmim unit and plain capacitor under subcircuit top, as (ngspice name, net, net, kind, farads).

    Nets are named in top's own scope (a port keeps its name, an inner net gets its instance path). A cap_cmim
    comes back under the name of its core capacitor, whose value ngspice reports with mismatch applied; its
    farads are None. A plain capacitor comes back with its value from the netlist. A resistor that ties an inner
    net, such as the extracted substrate, to ground is passed over, since that net counts as driven anyway."""
    circuits = subcircuits(text)
    if top.lower() not in circuits:
        raise MeasureError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(name, nets, prefix, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {name} nests too deep")
        circuit = circuits[name]
        local = dict(zip(circuit["ports"], nets))

        def net(node):
            node = node.lower()
            if node in ("0", "gnd"):
                return "0"
            return local.get(node, f"{prefix}.{node}" if prefix else node)

        for words in circuit["elements"]:
            instance = words[0].lower()
            if instance.startswith("x"):
                nodes = [word for word in words[1:] if "=" not in word]
                master = nodes.pop().lower()
                inner = f"{prefix}.{instance}" if prefix else instance
                if master == KIT_CAPACITOR:
                    if len(nodes) != 2:
                        raise MeasureError(f"{instance} has {len(nodes)} nodes")
                    found.append((f"c.{path}.{inner}.c1", net(nodes[0]), net(nodes[1]), KIT_CAPACITOR, None))
                elif master in circuits:
                    if len(nodes) != len(circuits[master]["ports"]):
                        raise MeasureError(f"{instance} has {len(nodes)} nodes for {master}")
                    walk(master, [net(node) for node in nodes], inner, depth + 1)
                else:
                    raise MeasureError(f"{instance} is a {master}, which is neither {KIT_CAPACITOR} nor in the netlist")
            elif instance.startswith("c"):
                if len(words) < 4:
                    raise MeasureError(f"capacitor line too short: {' '.join(words)}")
                value = next((word.split("=", 1)[1] for word in words[3:] if word.lower().startswith("c=")), words[3])
                inner = f"{prefix}.{instance}" if prefix else instance
                found.append((f"c.{path}.{inner}", net(words[1]), net(words[2]), "c", number(value)))
            elif instance.startswith("r") and len(words) >= 4 and "0" in (net(words[1]), net(words[2])) \
                    and all(net(node) not in circuits[top.lower()]["ports"] for node in words[1:3]):
                continue
            else:
                raise MeasureError(f"element {instance} is neither a subcircuit, a capacitor nor a substrate tie")

    walk(top.lower(), circuits[top.lower()]["ports"], "", 0)
    if not any(kind == KIT_CAPACITOR for _, _, _, kind, _ in found):
        raise MeasureError(f"no {KIT_CAPACITOR} under {top}")
    return found
