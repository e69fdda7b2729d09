#!/usr/bin/env python3
"""Thresholds of stage 1's comparators L, M and H, and CMP1 to settled D1 selects."""
import argparse
import os
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lasmir import deck, measure  # noqa: E402

TREF = 24.4e-9
TCMP1 = 6.1e-9         # CMP1 rises, and the comparators decide
TLEVEL = 12.5e-9       # a new V1 level, just after CMP1 falls
TEDGE = 60e-12
AHEAD = 0.2e-9         # V1, the references and the outputs are read this long before a CMP1 rise
STEP = 3e-3
REACH = 75e-3          # the staircase's reach beyond VREFL and VREFH
WARMUP = 2
COMPARATORS = ["l", "m", "h"]
REFERENCES = {"l": "vrefl", "m": "vref", "h": "vrefh"}
SELECTS = ["sel7", "sel8", "sel9", "sel10"]
NODES = ["cmp1", "v1", "vrefl", "vref", "vrefh", "xdut.l", "xdut.m", "xdut.h", *SELECTS]
PARTS = ["ota_follower", "p2_select"]
OPTIONS = ".options reltol=1e-4 abstol=1e-15 chgtol=1e-18 bypass=0"


def nominal_references(vdd):
    """VREFL, VREF and VREFH as the bench's sources set them."""
    return {"l": 0.48 * vdd, "m": 0.5 * vdd, "h": 0.52 * vdd}


def staircase(vdd):
    references = nominal_references(vdd)
    count = int(np.floor((references["h"] - references["l"] + 2 * REACH) / STEP + 1e-9)) + 1
    return references["l"] - REACH + STEP * np.arange(count)


def level_source(levels):
    """V1S holds level k from just after CMP1 falls in cycle k - 1 to the same time in cycle k."""
    points = [f"0 {levels[0]:.6f}"]
    for k in range(1, len(levels)):
        start = (k - 1) * TREF + TLEVEL
        points.append(f"{start * 1e9:.4f}n {levels[k - 1]:.6f} {(start + TEDGE) * 1e9:.4f}n {levels[k]:.6f}")
    return "VV1S V1S 0 PWL(" + "\n+ ".join(points) + ")"


def bench_deck(title, levels, corner, vdd, temp):
    parts = [deck.ROOT / f"build/xschem/{name}.spice" for name in PARTS]
    missing = [str(path) for path in parts if not path.is_file()]
    if missing:
        raise deck.DeckError(f"missing bench parts {', '.join(missing)}; run make netlist")
    probes = " ".join(f"v({node})" for node in NODES)
    stop = len(levels) * TREF + TCMP1
    return "\n".join([
        f"* {title} at {corner}, {vdd} V, {temp} C",
        deck.header(corner, vdd, temp),
        deck.cell_includes(),
        *[f".include {path}" for path in parts],
        deck.inline(deck.ROOT / "benches/comparator.inc.sp"),
        level_source(levels),
        OPTIONS,
        f".save {probes}",
        f".tran 5p {stop * 1e9:.4f}n 0 20p",
        ".control",
        "run",
        f"wrdata record.txt {probes}",
        ".endc",
        ".end",
    ])


