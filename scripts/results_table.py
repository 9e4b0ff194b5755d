"""Writes the README's table of results at tt from the values.csv that a signoff run leaves."""

import argparse
import csv
import re
from pathlib import Path

ROWS = [
    ("function_tt", "density error, xin = -0.5, 0, +0.5", "at most 0.015"),
    ("swing", "least integrator output distance from a rail", "at least 0.5 V"),
    ("startup", "cycles to settle after the vdda ramp", "at most 64"),
    ("pm_dm_ota1", "OTA1 differential phase margin", "at least 55 deg"),
    ("pm_dm_ota2", "OTA2 differential phase margin", "at least 55 deg"),
    ("pm_cm_ota1", "OTA1 common-mode phase margin", "at least 45 deg"),
    ("pm_cm_ota2", "OTA2 common-mode phase margin", "at least 45 deg"),
    ("psrr", "input-referred supply rejection, 5 mismatch samples", "at least 60 dB"),
    ("rc_trim", "RC·fs error at the code chosen at 27 C, 3.3 V", "at most 5 %"),
    ("rc_before_trim", "RC·fs error at code 15", "printed"),
    ("power", "power from vdda, vrefp, vrefn and vddd", "at most 0.9 mW"),
]
BEGIN = "<!-- results table: written by scripts/results_table.py -->"
END = "<!-- end of results table -->"


def table(values, corner, run):
    found = {}
    for record in values:
        if record["where"].split()[0] == corner:
            found.setdefault(record["row"], []).append(record)
    lines = [BEGIN, "", f"Figures at {corner}, from the {run}, simulated on the schematic with estimated wire loads.", "",
             "| Row | Figure | Limit | Value |", "|---|---|---|---|"]
    for row, figure, limit in ROWS:
        records = found.get(row, [])
        if not records:
            value = "not measured"
        else:
            numbers = [float(record["value"]) for record in records]
            unit = records[0]["unit"]
            value = f"{min(numbers):.4g} to {max(numbers):.4g} {unit}" if len(numbers) > 1 else f"{numbers[0]:.4g} {unit}"
        lines.append(f"| {row} | {figure} | {limit} | {value.strip()} |")
    return "\n".join(lines + ["", END])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="which run made the values, for the caption")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--readme", type=Path, default=Path("README.md"))
    arguments = parser.parse_args()
    with arguments.values.open() as handle:
        values = list(csv.DictReader(handle))
    if not values or not {"row", "where", "value", "unit"} <= set(values[0]):
        raise SystemExit(f"{arguments.values}: not a values table of a signoff run")
    text = arguments.readme.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        raise SystemExit(f"{arguments.readme} has no results table markers")
    arguments.readme.write_text(pattern.sub(lambda _: table(values, arguments.corner, arguments.run), text))


if __name__ == "__main__":
    main()
