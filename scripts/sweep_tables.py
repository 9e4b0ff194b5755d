"""Tables for the documents from signoff sim runs: mismatch spread per corner, and one column per corner."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

VALUE_COLUMNS = {"row", "where", "value", "unit"}
SAMPLE_FOLDER = re.compile(r"^(\w+?)_sample_(\d+)$")
# an aborted transient can still print figures from the part that it finished
STOPPED = re.compile(r"(?im)^(?:error\b|.*\btimestep too small\b|.*\bsimulation\(s\) aborted\b)")
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(ValueError):
    pass


def read_values(text, source="values"):
    records = list(csv.DictReader(text.splitlines()))
    if not records or not VALUE_COLUMNS <= set(records[0]):
        raise TableError(f"{source}: not a values table of a signoff run")
    for record in records:
        try:
            record["value"] = float(record["value"])
        except (TypeError, ValueError):
            raise TableError(f"{source}: {record['row']} at {record['where']} has no number") from None
        if not math.isfinite(record["value"]) or not record["where"]:
            raise TableError(f"{source}: {record['row']} has a value that is not a figure")
    return records


def spread(records):
    """Count, mean, sample sigma, least and greatest of each row at each corner."""
    groups = {}
    for record in records:
        corner = record["where"].split()[0]
        groups.setdefault((record["row"], corner), []).append(record)
    result = {}
    for key, group in groups.items():
        numbers = [record["value"] for record in group if record["value"] is not None]
        if not numbers:
            result[key] = {"count": 0, "failed": len(group), "mean": float("nan"), "sigma": float("nan"),
                           "least": float("nan"), "greatest": float("nan"), "unit": group[0]["unit"]}
            continue
        mean = sum(numbers) / len(numbers)
        sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else float("nan")
        result[key] = {"count": len(numbers), "failed": len(group) - len(numbers), "mean": mean, "sigma": sigma, "least": min(numbers),
                       "greatest": max(numbers), "unit": group[0]["unit"]}
    return result


def read_samples(folder, figure):
    """One record for each sample run of a bench, from the figure that its run.log printed.

    A run that stopped or printed no such figure is kept with no value, so that it counts as failed.
    """
    folder = Path(folder)
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$", re.M)
    records = []
    for run in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = SAMPLE_FOLDER.match(run.name)
        if not match:
            raise TableError(f"{run}: not a sample run folder")
        log = run / "run.log"
        text = log.read_text() if log.exists() else ""
        found = pattern.findall(text)
        value = None
        if len(found) == 1 and not STOPPED.search(text):
            try:
                value = float(found[0])
            except ValueError:
                raise TableError(f"{log}: {figure} is not a number") from None
        records.append({"row": figure, "where": f"{match[1]} sample {match[2]}", "value": value, "unit": ""})
    if not records:
        raise TableError(f"{folder}: no sample runs")
    return records


def spread_table(result):
    lines = ["| Row | Corner | Samples | Failed | Mean | Sigma | Least | Greatest | Unit |",
             "|---|---|---|---|---|---|---|---|---|"]
    for (row, corner), figures in sorted(result.items()):
        lines.append(f"| {row} | {corner} | {figures['count']} | {figures['failed']} | {figures['mean']:.3g} | {figures['sigma']:.3g} "
                     f"| {figures['least']:.3g} | {figures['greatest']:.3g} | {figures['unit']} |")
    return "\n".join(lines)


def read_table(text, source="table"):
    """The rows of a spec/table.md that signoff leaves, keyed by the row's description."""
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith("|")]
    if len(lines) < 3:
        raise TableError(f"{source}: no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise TableError(f"{source}: not a spec table of a signoff run")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(TABLE_COLUMNS):
            raise TableError(f"{source}: a row has {len(cells)} cells")
        rows[cells[0]] = dict(zip(TABLE_COLUMNS, cells))
    return rows


def corner_table(tables):
    """One line for each row, one column for each corner, as each corner's run judged it."""
    corners = list(tables)
    names = []
    for corner in corners:
        names += [name for name in tables[corner] if name not in names]
    lines = ["| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name in names:
        limit = next(tables[corner][name]["Limit"] for corner in corners if name in tables[corner])
        cells = []
        for corner in corners:
            row = tables[corner].get(name)
            if row is None:
                cells.append("not run")
            elif row["Worst"] in ("", "-", "—"):
                cells.append(row["Status"])
            else:
                cells.append(", ".join(part for part in (f"{row['Worst']} {row['Unit']}".strip(), row["Status"]) if part))
        lines.append(f"| {name} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    spread_command = commands.add_parser("spread", help="mean and sigma from values.csv files")
    spread_command.add_argument("values", type=Path, nargs="*")
    spread_command.add_argument("--runs", nargs=2, action="append", default=[], metavar=("FOLDER", "FIGURE"),
                                help="sample run folders of one bench and the figure that its logs print")
    corner_command = commands.add_parser("corners", help="merge spec/table.md files, given as CORNER=PATH, a corner as often as it has runs")
    corner_command.add_argument("tables", nargs="+")
    options = parser.parse_args(arguments)
    try:
        if options.command == "spread":
            records = []
            for path in options.values:
                records += read_values(path.read_text(), str(path))
            for folder, figure in options.runs:
                records += read_samples(folder, figure)
            if not records:
                raise TableError("give a values table or sample runs")
            print(spread_table(spread(records)))
        else:
            tables = {}
            for item in options.tables:
                corner, separator, path = item.partition("=")
                if not separator:
                    raise TableError(f"{item}: give CORNER=PATH")
                tables.setdefault(corner, {}).update(read_table(Path(path).read_text(), path))
            print(corner_table(tables))
    except (TableError, OSError) as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
