import re
import sys
from pathlib import Path

import numpy as np

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SMALLEST = 1e-21


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not match:
        raise NetlistError(f"not a value: {text}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def parse(text):
    """The subcircuit's name and ports, its devices as (name, nodes, model, parameters), and its capacitors."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("*")]
    if any(line.startswith("+") for line in lines):
        raise NetlistError("continuation lines are not read")
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise NetlistError("the netlist must hold exactly one subcircuit")
    name, *ports = lines[heads[0]].split()[1:]
    devices, capacitors = [], []
    for line in lines[heads[0] + 1:ends[0]]:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "C" and len(words) == 4:
            capacitors.append((words[1], words[2], value(words[3])))
        elif kind == "R" and words[0].startswith("Rfloat") and len(words) == 4:
            continue
        elif kind == "X":
            split = next((index for index, word in enumerate(words) if "=" in word), len(words))
            if split < 3:
                raise NetlistError(f"a device without nodes and model: {line}")
            parameters = dict(word.split("=", 1) for word in words[split:])
            devices.append((words[0], words[1:split - 1], words[split - 1], parameters))
        else:
            raise NetlistError(f"a line that is not read: {line}")
    return name, ports, devices, capacitors


def eliminate(ports, devices, capacitors):
    """Capacitors after every net that no device or port reaches is taken out of the capacitance matrix.

    Magic gives each resistor body a net of its own that only capacitors reach. Such a net carries
    no current, so the Schur complement of the nodal capacitance matrix is exact for it, and the
    simulator no longer has to integrate a node that hangs on capacitors alone.
    """
    kept = set(ports) | {node for _, nodes, _, _ in devices for node in nodes} | {"0"}
    nets = sorted({node for a, b, _ in capacitors for node in (a, b)})
    index = {net: number for number, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for a, b, farads in capacitors:
        i, j = index[a], index[b]
        if i == j:
            continue
        matrix[i, i] += farads
        matrix[j, j] += farads
        matrix[i, j] -= farads
        matrix[j, i] -= farads
    stay = [index[net] for net in nets if net in kept]
    loose = [index[net] for net in nets if net not in kept]
    reduced = matrix[np.ix_(stay, stay)]
    if loose:
        inner = matrix[np.ix_(loose, loose)]
        coupling = matrix[np.ix_(stay, loose)]

        # a group of loose nets that reaches no kept net has no effect, and makes inner singular
        live = sorted(reached(inner != 0, np.flatnonzero(np.abs(coupling).sum(axis=0) > 0)))
        inner = inner[np.ix_(live, live)]
        coupling = coupling[:, live]
        reduced = reduced - coupling @ np.linalg.solve(inner, coupling.T)
    names = [nets[i] for i in stay]
    result = []
    for i in range(len(names)):
        for j in range(i + 1, len(names)):
            if -reduced[i, j] > SMALLEST:
                result.append((names[i], names[j], -reduced[i, j]))
    return result


def reached(adjacent, start):
    """Every node joined to one of start through the adjacency matrix."""
    seen, front = set(start.tolist()), list(start)
    while front:
        for neighbour in np.flatnonzero(adjacent[front.pop()]):
            if neighbour not in seen:
                seen.add(int(neighbour))
                front.append(neighbour)
    return seen


def merge_fingers(devices):
    """Fingers of one transistor, drawn as separate devices on the same nets, as one device with ng fingers.

    Only fingers of the same model, length and width are merged, with source and drain read either
    way round, so the merged device is the kit's own multi-finger device and exact.
    """
    merged, fingers = [], {}
    for name, nodes, model, parameters in devices:
        if model not in MOS:
            merged.append((name, nodes, model, parameters))
            continue
        if len(nodes) != 4 or parameters.get("ng", "1") != "1":
            raise NetlistError(f"{name} is not a single-finger transistor with four nodes")
        drain, gate, source, bulk = nodes
        parameters = dict(parameters)
        if source < drain:
            drain, source = source, drain
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        key = (drain, gate, source, bulk, model, parameters["l"], parameters["w"])
        if key in fingers:
            first = fingers[key]
            for word in SUMMED:
                first[word] = f"{value(first[word]) + value(parameters[word]):.6g}"
            first["ng"] = str(int(first["ng"]) + 1)
        else:
            fingers[key] = dict(parameters, ng="1")
            merged.append((name, [drain, gate, source, bulk], model, fingers[key]))
    return merged


def reduce(text, source):
    name, ports, devices, capacitors = parse(text)
    devices = merge_fingers(devices)
    capacitors = eliminate(ports, devices, capacitors)
    lines = [f"* {name}, extracted by Magic and reduced by layout/reduce.py from {source}",
             f".subckt {name} {' '.join(ports)}"]
    for device, nodes, model, parameters in devices:
        lines.append(" ".join([device, *nodes, model, *(f"{key}={word}" for key, word in parameters.items())]))
    for number, (a, b, farads) in enumerate(capacitors):
        lines.append(f"Cr{number} {a} {b} {farads:.6g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 layout/reduce.py EXTRACTED REDUCED")
    source = Path(argv[1])
    try:
        text = source.read_text()
    except OSError as error:
        raise SystemExit(f"reduce: {source}: {error.strerror}")
    try:
        Path(argv[2]).write_text(reduce(text, source.name))
    except (NetlistError, np.linalg.LinAlgError) as error:
        raise SystemExit(f"reduce: {source}: {error}")


if __name__ == "__main__":
    main(sys.argv)
