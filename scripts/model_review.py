#!/usr/bin/env python3
"""Review runs of the model with a corner's parameters from a model_fft log: stage 2's sign,
stage 2's input offset, and the interval over one tap."""
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lasmir import inband, model  # noqa: E402
from lasmir.measure import MeasureError  # noqa: E402

SETTLE = 200
QUIET = {"noise1_mv": 0.0, "ktc_mv": 0.0, "leak1": 0.0, "gain_error": 0.0, "constant2_mv": 0.0,
         "offset_follower_mv": 0.0}


def parameters_from(log):
    figures = model.figures(pathlib.Path(log).read_text(errors="replace"))
    parameters = {name[6:]: value for name, value in figures.items() if name.startswith("param_")}
    if set(parameters) != set(model.UNITS) - {"offset_l_mv", "offset_m_mv", "offset_h_mv", "offset_ota_mv",
                                                "offset_cmp2_mv", "leak2", "noise2_mv"}:
        raise MeasureError(f"{log} does not hold every model parameter")
    return parameters


def inband_run(vvp, parameters, folder, interval, tag):
    record = pathlib.Path(folder) / f"{tag}.txt"
    cycles = SETTLE + inband.LENGTH
    data = model.finish(model.start(vvp, parameters, record, interval, cycles, 0.1), record, cycles)
    error = inband.inband_rms(data["code"][SETTLE:], model.TONE_HZ * model.TREF) * parameters["tap_ps"]
    return error, data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ss", required=True, help="model_fft log at ss")
    parser.add_argument("--ff", required=True, help="model_fft log at ff")
    parser.add_argument("--tt", required=True, help="model_fft log at tt")
    parser.add_argument("--out", default="build/model_review")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    vvp = model.build(out)

    # STAGE 2 SIGN AT SS, QUANTIZATION ALONE
    # Stage 2's mean D2 balances its input: ratio * mean(sample) = U2 (1 - 2 mean(D2)).
    ss = dict(parameters_from(args.ss), **QUIET, ratio_cs_cf=0.5)
    ss["unit2_mv"] = ss["unit1_mv"]
    for sign in (1.0, -1.0):
        error, data = inband_run(vvp, dict(ss, stage2_sign=sign), out, 8.48, f"sign_{sign:+.0f}")
        v1 = data["v1_mv"][SETTLE:]
        expected = 0.5 - sign * ss["ratio_cs_cf"] * v1.mean() / (2 * ss["unit2_mv"])
        print(f"sign {sign:+.0f}: inband_ps = {error:.4f}, D2 mean {data['d2'][SETTLE:].mean():.4f} "
              f"against {expected:.4f}, V2 peak {np.abs(data['v2_mv'][SETTLE:]).max():.1f} mV")

    # STAGE 2 INPUT OFFSET AT FF
    ff = parameters_from(args.ff)
    for share in np.linspace(-0.6, 0.6, 7):
        offset = share * ff["unit2_mv"] / ff["ratio_cs_cf"]
        error, data = inband_run(vvp, dict(ff, offset_ota_mv=offset), out, 8.48, "offset")
        print(f"stage 2 offset {share:+.1f} unit ({offset:+.1f} mV at V1F): inband_ps = {error:.4f}, "
              f"V2 peak {np.abs(data['v2_mv'][SETTLE:]).max() / ff['unit2_mv']:.2f} units")

    # INTERVAL OVER ONE TAP AT TT
    tt = parameters_from(args.tt)
    for interval in np.arange(8.0, 9.001, 0.1):
        error, _ = inband_run(vvp, tt, out, interval, "sweep")
        print(f"interval {interval:.2f}: inband_ps = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        sys.exit(f"model_review: {error}")
