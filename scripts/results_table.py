"""Writes the README's table of results, each row at its worst corner, from the values.csv files of signoff runs
and the committed table of the crossings."""

import argparse
import csv
import json
import re
import tomllib
from pathlib import Path

# row, figure, limit text, which way is worse
ROWS = [
    ("function", "density error, xin = -0.5, 0, +0.5", "at most 0.015", "max"),
    ("swing", "least integrator output distance from a rail", "at least 0.5 V", "min"),
    ("node_range", "farthest inner net beyond a rail", "at most 0.5 V", "max"),
    ("step_floor", "shortest accepted time step", "at least 0.001 ps", "min"),
    ("startup", "cycles to settle after the vdda ramp", "at most 64", "max"),
    ("pm_dm_ota1", "OTA1 differential phase margin", "at least 55 deg", "min"),
    ("pm_dm_ota2", "OTA2 differential phase margin", "at least 55 deg", "min"),
    ("pm_cm_ota1", "OTA1 common-mode phase margin", "at least 45 deg", "min"),
    ("pm_cm_ota2", "OTA2 common-mode phase margin", "at least 45 deg", "min"),
    ("psrr", "input-referred supply rejection, 5 mismatch samples", "at least 60 dB", "min"),
    ("rc_trim", "RC·fs error at the code chosen at 27 C, 3.3 V", "at most 5 %", "max"),
    ("rc_trim_one_step", "largest RC·fs error of the four paths at that code and one step either side", "at most 5 %", "max"),
    ("rc_before_trim", "RC·fs error at code 15", "printed", "max"),
    ("dac_edge_skew", "DAC edge-delay difference, mismatch samples", "at most 100 ps", "max"),
    ("power", "power from vdda, vrefp, vrefn and vddd, tt", "at most 0.9 mW", "max"),
    ("ck_source_share", "peak OTA2 output current sourced after a DAC edge, share of its limit", "at most 1", "max"),
    ("ck_sink_share", "peak OTA2 output current sunk after a DAC edge, share of its limit", "at most 1", "max"),
    ("kickback_x2", "comparator kickback on integ2's outputs", "at most 20 mV", "max"),
    ("pd_current", "current from vdda in power-down, bench current off, tt", "at most 100 nA", "max"),
    ("pd_leakage", "the same at ss_cold and ff_hot", "printed", "max"),
    ("pd_vrefp", "current from vrefp in power-down", "printed", "max"),
    ("pd_vrefn", "current from vrefn in power-down, negative when sunk", "printed", "min"),
    ("pd_wake", "cycles from the fall of pd until the start-up criterion holds", "at most 64", "max"),
    ("pd_short_pulse", "cycles to recover after a pd pulse shorter than a clock period", "at most 64", "max"),
    ("pd_node_range", "farthest inner net beyond a rail across the pd edges", "at most 0.5 V", "max"),
    ("pd_step_floor", "shortest accepted time step of the power-down run", "at least 0.001 ps", "min"),
    ("startup_node_range", "farthest inner net beyond a rail in the start-up run", "at most 0.5 V", "max"),
    ("startup_step_floor", "shortest accepted time step of the start-up run", "at least 0.001 ps", "min"),
    ("power_node_range", "farthest inner net beyond a rail in the power run", "at most 0.5 V", "max"),
    ("power_step_floor", "shortest accepted time step of the power run", "at least 0.001 ps", "min"),
    ("model_sndr", "model SNDR at -6 dBFS after trim, noise from .noise", "at least 84 dB", "min"),
    ("model_sndr_90", "the same, stretch", "at least 90 dB", "min"),
    ("trim_proof", "steps from the trim's code to the RC-nearest code", "at most 1", "max"),
    ("model_agreement", "weighted DC density, model against transistors", "at most 0.01", "max"),
    ("overload_clear_at_08", "longest run of equal bits at ±0.8 of full scale, trimmed model", "at most 24", "max"),
    ("overload_set_at_09", "longest run of equal bits at ±0.9 of full scale, trimmed model", "at least 25", "min"),
    ("logic_bench", "failures of the logic testbench around the model", "0", "max"),
    ("logic_reset", "outputs unknown after reset", "0", "max"),
    ("flow_setup", "sdm_ctrl setup slack, slow and fast corners", "at least 0 ns", "min"),
    ("flow_hold", "sdm_ctrl hold slack, slow and fast corners", "at least 0 ns", "min"),
    ("flow_routing", "sdm_ctrl routing violations", "0", "max"),
]
# rows whose figure another kind of model makes; the netlist column names the transistors' blocks
SOURCE = {"model_sndr": "model", "model_sndr_90": "model", "trim_proof": "model",
          "overload_clear_at_08": "model", "overload_set_at_09": "model",
          "logic_bench": "RTL", "logic_reset": "RTL", "flow_setup": "flow", "flow_hold": "flow", "flow_routing": "flow"}


