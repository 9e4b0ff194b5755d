import re
import sys

import numpy as np

from . import spice
from .loop import middlebrook, phase_margin
from .waves import MeasurementError

BROKEN = ("inp", "inn", "cms")
# A drawn integrator is extracted flat (x1/n becomes x1_n), so its OTA's input nets carry the
# integrator's names and the sense net the OTA instance's prefix.
FLAT_NETS = {"inp": "sp", "inn": "sn", "cms": "xota_cms"}
# The integrators are open at DC. These inductors close them for the operating point alone. From
# 1 kHz, where the sweep starts, they are above 6 Tohm against 20 Mohm for the integrating capacitor.
DC_PATHS = ["lop1p x1n xi1.sp 1g", "lop1n x1p xi1.sn 1g", "lop2p x2n xi2.sp 1g", "lop2n x2p xi2.sn 1g"]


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
    ota_bias = bias_nets(cells, "integ1")[9:13]
    bias1 = " ".join(f"{net}1" for net in ota_bias)
    bias2 = " ".join(f"{net}2" for net in ota_bias)
    lines = [f"loop gain {loop} {injection}", header, ".include cells_broken.spice", "",
             "vdda vdda 0 {vdd}", "vrefp vrefp 0 {vrefp}", "vrefn vrefn 0 {vrefn}", "ibias vdda ibias 5u",
             "vmid mid 0 1.65", "rinp mid in1p 1k", "rinn mid in1n 1k",
             "vt0 t0 0 {vdd}", "vt1 t1 0 {vdd}", "vt2 t2 0 {vdd}", "vt3 t3 0 {vdd}", "vt4 t4 0 0",
             f"xbias vdda 0 ibias vrefp vrefn vcm {bias1} {bias2} bias",
             f"xi1 vdda 0 in1p in1n mid mid x1p x1n vcm {bias1} t0 t1 t2 t3 t4 integ1",
             f"xi2 vdda 0 x1p x1n mid mid mid mid x2p x2n vcm {bias2} t0 t1 t2 t3 t4 integ2",
             "xcmp vdda 0 0 x2p x2n q qb comparator",
             "cw_x1p x1p 0 20f", "cw_x1n x1n 0 20f", "cw_x2p x2p 0 20f", "cw_x2n x2n 0 20f", *DC_PATHS]
    saved = []
    for name, probes in table.items():
        share = 1 / len(probes)
        for side, gate, network, sign in probes:
            volts = share * sign if name == loop and injection == "v" else 0
            amps = share * sign if name == loop and injection == "i" else 0
            lines.append(f"vt{name}{side} {gate} {network} dc 0 ac {volts}")
            lines.append(f"it{name}{side} 0 {gate} dc 0 ac {amps}")
            if name == loop:
                saved += [f"v({gate})", f"v({network})", f"i(vt{name}{side})"]
    lines += ["", ".control", "op", "ac dec 20 1k 1g", f"wrdata {loop}_{injection}.txt " + " ".join(saved), ".endc", ".end", ""]
    return "\n".join(lines)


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


def main():
    folder, header, cells = spice.bench_files()
    (folder / "cells_broken.spice").write_text(break_loops(cells))
    table = loops(flat_integrators(cells))
    for loop in table:
        frequency, gain = measure(folder, header, cells, loop, table)
        np.savetxt(folder / f"{loop}_gain.txt", np.column_stack([frequency, gain.real, gain.imag]))
        crossing, margin = phase_margin(frequency, gain)
        print(f"ugf_{loop}_mhz = {crossing / 1e6:.3f}")
        print(f"peak_loop_gain_{loop}_db = {20 * np.log10(np.max(np.abs(gain))):.2f}")
        print(f"pm_{loop}_deg = {margin:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"loopgain: {error}")
