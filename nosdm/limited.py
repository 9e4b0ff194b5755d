import argparse
import json
import os
import random
import re
import subprocess
import sys
import time
from pathlib import Path

from . import spice
from .trimmed import build, macro_nets, modulator, step_floor
from .waves import MeasurementError, command, read_columns

ROOT = Path(__file__).resolve().parent.parent
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
KIT_OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
LIMITED = ROOT / "build/devices"
HELD_CODE = {"tt": 14, "ss_cold": 6, "ff_hot": 25}

# the locked corners with the kit's section names
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt", "vdd": 3.3, "temp": 27, "vddd": 1.2},
    "ss_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss", "vdd": 3.0, "temp": -40, "vddd": 1.08},
    "ff_hot": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff", "vdd": 3.6, "temp": 105, "vddd": 1.32},
}
CELLS = ["ota1", "ota2", "trimbank1", "trimbank2", "comparator", "retimer", "dac", "bias", "clockgate", "levelup", "leveldown", "integ1", "integ2"]
SUPPLIES = ["vdda", "vrefp", "vrefn", "vddd"]
FIRST_CYCLE = 20


def pdk_root():
    return Path(spice.environment("PDK_ROOT"))


def header(corner, reltol=1e-4):
    """Model sections, options, temperature and supplies of a locked corner, as signoff writes them."""
    try:
        values = CORNERS[corner]
    except KeyError:
        raise MeasurementError(f"{corner} is none of {', '.join(CORNERS)}") from None
    models = pdk_root() / KIT_MODELS
    lines = [f"* run at {corner}, {values['vdd']} V, {values['temp']} C"]
    lines += [f".lib {models}/cornerMOSlv.lib {values['mos']}", f".lib {models}/cornerMOShv.lib {values['mos']}",
              f".lib {models}/cornerRES.lib {values['res']}", f".lib {models}/cornerCAP.lib {values['cap']}",
              f".lib {models}/cornerHBT.lib {values['hbt']}", f".lib {models}/cornerDIO.lib {values['dio']}",
              f".include {models}/sg13g2_bondpad.lib",
              f".option seed=1 method=gear reltol={reltol:g}",
              f".temp {values['temp']}", f".param vdd={values['vdd']}", ".param vrefp=2.15", ".param vrefn=1.15",
              f".param vddd={values['vddd']}"]
    return "\n".join(lines) + "\n"


def cell_netlist(order=None):
    """Every library cell, integ1 from its reduced extraction; a seed shuffles the element lines of each subcircuit."""
    parts = []
    for cell in CELLS:
        path = ROOT / ("build/extracted/integ1_reduced.spice" if cell == "integ1" else f"cells/{cell}.spice")
        try:
            text = path.read_text()
        except OSError as error:
            raise MeasurementError(f"no netlist {path}: {error.strerror}") from None
        parts.append(f"* {cell}\n{text.rstrip()}\n")
    text = "\n".join(parts)
    return shuffle(text, order) if order is not None else text


def shuffle(text, seed):
    """The same netlist with the element lines of each subcircuit in another order, continuation lines kept with theirs."""
    generator = random.Random(seed)
    out, body = [], None
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            out.append(line)
            body = []
        elif word == ".ends" and body is not None:
            generator.shuffle(body)
            out += [row for element in body for row in element]
            out.append(line)
            body = None
        elif body is None:
            out.append(line)
        elif line.startswith("+") and body:
            body[-1].append(line)
        else:
            body.append([line])
    if body is not None:
        raise MeasurementError("a subcircuit has no .ends")
    return "\n".join(out) + "\n"