def source(row, record):
    """Where a row's figure comes from: the model, the RTL, the flow, or the netlist that signoff simulated."""
    return SOURCE.get(row, record["netlist"])

CROSSINGS = Path("doc/crossings.md")
# the configurations whose rows carry the about text that the crossings table prints
ABOUTS = (Path("signoff/nosdmtrim.limits.toml"), Path("signoff/nosdmtrim.toml"))
CELL = re.compile(r"^([-+0-9.eE]+)(?: (\S+))?, (met|measured|missed|failed) ")

# the rctrim bench's fixture, which every rc row inherits
RCTRIM_LOAD = ("The rctrim bench, which gives rc_trim, rc_trim_one_step and rc_before_trim, loads integ2's outputs "
               "with 20 fF of wire alone. In the macro they also drive the comparator's input filter (10 kohm and "
               "0.5 pF on each side), so the figures of integ2's two paths read low in those rows, and the worst path "
               "at every crossing is one of integ2's.")

BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"


def worst(records, way):
    """The record with the worst value; ties keep the first one read."""
    if way not in ("min", "max"):
        raise ValueError(f"no such direction {way}")
    pick = min if way == "min" else max
    return pick(records, key=lambda record: float(record["value"]))


def abouts(paths=ABOUTS):
    """Row names by the about text of their limits."""
    names = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise SystemExit(f"{path}: {error.strerror}") from None
        for entry in tomllib.loads(text).get("spec", []):
            if "about" in entry:
                names[entry["about"]] = entry["name"]
    if not names:
        raise SystemExit("no row has an about text")
    return names


