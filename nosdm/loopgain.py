import re

from . import spice
from .loop import middlebrook
from .netlist import bench_deck, fill
from .waves import MeasurementError

DECK = "loopgain.sp"
PROBES = "* probe sources of every loop, written by the runner"
RECORDS = "* wrdata of the probed loop, written by the runner"
BROKEN = ("inp", "inn", "cms")
# an extracted integrator is flat (x1/n becomes x1_n), so its OTA's input nets carry the integrator's names
FLAT_NETS = {"inp": "sp", "inn": "sn", "cms": "xota_cms"}


def loops(flat=()):
    """Each loop: probe name, gate-side node, network-side node, sign of its injection."""
    def nodes(stage, net):
        if f"integ{stage}" in flat:
            return f"xi{stage}.xota_{net}_gate", f"xi{stage}.{FLAT_NETS[net]}"
        network = {"inp": "sp", "inn": "sn"}.get(net, f"xota.{net}")
        return f"xi{stage}.xota.{net}_gate", f"xi{stage}.{network}"

    table = {}
    for stage in (1, 2):
        table[f"dm{stage}"] = [("p", *nodes(stage, "inp"), 1), ("n", *nodes(stage, "inn"), -1)]
    for stage in (1, 2):
        table[f"cm{stage}"] = [("c", *nodes(stage, "cms"), 1)]
    return table


LOOPS = loops()


def move_gates(lines, names):
    """Move the gate of every transistor on one of names onto a net of its own; count the moves."""
    moved = {net: 0 for net in names}
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 6 and words[0][0].lower() in "xm" and re.search(r"(?i)sg13_hv_[np]mos", line):
            gate = words[2].lower()
            if gate in moved:
                words[2] = names[gate]
                moved[gate] += 1
                lines[number] = " ".join(words)
    return moved


def flat_integrators(netlist):
    """The integrators whose subcircuit holds the OTA's transistors itself, as an extraction does."""
    flat = set()
    for block in re.finditer(r"(?ims)^\.subckt\s+(integ[12])\b.*?^\.ends\b[^\n]*", netlist):
        if not re.search(r"(?im)^x\S*\s.*\bota[12]\s*$", block[0]):
            flat.add(block[1].lower())
    return flat


def break_loops(netlist):
    """Move the gates on inp, inn and cms inside the ota onto nets of their own, so that probes can sit between."""
    blocks = [(block, {net: f"{net}_gate" for net in BROKEN})
              for block in re.finditer(r"(?ims)^\.subckt\s+ota[12]?\b.*?^\.ends\b[^\n]*", netlist)]
    flat = flat_integrators(netlist)
    blocks += [(block, {FLAT_NETS[net]: f"xota_{net}_gate" for net in BROKEN})
               for block in re.finditer(r"(?ims)^\.subckt\s+(integ[12])\b.*?^\.ends\b[^\n]*", netlist)
               if block[1].lower() in flat]
    if not blocks:
        raise MeasurementError("the netlist has no subcircuit ota and no flat integrator")
    pieces, end = [], 0
    for block, names in sorted(blocks, key=lambda pair: pair[0].start()):
        lines = block[0].split("\n")
        moved = move_gates(lines, names)
        missing = [net for net, count in moved.items() if count == 0]
        if missing:
            raise MeasurementError(f"no transistor gate inside {block[0].split()[1]} sits on {', '.join(missing)}")
        pieces += [netlist[end:block.start()], "\n".join(lines)]
        end = block.end()
    return "".join(pieces) + netlist[end:]


def bias_nets(netlist, cell):
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", netlist)
    if not match:
        raise MeasurementError(f"the netlist has no subcircuit {cell}")
    return match[1].split()


def deck(header, cells, loop, injection, table=LOOPS):
    title, lines = bench_deck(DECK)
    probes, saved = [], []
    for name, probe in table.items():
        share = 1 / len(probe)
        for side, gate, network, sign in probe:
            volts = share * sign if name == loop and injection == "v" else 0
            amps = share * sign if name == loop and injection == "i" else 0
            probes.append(f"vt{name}{side} {gate} {network} dc 0 ac {volts}")
            probes.append(f"it{name}{side} 0 {gate} dc 0 ac {amps}")
            if name == loop:
                saved += [f"v({gate})", f"v({network})", f"i(vt{name}{side})"]
    lines = fill(lines, PROBES, probes)
    lines = fill(lines, RECORDS, [f"wrdata {loop}_{injection}.txt " + " ".join(saved)])
    return "\n".join([f"{title}, {loop} {injection}", header, ".include cells_broken.spice", *lines, ".end", ""])


def measure(folder, header, cells, loop, table=LOOPS):
    probes = table[loop]
    names = [f"{kind}{side}" for side, *_ in probes for kind in ("vx", "vy", "i")]
    ratios = {}
    for injection in ("v", "i"):
        spice.run(deck(header, cells, loop, injection, table), folder, f"{loop}_{injection}")
        frequency, values = spice.read_complex(folder / f"{loop}_{injection}.txt", names)
        signs = {side: sign for side, _, _, sign in probes}
        vx = sum(signs[side] * values[f"vx{side}"] for side in signs)
        vy = sum(signs[side] * values[f"vy{side}"] for side in signs)
        current = sum(signs[side] * values[f"i{side}"] for side in signs)
        if injection == "v":
            ratios["v"] = -vy / vx
        else:
            ratios["i"] = current / (1 - current)
    return frequency, middlebrook(ratios["v"], ratios["i"])