def osdi_files(models):
    """OSDI libraries in load order: the kit's four, or the limited PSP and r3_cmc beside the kit's other two."""
    kit = pdk_root() / KIT_OSDI
    if models == "kit":
        return [kit / name for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    folder = {"limited": LIMITED, "trace": LIMITED / "trace"}.get(models)
    if folder is None:
        raise MeasurementError(f"{models} is none of kit, limited, trace")
    files = [kit / "mosvar.osdi", folder / "psp103.osdi", kit / "psp103_nqs.osdi", folder / "r3_cmc.osdi"]
    for path in files:
        if not path.is_file():
            raise MeasurementError(f"no {path}; run make limited-models first")
    return files


def write_spiceinit(folder, models):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi_files(models)]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(deck, folder, name):
    """ngspice in batch mode in the run folder, which holds its own .spiceinit; the log and the wall time come back."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    start = time.monotonic()
    # the folder's own .spiceinit decides which OSDI libraries load, so none from elsewhere may be read
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=spice.SPICE_TIMEOUT, env=environment)
    seconds = time.monotonic() - start
    text = done.stdout + "\n" + done.stderr
    (folder / f"{name}.log").write_text(text)
    return done.returncode, text, seconds


def stop_record(text):
    """Time and node of a timestep-too-small stop, or None."""
    match = re.search(r"(?im)^.*timestep too small.*time\s*=\s*([0-9.eE+-]+).*$", text)
    if not match and not re.search(r"(?i)timestep too small", text):
        return None
    node = re.search(r"(?im)trouble with node\s+\"?([^\s\"]+)", text) or re.search(r"(?im)node\s+([\w.#]+)", text)
    when = float(match[1]) if match else float("nan")
    return {"time": when, "node": node[1] if node else "?"}


def modulator_deck(folder, corner, xin, code, cycles, reltol, maxstep, order=None):
    """A whole-modulator deck of the bench, cut to the cycles asked, with supply currents for the power figure."""
    folder = Path(folder)
    template = (ROOT / "benches/modulator.sp").read_text()
    stop = cycles + 1
    template, count = re.subn(r"(?m)^\.tran (\S+) \S+ (\S+) \S+$", rf".tran \g<1> {stop}u \g<2> {maxstep}", template)
    if count != 1:
        raise MeasurementError("benches/modulator.sp has no single .tran line")
    (folder / "modulator.sp").write_text(template)
    for include in (ROOT / "benches").glob("*.inc"):
        (folder / include.name).write_text(include.read_text())
    cells = cell_netlist(order)
    (folder / "cells.spice").write_text(cells)
    watch = macro_nets(cells)
    deck = build(folder / "modulator.sp", header(corner, reltol), cells, {"xin": xin, "code": code}, watch)
    power = [f"save i({name}) v({name})" for name in SUPPLIES] + ["run"]
    first = FIRST_CYCLE if cycles > 2 * FIRST_CYCLE else 0
    span = f"from={first + 0.5}u to={stop - 0.5}u"
    for name in SUPPLIES:
        power += [f"let {name}_draw = -v({name}) * i({name})", f"meas tran {name}_power avg {name}_draw {span}"]
    power += ["let power_mw = 1000 * (vdda_power + vrefp_power + vrefn_power + vddd_power)", "print power_mw",
              "wrdata supplies.txt i(vdda) i(vrefp) i(vrefn) i(vddd)"]
    deck, count = re.subn(r"(?m)^run$", "\n".join(power), deck, count=1)
    if count != 1:
        raise MeasurementError("the built deck has no run line")
    return deck


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = spice.FIGURE.match(line.strip())
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def run_modulator(folder, corner, xin, models, cycles=320, reltol=1e-3, maxstep="50n", code=None, order=None):
    """One whole-modulator run: its figures, or its stop."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder, models)
    code = HELD_CODE[corner] if code is None else code
    deck = modulator_deck(folder, corner, xin, code, cycles, reltol, maxstep, order)
    status, text, seconds = run_deck(deck, folder, "modulator")
    result = {"corner": corner, "xin": xin, "code": code, "models": models, "cycles": cycles, "reltol": reltol,
              "maxstep": maxstep, "order": order, "wall_s": seconds, "seconds_per_cycle": seconds / (cycles + 1)}
    stop = stop_record(text)
    if stop is not None or status != 0:
        result["stop"] = stop or {"time": float("nan"), "node": f"ngspice exit {status}"}
        return result
    failures = [line for line in spice.FAILURE.findall(text) if "osdi" not in line.lower()]
    if failures:
        result["stop"] = {"time": float("nan"), "node": failures[0].strip()[:80]}
        return result
    printed = figures_of(text)
    vdd = CORNERS[corner]["vdd"]
    try:
        low, high = printed["node_low_v"], printed["node_high_v"]
        result["power_mw"] = printed["power_mw"]
        if not result["power_mw"] > 0:
            raise MeasurementError(f"no power measured in {folder}")
        result["swing_margin_v"] = printed["swing_margin_v"]
    except KeyError as missing:
        raise MeasurementError(f"ngspice printed no {missing.args[0]} in {folder}") from None
    state_time, states = read_columns(folder / "states.txt", ["x1p", "x1n", "x2p", "x2n"])
    result["junction_excursion_v"] = max(0.0, -low, high - vdd)
    result["min_step_ps"] = 1e12 * step_floor(state_time)
    if cycles >= 320:
        transistors = modulator(folder, "modulator", vdd, xin)
        result["density"] = transistors["density"]
        result["density_error"] = transistors["density_error"]
    return result


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nosdm.limited")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--xin", type=float, default=0.5)
    parser.add_argument("--models", default="limited", choices=["kit", "limited", "trace"])
    parser.add_argument("--cycles", type=int, default=320)
    parser.add_argument("--reltol", type=float, default=1e-3)
    parser.add_argument("--maxstep", default="50n")
    parser.add_argument("--code", type=int)
    parser.add_argument("--order", type=int)
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    result = run_modulator(options.out, options.corner, options.xin, options.models, options.cycles, options.reltol,
                           options.maxstep, options.code, options.order)
    Path(options.out, "result.json").write_text(json.dumps(result, indent=1) + "\n")
    for key, value in result.items():
        print(f"{key} = {value}")
    return 1 if "stop" in result else 0


if __name__ == "__main__":
    command("limited", main, sys.argv[1:])
