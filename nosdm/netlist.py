import re
from pathlib import Path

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



BENCHES = Path(__file__).resolve().parents[1] / "benches"


def bench_deck(name):
    """Title and lines of a deck in benches/, without its includes of cell netlists and its .end."""
    title, *lines = (BENCHES / name).read_text().split("\n")
    kept = [line for line in lines if not re.match(r"\.include \.\./cells/\S+$", line)]
    if len(kept) == len(lines):
        raise MeasurementError(f"{name} includes no cell")
    while kept and kept[-1] == "":
        kept.pop()
    if not kept or kept[-1] != ".end":
        raise MeasurementError(f"{name} does not end in .end")
    return title, kept[:-1]


def circuit_lines(name):
    """The lines of a bench deck ahead of its control block, with the blank lines and comments left out."""
    _, lines = bench_deck(name)
    if lines.count(".control") != 1:
        raise MeasurementError(f"{name} has no single control block")
    return [line for line in lines[:lines.index(".control")] if line and not line.startswith("*")]


def fill(lines, marker, new):
    """Lines with the one marker line replaced by new."""
    if lines.count(marker) != 1:
        raise MeasurementError(f"the deck does not hold the line '{marker}' exactly once")
    at = lines.index(marker)
    return lines[:at] + list(new) + lines[at + 1:]
