#!/usr/bin/env python3
"""Datasheet of the last sign-off run: doc/datasheet.md and its plots, generated from signoff's tables."""
import argparse
import csv
import datetime
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lasmir import inband, model  # noqa: E402
from lasmir.measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = {"tt": "tt, 1.8 V, 27 C", "ss": "ss, 1.62 V, -40 C", "ff": "ff, 1.98 V, 125 C"}
MODEL_ROWS = {"inband_error", "inband_error_stretch"}
MODEL_AGAINST = {"model_agreement"}
NO_SOURCE = {"logic_bench", "logic_reset", "setup_slack", "hold_slack", "route_violations"}
COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path):
    """signoff's per-row figures (spec/values.csv); a missing file or column fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"no sign-off table at {path}; run signoff first")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in COLUMNS):
        raise MeasureError(f"{path} lacks the columns {', '.join(COLUMNS)}")
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable value in {row}") from error
    return rows


def bench_log(spec, bench, corner):
    """A bench's log at a corner: command.log for the project's command benches, run.log for a deck."""
    for name in ("command.log", "run.log"):
        path = pathlib.Path(spec) / bench / corner / name
        if path.is_file():
            return path
    raise MeasureError(f"no log of bench {bench} at {corner} in {spec}")


def bench_figures(spec, bench, corner):
    """The "name = number" lines of a bench's log at a corner; a missing log fails."""
    return model.figures(bench_log(spec, bench, corner).read_text(errors="replace"))


def source(row):
    if row["row"] in MODEL_ROWS:
        return "model"
    if row["row"] in MODEL_AGAINST:
        return f"model against {row['netlist']}"
    if row["row"] in NO_SOURCE:
        return "logic"
    return row["netlist"]


def figure_table(rows, run):
    lines = ["| row | corner | figure | unit | source | run |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['row']} | {row['where']} | {row['value']:.4g} | {row['unit']} | {source(row)} | {run} |")
    return lines


# PLOTS
def transfer_plot(spec, path, plt):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    plotted = False
    for corner in CORNERS:
        figures = bench_figures(spec, "transfer", corner)
        points = sorted((float(name[10:].replace("p", ".")), value) for name, value in figures.items()
                        if re.fullmatch(r"mean_code_\d+p\d+", name))
        if points:
            intervals, means = np.array(points).T
            axes.plot(intervals, means - intervals, "o-", label=corner)
            plotted = True
    if not plotted:
        plt.close(figure)
        return False
    axes.set_xlabel("interval (tap delays)")
    axes.set_ylabel("mean code - interval (LSB)")
    axes.legend()
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return True


def spectrum_plot(spec, corner, tap_ps, path, plt):
    records = sorted((spec / "model_fft" / corner).glob("**/model_*.txt"))
    if not records:
        return False
    if tap_ps is None:
        return False
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for record in records:
        codes = np.loadtxt(record, usecols=2)[-inband.LENGTH:]
        error = inband.remove_tone(codes, model.TONE_HZ * model.TREF)
        window = np.hanning(error.size)
        power = 2 * np.abs(np.fft.rfft(error * window)) ** 2 / (error.size * np.sum(window ** 2))
        frequency = np.arange(power.size) / (error.size * model.TREF)
        axes.loglog(frequency[1:], np.sqrt(power[1:]) * tap_ps, lw=0.5, label=record.stem.replace("model_", "") + " taps")
    axes.axvline(400e3, color="k", lw=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("error per bin (ps rms)")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return True


def tap_sweep_plot(path, plt):
    table = (ROOT / "doc/tap_sweep.md").read_text() if (ROOT / "doc/tap_sweep.md").is_file() else ""
    points = [(float(match[1]), float(match[2])) for match in
              re.finditer(r"^\|\s*([\d.]+)\s*\|\s*([\d.]+)\s*\|", table, re.MULTILINE)]
    if len(points) < 3:
        return False
    intervals, means = np.array(points).T
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(intervals, means - intervals - np.mean(means - intervals), "o-")
    axes.set_xlabel("interval (tap delays)")
    axes.set_ylabel("mean code - interval, offset removed (LSB)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build/signoff"), help="signoff's build folder")
    parser.add_argument("--run", help="name of the run, as the datasheet cites it")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args()
    build, out = pathlib.Path(args.build), pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    spec = build / "lasmir/spec"
    rows = read_values(spec / "values.csv")
    core_rows = read_values(build / "lasmir_stage1/spec/values.csv")
    commit = subprocess.run(["git", "-C", str(build.parent.parent), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True).stdout.strip() or "unknown commit"
    stamp = datetime.date.fromtimestamp((spec / "values.csv").stat().st_mtime).isoformat()
    run = args.run or f"signoff run of {commit}, {stamp}"

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines = ["# Lasmir datasheet", "",
             f"Figures from the {run}: the whole converter and its blocks on transistors (schematic, or "
             "extracted where the source says so), the in-band rows on the real-number model with the "
             "corner's parameters from block runs, and the logic rows on the output path's RTL and its "
             "routed netlist. Generated by scripts/datasheet.py (`make datasheet`) from signoff's tables.", "",
             "## Converter", ""]
    lines += figure_table(rows, run)
    lines += ["", "## Stage 1 core alone", ""]
    lines += figure_table(core_rows, run)

    # ESTIMATES AND PARAMETERS
    lines += ["", "## Model parameters and estimates", "",
              "| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    parameters = {corner: bench_figures(spec, "model_fft", corner) for corner in CORNERS}
    names = sorted({name for figures in parameters.values() for name in figures
                    if name.startswith(("param_", "jitter_", "unit_ratio", "inband_ps_"))})
    for name in names:
        unit = model.UNITS.get(name[6:], "") if name.startswith("param_") else ""
        label = f"{name} ({unit})" if unit else name
        lines.append(f"| {label} | " + " | ".join(f"{parameters[c][name]:.4g}" if name in parameters[c] else ""
                                                  for c in CORNERS) + " |")
    lines += ["", "The delay-line jitter figures are estimates from .noise, which has no periodic noise "
              "analysis, and are not part of the in-band rows."]

    # PLOTS
    lines += ["", "## Plots", ""]
    if transfer_plot(spec, out / "datasheet_transfer.png", plt):
        lines += ["Static transfer at three corners (transistors):", "", "![transfer](datasheet_transfer.png)", ""]
    worst = max(CORNERS, key=lambda corner: parameters[corner].get("inband_ps", -1))
    if spectrum_plot(spec, worst, parameters[worst].get("param_tap_ps"), out / "datasheet_spectrum.png", plt):
        lines += [f"In-band spectrum of the model at {CORNERS[worst]}, the worst corner:", "",
                  "![spectrum](datasheet_spectrum.png)", ""]
    if tap_sweep_plot(out / "datasheet_tap_sweep.png", plt):
        lines += ["FB swept across one tap at tt (doc/tap_sweep.md, schematic):", "",
                  "![tap sweep](datasheet_tap_sweep.png)", ""]
    lines += ["Stage 1 core layout:", "", "![layout](stage1_core_layout.png)", ""]
    (out / "datasheet.md").write_text("\n".join(lines) + "\n")
    print(f"wrote {out / 'datasheet.md'}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"datasheet: {error}")