def simulate(title, levels, corner, vdd, temp, folder):
    """Run one deck; returns the record by node and the run's CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    deck.finish(deck.start(bench_deck(title, levels, corner, vdd, temp), folder), folder)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    data = np.loadtxt(pathlib.Path(folder) / "record.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(NODES):
        raise measure.MeasureError(f"{folder}/record.txt has the wrong shape {data.shape}")
    record = {node: data[:, 2 * i + 1] for i, node in enumerate(NODES)}
    record["time"] = data[:, 0]
    return record, cpu


def cycles(record, count, vdd):
    """Per decision: CMP1's rise, V1 and the references just before it, and the outputs just
    before the next rise."""
    time = record["time"]
    rises = measure.rising_edges(time, record["cmp1"], vdd / 2)
    if rises.size != count:
        raise measure.MeasureError(f"CMP1 rose {rises.size} times in the record, not {count}")
    before = TCMP1 - AHEAD + TREF * np.arange(count)
    read = before + TREF
    result = {"rise": rises, "read": read}
    for node in ["v1", "vrefl", "vref", "vrefh"]:
        result[node] = measure.sample(time, record[node], before)
    for name in COMPARATORS:
        result[name] = measure.logic_levels(measure.sample(time, record[f"xdut.{name}"], read), vdd)
    return result


def settle_levels(steps, brackets):
    """Per comparator two warm-up cycles on the sweep's step just above its threshold, then the
    step just below and the one above again. The sweep saw every comparator's decision on both
    steps, so each measured cycle has a known due select, and each follows a step on the
    threshold's other side, so the comparator's own decision moves the selects wherever it is
    the one that D1 reads. Returns the levels and (comparator, side, cycle, step) per measure."""
    levels, measured = [], []
    for name in COMPARATORS:
        below, above = brackets[name]
        measured += [(name, "below", len(levels) + 2, below), (name, "above", len(levels) + 3, above)]
        levels += [steps[above], steps[above], steps[below], steps[above]]
    return np.array(levels), measured


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/comparator"))
    args = parser.parse_args()
    corner, vdd, temp = deck.point()
    out = pathlib.Path(args.out)

    # THRESHOLD SWEEP
    steps = staircase(vdd)
    levels = np.r_[np.full(WARMUP, steps[0]), steps]
    record, cpu = simulate("Stage 1 comparator thresholds", levels, corner, vdd, temp, out / "sweep")
    sweep = cycles(record, levels.size, vdd)
    kept = slice(WARMUP, None)
    v1 = sweep["v1"][kept]
    print(f"# sweep run: {levels.size} cycles, {cpu:.1f} s of CPU")
    for k in range(WARMUP, levels.size):
        outputs = " ".join(str(sweep[name][k]) for name in COMPARATORS)
        print(f"# sweep V1 - VREF {1e3 * (sweep['v1'][k] - sweep['vref'][k]):+7.2f} mV: L M H = {outputs}")
    thresholds, offsets, brackets = {}, {}, {}
    for name in COMPARATORS:
        bits = sweep[name][kept]
        try:
            thresholds[name] = measure.staircase_threshold(v1, bits)
            offsets[name] = measure.staircase_threshold(v1 - sweep[REFERENCES[name]][kept], bits)
            brackets[name] = measure.staircase_bracket(steps, bits)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"comparator {name.upper()}: {error}") from None

    # SETTLING
    levels, measured = settle_levels(steps, brackets)
    record, cpu = simulate("Stage 1 comparator settling", levels, corner, vdd, temp, out / "settle")
    settle = cycles(record, levels.size, vdd)
    selects = [record[name] for name in SELECTS]
    print(f"# settle run: {levels.size} cycles, {cpu:.1f} s of CPU")
    times = []
    for name, side, k, step in measured:
        distance = 1e3 * (settle["v1"][k] - thresholds[name])
        due = measure.d1_select(*(sweep[other][WARMUP + step] for other in COMPARATORS))
        try:
            time = measure.select_settle(record["time"], selects, settle["rise"][k], settle["read"][k], vdd, due)
            shown = "selects held" if time is None else f"settled in {1e9 * time:.3f} ns"
        except measure.WrongSelect:
            # A decision that the selects never show before the next CMP1 rise stands as the whole cycle.
            time = TREF
            ended = np.argmax([measure.sample(record["time"], wave, settle["read"][k])[0] for wave in selects])
            shown = f"{SELECTS[ended].upper()} high instead, so the whole cycle stands"
        times.append(time)
        print(f"# settle {name.upper()} {side}: V1 - threshold {distance:+.2f} mV, {SELECTS[due].upper()} due, {shown}")

    # FIGURES
    largest, gap = measure.threshold_spread([thresholds[name] for name in COMPARATORS],
                                            [offsets[name] for name in COMPARATORS])
    for name in COMPARATORS:
        print(f"offset_{name}_mv = {1e3 * offsets[name]:.2f}")
    print(f"offset_mv = {1e3 * largest:.2f}")
    print(f"gap_mv = {1e3 * gap:.2f}")
    print(f"settle_ns = {1e9 * measure.worst_settle(times):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"comparator: {error}")
