#!/usr/bin/env python3
"""Residual gain figure from the gain deck's record."""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lasmir import measure  # noqa: E402

SIGNALS = ("refs", "fbs", "fbi", "t8", "tb8", "t9", "tb9", "v1", "v1f", "q8", "qb9", "sel7", "sel8", "sel9", "sel10")
PROBES = ("probe_ref", "probe_t8", "probe_t9", "probe_fbs", "probe_fbi", "probe_v1f")
V1_BEFORE_REF = 0.3e-9  # V1 is read here, at the end of P3, once every event of the cycle has settled
DECISION_AFTER_REF = 5.5e-9  # flops 8 and 9 hold their decision from P0 to FRST
SELECT_AFTER_REF = 12.7e-9  # the bench's selects during P2
WARM_UP_CYCLES = 1  # the first comparator decision after the operating point kicks V1 apart
MIN_EVENTS = 4  # per residual and per D1 value, so each increment rests on at least 8 cycles
SAME_V1F_V = 1e-6  # probe and record must agree this well on V1F at the operating point, which carries the follower's offset


def read_probes(text):
    """Measures of the probe transient from the run log."""
    values = {}
    for name, value in re.findall(r"(?m)^\s*(probe_\w+)\s*=\s*([-+0-9.eE]+)", text):
        values[name.lower()] = float(value)
    missing = [name for name in PROBES if name not in values]
    if missing:
        raise measure.MeasureError(f"probe measures missing: {', '.join(missing)}")
    return values


