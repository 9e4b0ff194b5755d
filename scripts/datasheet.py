"""Writes doc/datasheet.md and its plots from a sign-off run of the models configuration, with the rows of
integ1's own configuration and of the crossings note in its results table."""

import argparse
import csv
import re
import subprocess
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nosdm import spectrum, trim
from nosdm.waves import MeasurementError
from scripts import results_table

CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURES = Path("doc/figures")
OUT = Path("doc/datasheet.md")

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")


def read_values(run):
    path = run / "spec" / "values.csv"
    try:
        with path.open() as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasurementError(f"no values from a sign-off run, {path}: {error.strerror}") from None
    if not records or set(records[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasurementError(f"{path} is not a table of row, where, value, unit and netlist")
    return records


def printed(folder):
    """The figures that a command bench printed, by name."""
    path = folder / "command.log"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"no log {path}: {error.strerror}") from None
    return {match[1]: float(match[2]) for match in map(FIGURE.match, lines) if match}


def bench_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasurementError(f"the sign-off run has no {bench} run at {corner} ({folder})")
    return folder


def finish(figure, axis, xlabel, ylabel, title, out, legend=True):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=8)
    if legend:
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=90)
    plt.close(figure)


def spectrum_plot(run, corner, out):
    text = (bench_folder(run, "model", corner) / "sndr.bits").read_bytes().strip()
    bits = np.frombuffer(text, dtype=np.uint8).astype(float) - ord("0")
    samples = 2 * bits[-(1 << 20):] - 1
    window = np.hanning(len(samples))
    psd = 2 * np.abs(np.fft.rfft(samples * window)) ** 2 / (spectrum.FS * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(len(samples), 1 / spectrum.FS)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.loglog(frequency[1:], psd[1:], linewidth=0.4)
    axis.axvspan(10, 1e3, color="grey", alpha=0.15, label="signal band")
    axis.axvspan(*trim.WINDOW, color="orange", alpha=0.15, label="trim window")
    finish(figure, axis, "frequency (Hz)", "PSD (FS²/Hz)",
           f"model at {corner}, -6 dBFS, trimmed code, noise from .noise densities", out)


def amplitude_plot(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        data = np.loadtxt(bench_folder(run, "model", corner) / "amplitude_sweep.csv", delimiter=",", skiprows=1, ndmin=2)
        axis.plot(data[:, 0], data[:, 1], marker="o", markersize=3, label=corner)
    axis.axhline(84, color="grey", linewidth=0.5)
    finish(figure, axis, "input (dBFS)", "SNDR (dB)", "model, 2^16 cycles a point, trimmed code, noise from .noise densities", out)


def trim_plot(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    picks = {}
    for corner in CORNERS:
        folder = bench_folder(run, "model", corner)
        with (folder / "trim_search.csv").open() as handle:
            rows = [row for row in csv.DictReader(handle)]
        coarse = [row for row in rows if int(row["cycles"]) == trim.COARSE_CYCLES]
        figures = printed(folder)
        line, = axis.plot([int(row["code"]) for row in coarse], [float(row["distance_db"]) for row in coarse],
                          marker=".", label=corner)
        code, nearest = int(figures["trim_code"]), int(figures["rc_nearest_code"])
        chosen = [float(row["distance_db"]) for row in coarse if int(row["code"]) == code]
        axis.plot([code], chosen, marker="o", markersize=8, fillstyle="none", color=line.get_color())
        axis.axvline(nearest, color=line.get_color(), linewidth=0.6, linestyle=":")
        picks[corner] = (code, nearest)
    finish(figure, axis, "code", "shape distance (dB)", "model, 2^16 cycles a code; circle: chosen code, dotted: RC-nearest code", out)
    return picks


def rc_plot(records, out):
    def at(row):
        found = {record["where"].split(",")[0]: float(record["value"]) for record in records if record["row"] == row}
        missing = [corner for corner in CORNERS if corner not in found]
        if missing:
            raise MeasurementError(f"the run has no {row} at {', '.join(missing)}")
        return [found[corner] for corner in CORNERS]

    before, after = at("rc_before_trim"), at("rc_trim")
    figure, axis = plt.subplots(figsize=(6, 3))
    place = np.arange(len(CORNERS))
    axis.bar(place - 0.2, before, 0.4, label="code 15")
    axis.bar(place + 0.2, after, 0.4, label="trimmed")
    axis.axhline(5, color="grey", linewidth=0.5)
    axis.set_xticks(place, CORNERS)
    finish(figure, axis, "corner", "worst RC·fs error (%)", "transistors, integ1 extracted, integ2 without the comparator load,\ncode chosen at 27 C and 3.3 V", out)


def revision():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "an unknown commit"


def results(records, failed, note=None):
    """The results table and the paragraphs below it, with the crossings of the note given or the committed one."""
    note = results_table.CROSSINGS.read_text() if note is None else note
    names = results_table.abouts()
    misses = results_table.crossing_misses(note, names)
    return [*results_table.rows(records, results_table.crossings(note, names)), "",
            *results_table.notes(records, failed, misses)]


def write(run, template, name=None, others=()):
    records = read_values(run)
    every = records + [record for other in others for record in read_values(other)]
    FIGURES.mkdir(parents=True, exist_ok=True)
    model_rows = [record for record in records if record["row"] == "model_sndr"]
    if not model_rows:
        raise MeasurementError("the run has no model_sndr row")
    worst_corner = results_table.worst(model_rows, "min")["where"].split(",")[0]
    spectrum_plot(run, worst_corner, FIGURES / "model_spectrum.png")
    amplitude_plot(run, FIGURES / "sndr_amplitude.png")
    picks = trim_plot(run, FIGURES / "trim_search.png")
    rc_plot(records, FIGURES / "rc_trim.png")
    loop = bench_folder(run, "loopgain", "tt")
    subprocess.run(["python3", "-m", "scripts.plots", "--loopgain", str(loop), "--caption",
                    f"loop gains at tt, integ1 extracted, {name or 'sign-off run of ' + revision()}"], check=True)

    text = template.read_text()
    substitutions = {
        "RUN": name or f"the sign-off run in {run} of commit {revision()}",
        "RESULTS": "\n".join(results(every, results_table.failed_rows([folder / "report.json" for folder in (run, *others)]))),
        "PICKS": "\n".join(["| Corner | Chosen code | RC-nearest code |", "|---|---|---|"]
                           + [f"| {corner} | {code} | {nearest} |" for corner, (code, nearest) in picks.items()]),
        "WORST_CORNER": worst_corner,
    }
    for key, value in substitutions.items():
        if f"{{{key}}}" not in text:
            raise MeasurementError(f"the template has no {{{key}}}")
        text = text.replace(f"{{{key}}}", value)
    OUT.write_text(f"<!-- generated by scripts/datasheet.py from {template}; edit the template -->\n" + text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/nosdmtrim"))
    parser.add_argument("--template", type=Path, default=Path("doc/datasheet.template.md"))
    parser.add_argument("--also", type=Path, action="append", default=[], help="another sign-off run whose rows join the table")
    parser.add_argument("--name", help="how the datasheet names the run, if not by its folder and the checked-out commit")
    arguments = parser.parse_args()
    try:
        write(arguments.run, arguments.template, arguments.name, arguments.also)
    except MeasurementError as error:
        raise SystemExit(f"datasheet: {error}") from None
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