def crossing_cells(text, names):
    """Each cell of the crossings note's results table that belongs to a row of the specification, as
    (row, crossing, cell text)."""
    lines = [line for line in text.splitlines() if line.startswith("| ")]
    header = next((line for line in lines if line.startswith("| Row | Limit |")), None)
    if header is None:
        raise SystemExit("the crossings note has no results table")
    places = [cell.strip() for cell in header.strip("|").split("|")][2:]
    if not places:
        raise SystemExit("the crossings table names no crossing")
    found = []
    for line in lines[lines.index(header) + 1:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if set(cells[0]) <= set("-"):
            continue
        if len(cells) != len(places) + 2:
            raise SystemExit(f"a crossings row has {len(cells)} cells, not {len(places) + 2}: {line}")
        if cells[0] in names:
            found += [(names[cells[0]], place, cell) for place, cell in zip(places, cells[2:])]
    if not found:
        raise SystemExit("no row of the crossings table is a row of the specification")
    return found


def crossings(text, names):
    """Each row's figures at the crossings, as (value, unit, crossing), from the crossings note's results table."""
    found = {}
    for row, place, cell in crossing_cells(text, names):
        figures = found.setdefault(row, [])
        if cell in ("not measured", "not run"):
            figures.append((None, cell, place))
            continue
        match = CELL.match(cell)
        if not match:
            raise SystemExit(f"no figure in the crossings cell {cell!r}")
        figures.append((float(match[1]), match[2] or "", place))
    return found


def crossing_misses(text, names):
    """The crossings at which the note's own verdict is missed or failed, by row."""
    misses = {}
    for row, place, cell in crossing_cells(text, names):
        match = CELL.match(cell)
        if match and match[3] in ("missed", "failed"):
            misses.setdefault(row, []).append(place)
    return misses


def failed_rows(reports):
    """The rows that a sign-off run judged failed, from the spec check of each report.json."""
    failed = set()
    for path in reports:
        try:
            report = json.loads(Path(path).read_text())
        except OSError as error:
            raise SystemExit(f"{path}: {error.strerror}") from None
        except json.JSONDecodeError as error:
            raise SystemExit(f"{path}: not a sign-off report ({error.msg})") from None
        items = report.get("checks", {}).get("spec", {}).get("items") if isinstance(report, dict) else None
        if not items:
            raise SystemExit(f"{path}: the report has no spec items")
        for item in items:
            if item.get("status") not in ("pass", "fail") or "name" not in item:
                raise SystemExit(f"{path}: a spec item without a name or a pass or fail status: {item}")
            if item["status"] == "fail":
                failed.add(item["name"])
    return failed


def at_crossings(figures, way):
    """The worst figure of a row over the crossings, as text, naming any crossing that gave none."""
    if not figures:
        return "not run"
    measured = [figure for figure in figures if figure[0] is not None]
    gaps = "; ".join(f"{why} at {', '.join(place for value, reason, place in figures if value is None and reason == why)}"
                     for why in ("not measured", "not run")
                     if any(value is None and reason == why for value, reason, place in figures))
    if not measured:
        return gaps
    pick = min if way == "min" else max
    value, unit, place = pick(measured, key=lambda figure: figure[0])
    worst = f"{value:.4g} {unit}, {place}".replace(" ,", ",")
    return f"{worst}; {gaps}" if gaps else worst


def rows(values, crossing_figures):
    """The results table's lines, each row at its worst corner of the runs and beside it its worst crossing."""
    found = {}
    for record in values:
        found.setdefault(record["row"], []).append(record)
    lines = ["| Row | Figure | Limit | Worst | Where | Source | Worst at a crossing |", "|---|---|---|---|---|---|---|"]
    for row, figure, limit, way in ROWS:
        beside = at_crossings(crossing_figures.get(row, []), way)
        records = found.get(row, [])
        if not records:
            lines.append(f"| {row} | {figure} | {limit} | not measured | | | {beside} |")
            continue
        record = worst(records, way)
        lines.append(f"| {row} | {figure} | {limit} | {float(record['value']):.4g} {record['unit']} | {record['where']} "
                     f"| {source(row, record)} | {beside} |")
    return lines


def notes(values, failed, misses):
    """The paragraphs below the table: the rctrim bench's load, and the rows unmet in the runs and at the crossings."""
    found = {}
    for record in values:
        found.setdefault(record["row"], []).append(record)
    ways = {row: way for row, _, _, way in ROWS}
    order = [row for row, *_ in ROWS] + sorted(set(failed) - set(ways))
    in_runs = [f"{row} at {worst(found[row], ways[row])['where']}" if row in found and row in ways else row
               for row in order if row in failed]
    at_crossings = [f"{row} at {' and '.join(misses[row])}" for row in order if row in misses]
    return [RCTRIM_LOAD, "",
            f"Unmet in these runs: {', '.join(in_runs)}." if in_runs else "No row is unmet in these runs.",
            f"Unmet at the crossings: {', '.join(at_crossings)}." if at_crossings else "No row is unmet at the crossings."]


def table(values, run, crossing_figures, failed, misses):
    caption = (f"Each row at its worst corner of {run}, the worst of both configurations, and beside it the worst "
               "figure at any crossing of the specification's ranges (note Block benches at the crossings, "
               "schematic with integ1 extracted).")
    return "\n".join([BEGIN, "", caption, "", *rows(values, crossing_figures), "", *notes(values, failed, misses), "", END])


def report_of(values_path):
    """The report.json of the sign-off run whose spec/values.csv this is."""
    return Path(values_path).parent.parent / "report.json"


def read(paths):
    values = []
    for path in paths:
        with Path(path).open() as handle:
            records = list(csv.DictReader(handle))
        if not records:
            raise SystemExit(f"{path}: holds no values")
        if not {"row", "where", "value", "unit", "netlist"} <= set(records[0]):
            raise SystemExit(f"{path}: not a values table of a signoff run")
        for record in records:
            try:
                float(record["value"])
            except ValueError:
                raise SystemExit(f"{path}: {record['row']} has no number ({record['value']!r})") from None
        values += records
    if not values:
        raise SystemExit("no values were read")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, nargs="+", help="spec/values.csv of signoff runs")
    parser.add_argument("--run", required=True, help="which runs made the values, for the caption")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    parser.add_argument("--crossings", type=Path, default=CROSSINGS, help="the crossings note with its results table")
    arguments = parser.parse_args()
    text = arguments.readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{arguments.readme} has no results table markers")
    note, names = arguments.crossings.read_text(), abouts()
    failed = failed_rows([report_of(path) for path in arguments.values])
    new = table(read(arguments.values), arguments.run, crossings(note, names), failed, crossing_misses(note, names))
    arguments.readme.write_text(pattern.sub(lambda _: new, text))


if __name__ == "__main__":
    main()