def read_record(path):
    """Columns of the record written by wrdata with vector names, by signal name."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = [re.sub(r"^v\((\w+)\)$", r"\1", name.lower()) for name in lines[0].split()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasureError(f"record {path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names):
        raise measure.MeasureError(f"record {path} has no usable table")
    record = dict(zip(names, data.T))
    missing = [name for name in ("time",) + SIGNALS if name not in record]
    if missing:
        raise measure.MeasureError(f"record {path} lacks {', '.join(missing)}")
    return record


def rising(time, wave, level):
    """Times at which a waveform rises through a level, by linear interpolation."""
    index = np.nonzero((wave[:-1] < level) & (wave[1:] >= level))[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def _first_after(times, start, window, what):
    inside = times[(times > start) & (times < start + window)]
    if inside.size == 0:
        raise measure.MeasureError(f"{what} does not rise within {window * 1e9:.1f} ns of REF at {start * 1e9:.2f} ns")
    return inside[0]


def cycles(record, vdd):
    """Per cycle: residual of FBI after tap 8 in taps, tap delay, the bench's D1, and V1 at the start
    of this cycle and of the next."""
    time = record["time"]
    half = vdd / 2
    refs = rising(time, record["refs"], half)
    if refs.size < 2:
        raise measure.MeasureError("the record holds fewer than two REF edges")
    # flops 8 and 9 decide where their tap crosses its complement
    edges = {"t8": rising(time, record["t8"] - record["tb8"], 0.0), "t9": rising(time, record["t9"] - record["tb9"], 0.0),
             "fbi": rising(time, record["fbi"], half), "fbs": rising(time, record["fbs"], half)}
    rows = []
    for start, stop in zip(refs[:-1], refs[1:]):
        tap8, tap9, fbi = (_first_after(edges[name], start, 6e-9, name.upper()) for name in ("t8", "t9", "fbi"))
        q8, qb9 = measure.sample(time, record["q8"], start + DECISION_AFTER_REF), measure.sample(time, record["qb9"], start + DECISION_AFTER_REF)
        if not (measure.logic_levels(q8, vdd)[0] and measure.logic_levels(qb9, vdd)[0]):
            raise measure.MeasureError(f"the cycle at {start * 1e9:.2f} ns did not decide k = 8 "
                                       f"(Q8 {q8[0]:.2f} V, QB9 {qb9[0]:.2f} V)")
        selects = [measure.sample(time, record[f"sel{leg}"], start + SELECT_AFTER_REF)[0] for leg in (7, 8, 9, 10)]
        levels = measure.logic_levels(selects, vdd)
        if levels.sum() != 1:
            raise measure.MeasureError(f"the selects of the cycle at {start * 1e9:.2f} ns are not one-hot")
        v1 = measure.sample(time, record["v1"], [start - V1_BEFORE_REF, stop - V1_BEFORE_REF])
        rows.append({"start": start, "tap": tap9 - tap8, "residual": (fbi - tap8) / (tap9 - tap8),
                     "d1": int(np.argmax(levels)) - 1, "v1": v1[0], "v1_next": v1[1],
                     "buffer": fbi - _first_after(edges["fbs"], start, 6e-9, "FB")})
    return rows


def same_draw(probes, record, first):
    """The record must start from the probe's operating point, or the reset drew the mismatch again.
    The FB buffer delay is returned for the log only, because FB's own position moves it by up to
    0.1 ps, as it moves the taps."""
    v1f = record["v1f"][0] - probes["probe_v1f"]
    buffer = first["buffer"] - (probes["probe_fbi"] - probes["probe_fbs"])
    if abs(v1f) > SAME_V1F_V:
        raise measure.MeasureError(f"probe and record differ by {v1f * 1e6:.2f} uV on V1F at the operating point; "
                                   "the mismatch was drawn again at the reset")
    return v1f, buffer


def gain_figures(rows):
    """Cycle steps of V1 fitted as a constant, a slope in the residual and one step for each D1;
    returns the signed error of the one-tap residual step against the D1 = 0 to 1 step in percent,
    the one-tap step and the unit in volts, and the offset c: the constant step at D1 = 0 in units."""
    if not rows:
        raise measure.MeasureError("no cycles")
    residual = np.array([row["residual"] for row in rows])
    d1 = np.array([row["d1"] for row in rows])
    step = np.array([row["v1_next"] - row["v1"] for row in rows])
    low, high = residual < 0.5, residual >= 0.5
    if min(low.sum(), high.sum(), (d1 == 0).sum(), (d1 == 1).sum()) < MIN_EVENTS:
        raise measure.MeasureError(f"each residual and D1 = 0 and 1 need {MIN_EVENTS} cycles: "
                                   f"{low.sum()} low, {high.sum()} high, {(d1 == 0).sum()} at D1 = 0, "
                                   f"{(d1 == 1).sum()} at D1 = 1")
    if residual[high].mean() - residual[low].mean() < 0.5:
        raise measure.MeasureError("the two residuals lie less than half a tap apart")
    others = [value for value in (-1, 1, 2) if np.any(d1 == value)]
    design = np.column_stack([np.ones_like(residual), residual] + [(d1 == value).astype(float) for value in others])
    # the pattern's own rank, so that timing noise on the residual cannot hide a collinear pattern
    pattern = design.copy()
    pattern[:, 1] = high
    if np.linalg.matrix_rank(pattern) < design.shape[1]:
        raise measure.MeasureError("the residual and D1 pattern cannot separate the two steps")
    coefficients = np.linalg.lstsq(design, step, rcond=None)[0]
    one_tap = coefficients[1]
    unit = -coefficients[2 + others.index(1)]
    if not unit > 0:
        raise measure.MeasureError(f"D1 = 1 removes {unit * 1e3:.3f} mV, not a positive unit")
    return 100 * (one_tap / unit - 1), one_tap, unit, coefficients[0] / unit


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    probes = read_probes((folder / "run.log").read_text(errors="replace"))
    record = read_record(folder / "gain_record.txt")
    rows = cycles(record, vdd)
    v1f, buffer = same_draw(probes, record, rows[0])
    error, one_tap, unit, offset = gain_figures(rows[WARM_UP_CYCLES:])
    v1 = np.array([row["v1"] for row in rows[WARM_UP_CYCLES:]] + [rows[-1]["v1_next"]])
    print(f"unit_mv = {unit * 1e3:.4f}")
    print(f"one_tap_mv = {one_tap * 1e3:.4f}")
    print(f"tap_ps = {np.mean([row['tap'] for row in rows]) * 1e12:.3f}")
    print(f"offset_c_units = {offset:.3f}")
    print(f"v1_span_units = {np.ptp(v1) / unit:.3f}")
    print(f"redraw_v1f_uv = {v1f * 1e6:.3f}")
    print(f"redraw_buffer_ps = {buffer * 1e12:.4f}")
    print(f"error_pct = {error:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError, TypeError, KeyError) as error:
        sys.exit(f"gain: {error}")
