#!/usr/bin/env python3
"""In-band time error of the model with the corner's parameters from block runs."""
import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lasmir import deck, inband, model  # noqa: E402
from lasmir.measure import MeasureError  # noqa: E402

INTERVALS = (8.0, 8.48)
AMPLITUDE = 0.1          # coarse LSB
SETTLE = 200             # cycles before the record, past HOLD and the output path's refill
LENGTH = inband.LENGTH
CORNER_POINTS = {"tt": (1.8, 27), "ss": (1.62, -40), "ff": (1.98, 125)}   # the sign-off corners


def inband_ps(vvp, parameters, folder, seed):
    """In-band error at each interval, in ps, from model runs side by side."""
    cycles = SETTLE + LENGTH
    runs = {}
    for interval in INTERVALS:
        record = pathlib.Path(folder) / f"model_{interval:g}.txt"
        runs[interval] = (model.start(vvp, parameters, record, interval, cycles, AMPLITUDE, seed=seed), record)
    errors = {}
    for interval, (process, record) in runs.items():
        data = model.finish(process, record, cycles)
        if not data["valid"][SETTLE:].all():
            raise MeasureError(f"VALID fell inside the record at {interval} taps")
        tone = model.TONE_HZ * model.TREF
        errors[interval] = inband.inband_rms(data["code"][SETTLE:], tone) * parameters["tap_ps"]
    return errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/model_fft"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 1))
    args = parser.parse_args()
    corner = args.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    if corner in CORNER_POINTS and "SIGNOFF_VDD" not in os.environ:
        args.vdd = CORNER_POINTS[corner][0] if args.vdd is None else args.vdd
        args.temp = CORNER_POINTS[corner][1] if args.temp is None else args.temp
    corner, vdd, temp = deck.point(corner, args.vdd, args.temp)
    out = pathlib.Path(args.out)

    # BLOCK RUNS
    results = model.run_blocks(corner, vdd, temp, out / "blocks")
    parameters = model.parameters(results, vdd)
    for name, value in parameters.items():
        print(f"param_{name} = {value:.6g}")
        print(f"# {name} in {model.UNITS[name]}")
    print(f"unit_ratio = {parameters['unit2_mv'] / parameters['unit1_mv']:.4f}")
    # an estimate from .noise, outside the in-band figure
    for name in ("jitter_unit_fs", "jitter_line_fs"):
        print(f"{name} = {model.need(results, 'delay_noise', name):.2f}")

    # MODEL AND FFT
    vvp = model.build(out / "model")
    errors = inband_ps(vvp, parameters, out / "model", args.seed)
    for interval, error in errors.items():
        print(f"inband_ps_{str(interval).replace('.', 'p')} = {error:.4f}")
    print(f"inband_ps = {max(errors.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, MeasureError, OSError) as error:
        sys.exit(f"model_fft: {error}")
