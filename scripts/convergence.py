#!/usr/bin/env python3
"""Converter deck at the benches' settings against a reference of the same deck (reltol 1e-4, no bypass)."""
import argparse
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from lasmir import deck, measure  # noqa: E402
import transfer  # noqa: E402

REFERENCE = ".options reltol=1e-4 bypass=0"


def run(text, folder):
    started = time.time()
    log = deck.finish(deck.start(text, folder), folder)
    match = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    if not match:
        raise measure.MeasureError(f"no analysis time in {folder}/run.log")
    return float(match[1]), time.time() - started


def steps(record):
    """Per-cycle residual (P0) and removal steps of V1, in volts."""
    before, after = record["v1_before"], record["v1_after"]
    return after - before, before[1:] - after[:-1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--interval", type=float, default=8.48, help="in tap delays")
    parser.add_argument("--cycles", type=int, default=6)
    parser.add_argument("--out", default="build/convergence")
    args = parser.parse_args()
    deck.check_point(args.corner, args.vdd, args.temp)
    out = pathlib.Path(args.out) / f"{args.corner}_{args.vdd:g}V_{args.temp:g}C"

    folder = out / "tap_delay"
    log = deck.finish(deck.start(transfer.tap_delay_deck(args.corner, args.vdd, args.temp), folder), folder)
    tap_delay = transfer.tap_delays(log)[0]

    bench = transfer.interval_deck(args.corner, args.vdd, args.temp, args.interval * tap_delay, args.cycles + 0.9)
    options = re.search(r"(?m)^\.options .*$", bench)
    if not options:
        raise deck.DeckError("the converter deck has no .options line")
    reference = bench.replace(options[0], options[0] + "\n" + REFERENCE)
    results = {}
    for name, text in (("bench", bench), ("reference", reference)):
        cpu, wall = run(text, out / name)
        record = transfer.read_record(out / name, args.vdd, args.cycles)
        results[name] = (cpu, record)
        print(f"{name}_cpu_s_per_cycle = {cpu / (args.cycles + 0.9):.1f}")

    bench_record, reference_record = results["bench"][1], results["reference"][1]
    if np.any(bench_record["d1"] != reference_record["d1"]):
        print("# D1 differs between the runs, so the step comparison is cycle by cycle on different events")
    unit = measure.stage1_steps(reference_record["v1_after"][:-1], reference_record["v1_before"][1:],
                                reference_record["d1"][:-1])[0] if np.unique(reference_record["d1"][:-1]).size > 1 else None
    residual = [a - b for a, b in zip(steps(bench_record), steps(reference_record))]
    print(f"tap_delay_ps = {tap_delay * 1e12:.2f}")
    print(f"# D1 bench: {' '.join(str(int(value)) for value in bench_record['d1'])}")
    print(f"# D1 reference: {' '.join(str(int(value)) for value in reference_record['d1'])}")
    for label, difference in zip(("p0", "p2"), residual):
        print(f"# {label} step difference (mV): {' '.join(f'{value * 1e3:.2f}' for value in difference)}")
        print(f"{label}_step_error_mv = {np.max(np.abs(difference)) * 1e3:.3f}")
    if unit is not None:
        print(f"unit_mv = {unit * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"convergence: {error}")
