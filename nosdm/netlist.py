import re

from .waves import MeasurementError


def subcircuits(text):
    """Every .subckt of a netlist: its ports and its element lines, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", text):
        ports = [word for word in match[2].split() if "=" not in word]
        lines = [" ".join(line.split(";")[0].split("$")[0].split()) for line in match[3].split("\n")]
        found[match[1].lower()] = ([port.lower() for port in ports], [line for line in lines if line and line[0] not in "*."])
    return found


def element_nets(line, known):
    """The nets of one element line; for an instance, the words between its name and its subcircuit."""
    words = [word.lower() for word in line.split()]
    if words[0][0] == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return plain[:-1], plain[-1]
    if words[0][0] in "rcl":
        return words[1:3], None
    if words[0][0] == "n":
        return [word for word in words[1:] if "=" not in word][:-1], None
    return [], None


def inner_nets(text, cell, prefix):
    """Hierarchical names of the nets inside an instance of cell, down through the project's own subcircuits."""
    cells = subcircuits(text)
    if cell.lower() not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    nets = []

    def walk(name, path):
        ports, lines = cells[name]
        own = []
        for line in lines:
            nodes, model = element_nets(line, cells)
            own += [node for node in nodes if node not in ports and node != "0" and node not in own]
            if model in cells:
                walk(model, f"{path}{line.split()[0].lower()}.")
        nets.extend(path + node for node in own if path + node not in nets)

    walk(cell.lower(), prefix)
    return nets

