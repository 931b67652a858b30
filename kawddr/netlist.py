"""Subcircuits of a SPICE netlist and the names by which a bench reaches the nets inside a cell."""
import re


class NetlistError(ValueError):
    pass


def subcircuit(text, name):
    """Ports and body lines of subcircuit `name`, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text)
    if not match:
        raise NetlistError(f"subcircuit {name} is not in the netlist")
    ports = [word for word in match.group(1).split() if "=" not in word]
    lines = [line for line in match.group(2).splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return ports, lines


def _nets(ports, lines):
    nets = {port.lower() for port in ports}
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        nets.update(word.lower() for word in words[1:])
    return nets


def inner_net(text, cell, path):
    """Name of net `path` (schematic hierarchy joined by dots, as "xcoarse.c0") seen from an instance of `cell`.

    The schematic netlist keeps the hierarchy, so the name stays as given. An extracted netlist is flat and
    joins the levels with underscores ("xcoarse_c0"). The net must be found in the netlist either way.
    """
    levels = path.lower().split(".")
    ports, lines = subcircuit(text, cell)
    instances = {line.split()[0].lower(): line.split() for line in lines if line.split()[0][0] in "xX"}
    if len(levels) > 1 and levels[0] in instances:
        words = [word for word in instances[levels[0]] if "=" not in word]
        child = words[-1]
        if re.search(rf"(?im)^\.subckt\s+{re.escape(child)}\s", text):
            return f"{levels[0]}.{inner_net(text, child, '.'.join(levels[1:]))}"
    flat = "_".join(levels)
    if flat not in _nets(ports, lines):
        raise NetlistError(f"net {path} is not in {cell}, as {path} or as {flat}")
    return flat
