#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges; writes doc/crossed_corners.md."""
import argparse
import datetime
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lasmir import deck  # noqa: E402

POINTS = [
    ("slow and hot", "ss", 1.62, 125),
    ("fast and cold", "ff", 1.98, -40),
    ("fast and hot at low supply", "ff", 1.62, 125),
    ("slow transistors, low R and C", "ss_lowrc", 1.62, -40),
    ("fast transistors, high R and C", "ff_highrc", 1.98, 125),
]

# bench, block, figure, test on the figure, what the test asks
BENCHES = [
    ("benches/droop.sp", "stage 1 holding", "droop_pct", lambda value: value < 5, "below 5%"),
    ("benches/leak.sp", "stage 1 with the pump firing", "leak_pct", lambda value: abs(value) <= 1, "within 1%"),
    ("benches/follower_loop.sp", "OTA follower", "phase_margin_deg", lambda value: value >= 60, "60 deg or more"),
    ("benches/integrator_loop.sp", "stage 2 integrator", "phase_margin_deg", lambda value: value >= 60, "60 deg or more"),
    ("benches/review/pump.sp", "PFD and pump", "q_unit_fc", lambda value: value > 0, "unit charge positive"),
    ("benches/review/edge_select.sp", "delay line, flops, edge select", "interval_ps", lambda value: 0 < value < 500, "A-to-B interval between 0 and 500 ps"),
    ("benches/review/stage2.sp", "stage 2", "d2_errors", lambda value: value == 0, "no wrong D2"),
    ("benches/review/sequencer.sp", "sequencer", "hold_fall_ns", lambda value: value > 0, "HOLD falls"),
]


def figure_of(log, name):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*([-+0-9.eE]+)", log)
    if not match:
        raise deck.DeckError(f"no {name} in the log")
    return float(match[1])


def run_one(bench, corner, vdd, temp, folder):
    text = deck.plain_deck(ROOT / bench, corner, vdd, temp)
    return deck.finish(deck.start(text, folder), folder)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossed_corners")
    parser.add_argument("--report", default="doc/crossed_corners.md")
    parser.add_argument("--jobs", type=int, default=2, help="simulators at once")
    args = parser.parse_args()
    out = pathlib.Path(args.out)

    jobs = [(bench, point) for bench in BENCHES for point in POINTS]
    results = {}
    running = []
    for index, (bench, (label, corner, vdd, temp)) in enumerate(jobs):
        folder = out / f"{pathlib.Path(bench[0]).stem}_{corner}_{vdd:g}V_{temp:g}C"
        process = deck.start(deck.plain_deck(ROOT / bench[0], corner, vdd, temp), folder)
        running.append((index, process, folder))
        while len(running) >= args.jobs or (index == len(jobs) - 1 and running):
            done, process, folder = running.pop(0)
            try:
                log = deck.finish(process, folder)
                results[done] = figure_of(log, jobs[done][0][2])
            except deck.DeckError as error:
                results[done] = str(error).split(";")[0]

    rows = []
    failures = 0
    for index, ((bench, block, name, test, asked), (label, corner, vdd, temp)) in enumerate(jobs):
        value = results[index]
        if isinstance(value, float):
            verdict = "pass" if test(value) else "fail"
            shown = f"{value:.4g}"
        else:
            verdict, shown = "fail", f"no figure ({value})"
        failures += verdict == "fail"
        rows.append(f"| {block} | {bench} | {label} ({corner}, {vdd:g} V, {temp:g} C) | {name} = {shown} | {asked} | {verdict} |")

    text = "\n".join([
        "# Crossed corners",
        "",
        "Each block's shortest bench was run once, outside sign-off, at the crossings of the specification's "
        "supply and temperature ranges and with the passives against the transistors. The table is written by "
        f"scripts/crossed_corners.py (`make crossed-corners`); this run is of {datetime.date.today().isoformat()}, on the schematic. "
        "Failures stay in the table.",
        "",
        "| block | bench | crossing | figure | asked | verdict |",
        "|---|---|---|---|---|---|",
        *rows,
        "",
        f"{failures} of {len(rows)} runs failed.",
        "",
    ])
    pathlib.Path(args.report).write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, OSError) as error:
        sys.exit(f"crossed corners: {error}")
