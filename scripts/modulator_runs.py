import re
import sys
from pathlib import Path

COLUMNS = ["trim_code", "density", "density_error", "swing_margin_v", "x1_peak_v", "x2_peak_v", "x2_settled_peak_v",
           "junction_excursion_v", "min_step_ps"]
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = match[2]
    return found


def rows(folder):
    logs = sorted(Path(folder).glob("**/spec/modulator/*/command.log"))
    if not logs:
        yield [Path(folder).name, "no modulator run found"] + [""] * (len(COLUMNS) - 1)
    for log in logs:
        where = f"{log.parents[3].name} ({log.parent.name})"
        values = figures(log)
        if "density_error" not in values:
            last = [line for line in log.read_text(errors="replace").splitlines() if line.strip()][-1:] or ["empty log"]
            yield [where, f"failed: {last[0][:80]}"] + [""] * (len(COLUMNS) - 1)
        else:
            yield [where] + [values.get(column, "") for column in COLUMNS]


def main(folders):
    print("| run | " + " | ".join(COLUMNS) + " |")
    print("|" + "---|" * (len(COLUMNS) + 1))
    for folder in folders:
        for path in sorted(Path(folder).iterdir()) if not list(Path(folder).glob("spec")) else [Path(folder)]:
            if path.is_dir():
                for row in rows(path):
                    print("| " + " | ".join(row) + " |")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: python3 scripts/modulator_runs.py FOLDER...")
    main(sys.argv[1:])
