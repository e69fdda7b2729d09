#!/usr/bin/env python3
"""Wake-up of the whole converter on transistors: ENABLE to the first valid code."""
import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from lasmir import deck, measure  # noqa: E402
import transfer  # noqa: E402

INTERVAL = 8.48        # tap delays, a mid-line interval
TENABLE = 10e-9
LIMIT = 1e-6           # the specification's wake-up limit
TAIL = 8               # cycles past the limit that show the converter staying settled
AT_SAMPLE = -0.5e-9    # V1 and V2 are read just before each REF edge
TSTART = transfer.TSTART
TREF = transfer.TREF
NODES = ["enable", "valid", "xdut.v1", "xdut.v2", "xdut.vref"]
# The wake figure rests on VALID's count and on V1 and V2 staying in their bands, so the record
# runs at a looser tolerance than the converter's; doc/convergence.md compares it with 1e-3.
OPTIONS = ".options reltol=3e-3"


def record_cycles():
    """Cycles from the first REF edge to TAIL cycles past the limit."""
    return int(np.ceil((TENABLE + LIMIT - TSTART) / TREF)) + TAIL + 1


def wakeup_deck(corner, vdd, temp, fbdelay, cycles, options=OPTIONS):
    probes = " ".join(f"v({node})" for node in NODES)
    body = "\n".join([
        options,
        f"vens ens 0 pwl(0 0 {TENABLE} 0 {TENABLE + 100e-12} {vdd})",
        f".param fbdelay={fbdelay:.6e}",
        f".save {probes}",
        f".tran 50p {TSTART + cycles * TREF} 0 200p",
        ".control",
        "run",
        "rusage time",
        f"wrdata wakeup.txt {probes}",
        ".endc",
    ])
    return transfer.converter_deck("Lasmir wake-up from ENABLE", corner, vdd, temp, body)


def wake_ns(path, vdd):
    """Wake-up time in ns from the record, and the per-cycle samples of V1 - VREF and V2 - VREF."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NODES):
        raise measure.MeasureError(f"{path} has the wrong shape {data.shape}")
    time = data[:, 0]
    enable_rise = measure.rising_edges(time, data[:, 1], vdd / 2)
    if enable_rise.size != 1:
        raise measure.MeasureError(f"ENABLE rose {enable_rise.size} times")
    valid_rise = measure.rising_edges(time, data[:, 3], vdd / 2)
    count = int((time[-1] - TSTART - AT_SAMPLE) // TREF)
    sample_times = TSTART + np.arange(1, count + 1) * TREF + AT_SAMPLE
    v1 = measure.sample(time, data[:, 5] - data[:, 9], sample_times)
    v2 = measure.sample(time, data[:, 7] - data[:, 9], sample_times)
    figure = measure.wake_time(sample_times, v1, v2, valid_rise, enable_rise[0], TAIL)
    return 1e9 * figure, v1, v2


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/wakeup"))
    parser.add_argument("--options", default=OPTIONS, help="simulator options added after the converter's")
    args = parser.parse_args()
    corner, vdd, temp = deck.point()
    out = pathlib.Path(args.out)

    # TAP DELAY
    folder = out / "tap_delay"
    log = deck.finish(deck.start(transfer.tap_delay_deck(corner, vdd, temp), folder), folder)
    tap_delay = transfer.tap_delays(log)[0]
    print(f"tap_delay_ps = {tap_delay * 1e12:.2f}")

    # WAKE-UP RECORD
    folder = out / "record"
    deck.finish(deck.start(wakeup_deck(corner, vdd, temp, INTERVAL * tap_delay, record_cycles(), args.options), folder), folder)
    try:
        figure, v1, v2 = wake_ns(folder / "wakeup.txt", vdd)
    except measure.WakeNotShown as reason:
        # The record cannot show a wake within the limit, so its whole span stands as the figure.
        print(f"# no wake shown: {reason}")
        figure = 1e9 * (TSTART + record_cycles() * TREF - TENABLE)
        v1 = v2 = np.array([])
    print(f"# V1 - VREF per cycle (mV): {' '.join(f'{value * 1e3:.1f}' for value in v1)}")
    print(f"# V2 - VREF per cycle (mV): {' '.join(f'{value * 1e3:.1f}' for value in v2)}")
    print(f"wake_ns = {figure:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"wakeup: {error}")
