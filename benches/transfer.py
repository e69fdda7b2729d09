#!/usr/bin/env python3
"""Static transfer of the whole converter on transistors: tap delay first, then five intervals side by side."""
import argparse
import os
import pathlib
import sys
import threading
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from lasmir import deck, measure, model  # noqa: E402

INTERVALS = (1.5, 4.75, 8.0, 11.25, 14.5)
LATENCY = 3          # captures from the coarse code to DOUT
WINDOW = 24
SEARCHES = 2         # window starts tried by the D2 rule
STAGE2_WEIGHT = 4    # D2's weight in the output path's recombination
TREF = 24.39e-9
TSTART = 5e-9        # first REF edge; the run starts in P3
FB_TAP_RUN = 1e-9    # FB delay of the tap-delay run
BITS = ["dout5", "dout4", "dout3", "dout2", "dout1", "dout0"]
SELECTS = ["xdut.sel7", "xdut.sel8", "xdut.sel9", "xdut.sel10"]   # D1 = -1, 0, 1, 2
FLOPS = [f"xdut.q{tap}" for tap in range(1, 17)]
NODES = BITS + ["xdut.v1", "xdut.vref", "xdut.vrefh", "xdut.d2"] + SELECTS + FLOPS

# SAMPLING POINTS IN A CYCLE
# V1 is read before REF and before comparator L, M and H clock at 6.1 ns, so each step is a
# residual event or a removal with the comparators' kick. The decisions are read while they hold.
AT_V1_BEFORE = -0.5e-9
AT_V1_AFTER = 5.8e-9
AT_FLOPS = 11e-9
AT_D1 = 12e-9
AT_CODE = 20e-9
AT_D2 = 23.5e-9


def converter_deck(title, corner, vdd, temp, body):
    return "\n".join([
        f"* {title}",
        deck.header(corner, vdd, temp),
        deck.cell_includes(),
        deck.inline(deck.ROOT / "benches/converter.inc.sp"),
        body,
        ".end",
    ])


def running_start(vdd):
    return f"vens ens 0 {vdd}\n" + deck.inline(deck.ROOT / "benches/running_start.inc.sp")


def tap_delay_deck(corner, vdd, temp):
    body = "\n".join([
        running_start(vdd),
        f".param fbdelay={FB_TAP_RUN}",
        ".save v(xdut.t1) v(xdut.tb1) v(xdut.t4) v(xdut.t12) v(xdut.fbi)",
        f".tran 50p {TSTART + 3e-9} 0 200p",
        *[f".meas tran {name} when v(xdut.{name})={vdd / 2} rise=1 from={TSTART - 0.5e-9}"
          for name in ("t1", "t4", "t12", "fbi")],
        # the sampler flops decide where a tap crosses its complement
        f".meas tran t1_cross when v(xdut.t1)=v(xdut.tb1) rise=1 from={TSTART - 0.5e-9}",
    ])
    return converter_deck("Lasmir tap delay", corner, vdd, temp, body)


def tap_delays(log):
    """Tap delay and FBI's lead after T1 from the tap-delay run's log, in seconds."""
    tap_delay = (read_measure(log, "t12") - read_measure(log, "t4")) / 8
    if not 20e-12 < tap_delay < 500e-12:
        raise measure.MeasureError(f"tap delay {tap_delay:.3e} s is not plausible")
    return tap_delay, read_measure(log, "fbi") - read_measure(log, "t1")


def model_intervals(log, tap_delay, intervals):
    """Where FB falls on the model's line for each interval: FBI after the line's start, taken one
    tap before T1 crosses TB1, in tap delays of the converter."""
    start = read_measure(log, "t1_cross") - tap_delay
    fbi = read_measure(log, "fbi") - FB_TAP_RUN
    return {interval: (fbi + interval * tap_delay - start) / tap_delay for interval in intervals}


def interval_deck(corner, vdd, temp, fbdelay, cycles, skew=0.0):
    probes = " ".join(f"v({node})" for node in NODES)
    body = "\n".join([
        running_start(vdd),
        f".param fbdelay={fbdelay:.6e} tskew={skew:.6e}",
        f".save {probes}",
        f".tran 50p {TSTART + cycles * TREF} 0 200p",
        ".control",
        "run",
        "rusage time",
        f"wrdata record.txt {probes}",
        ".endc",
    ])
    return converter_deck(f"Lasmir transfer at {fbdelay * 1e12:.1f} ps", corner, vdd, temp, body)


def read_measure(text, name):
    for line in text.split("\n"):
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise measure.MeasureError(f"no value for {name} in the log")


def read_record(folder, vdd, cycles):
    """Per-cycle samples of one interval run: codes, coarse codes, D1, D2 and V1 - VREF around
    the residual event, and the waveform of V1 - VREF with VT."""
    data = np.loadtxt(pathlib.Path(folder) / "record.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(NODES):
        raise measure.MeasureError(f"record.txt in {folder} has the wrong shape {data.shape}")
    time = data[:, 0]
    wave = {node: data[:, 2 * index + 1] for index, node in enumerate(NODES)}
    starts = TSTART + np.arange(cycles) * TREF

    def at(node, offset):
        return measure.sample(time, wave[node], starts + offset)

    levels = np.column_stack([at(bit, AT_CODE) for bit in BITS])
    selects = np.column_stack([measure.logic_levels(at(node, AT_D1), vdd) for node in SELECTS])
    if np.any(selects.sum(axis=1) != 1):
        raise measure.MeasureError(f"the D1 selects in {folder} are not one-hot in every cycle")
    v1 = wave["xdut.v1"] - wave["xdut.vref"]
    return {
        "codes": measure.decode_codes(levels, vdd),
        "coarse": sum(measure.logic_levels(at(node, AT_FLOPS), vdd) for node in FLOPS),
        "d1": selects @ np.array([-1, 0, 1, 2]),
        "d2": measure.logic_levels(at("xdut.d2", AT_D2), vdd),
        "v1_before": measure.sample(time, v1, starts + AT_V1_BEFORE),
        "v1_after": measure.sample(time, v1, starts + AT_V1_AFTER),
        "time": time,
        "v1": v1,
        "vt": float(np.mean(wave["xdut.vrefh"] - wave["xdut.vref"])),
    }


RUN_GB = 1.7         # a converter run's resident size, mostly the kit's per-instance models


def wait_until_loaded(process, polls=300):
    """Wait, one second a poll, until a new run has read its netlist or has ended."""
    status = pathlib.Path(f"/proc/{process.pid}/status")
    for _ in range(polls):
        if process.poll() is not None or not status.exists():
            return
        for line in status.read_text().split("\n"):
            if line.startswith("VmRSS:") and int(line.split()[1]) / 2**20 > 0.8 * RUN_GB:
                return
        time.sleep(1)


def run_intervals(texts, folders, started=None):
    """Run the interval decks side by side, up to three on a machine of eight cores. signoff runs
    the other corners and benches beside this one, so a further run starts only once the last
    one has loaded and room for about three more runs stays free. The room is checked again
    every second while runs go on, so a run held back at the start follows as soon as the short
    benches beside it end."""
    side_by_side = max(1, min(len(texts), 3 * len(os.sched_getaffinity(0)) // 8))
    waiting = list(texts)
    running = {}
    while waiting or running:
        while waiting and len(running) < side_by_side and (not running or deck.available_gb() > 3.5 * RUN_GB):
            key = waiting.pop(0)
            running[key] = deck.start(texts[key], folders[key])
            wait_until_loaded(running[key])
        if not waiting and started is not None:
            started.set()
        done = [key for key, process in running.items() if process.poll() is not None]
        for key in done:
            deck.finish(running.pop(key), folders[key])
        if not done:
            time.sleep(1)


def d2_rule_mean(codes, d2, first, window, searches, label):
    """Mean of the window that the D2 rule chooses, its start and the end term added back.
    Where no start has equal D2 ends, the first start is taken and stage 2's end term is added
    back, which gives exactly the mean of a matched window. The transistor record is cut to two
    starts for CI time; a D2 that alternates with one slip defeats even ten starts of 38 cycles."""
    try:
        start = measure.d2_window_start(d2, first, window, searches, LATENCY)
    except measure.MeasureError as miss:
        print(f"# {label}: {miss}; window at {first} with the D2 end term added back")
        start = first
    correction = measure.d2_end_correction(d2, start, window, LATENCY, STAGE2_WEIGHT)
    return measure.window_mean(codes, start, window) + correction, start, correction


def report(records, tap_delay, fbi_after_t1, first, window, searches):
    """Print the figures of the interval records, keyed by interval in tap delays."""
    # UNIT AND VT
    # One fit over every interval's removal steps, since each interval alone may hold a single D1 value.
    unit, constant = measure.stage1_steps(
        np.concatenate([record["v1_after"][first:-1] for record in records.values()]),
        np.concatenate([record["v1_before"][first + 1:] for record in records.values()]),
        np.concatenate([record["d1"][first:-1] for record in records.values()]))
    vt = float(np.mean([record["vt"] for record in records.values()]))
    print(f"unit_mv = {unit * 1e3:.3f}")
    print(f"removal_constant_mv = {constant * 1e3:.3f}")
    print(f"vt_units = {vt / unit:.3f}")

    # MEANS, OFFSET AND RANGE
    means, peaks = [], []
    for interval, record in records.items():
        name = str(interval).replace(".", "p")
        mean, start, correction = d2_rule_mean(record["codes"], record["d2"], first, window, searches,
                                               f"{interval} taps")
        means.append(mean)
        residual = (fbi_after_t1 + (interval * tap_delay - FB_TAP_RUN)) / tap_delay - (record["coarse"][first:-1] - 1)
        offset = measure.residual_offset(record["d1"][first:-1], float(residual.mean()),
                                         record["v1_before"][first], record["v1_before"][-1], unit)
        settled = record["time"] > TSTART + first * TREF
        peak = float(np.max(np.abs(record["v1"][settled]))) / unit
        peaks.append(peak)
        print(f"mean_code_{name} = {mean:.4f}")
        print(f"window_start_{name} = {start}")
        print(f"d2_end_term_{name} = {correction:.4f}")
        print(f"offset_c_units_{name} = {offset:.3f}")
        print(f"v1_peak_units_{name} = {peak:.2f}")
        print(f"l_fires_{name} = {int(np.sum(record['d1'][first:] == -1))}")
        print(f"# codes at {interval} taps: {' '.join('x' if np.isnan(code) else str(int(code)) for code in record['codes'])}")
        print(f"# D1 at {interval} taps: {' '.join(str(int(value)) for value in record['d1'])}")
        print(f"# D2 at {interval} taps: {' '.join(str(int(value)) for value in record['d2'])}")

    print(f"v1_overrange_units = {(max(peaks) * unit - vt) / unit:.3f}")
    if window == WINDOW and len(means) >= 3:
        print(f"code_error_lsb = {measure.fixed_slope_error(list(records), means):.4f}")
        print(f"inl_lsb = {measure.best_fit_error(list(records), means):.4f}")
    return dict(zip(records, means))


MODEL_CYCLES = 38
MODEL_SEARCHES = 10


def model_report(parameters, positions, means, first, window, out):
    """Mean codes of the model at the intervals, each window chosen by the D2 rule on the model's
    own D2, against the transistors' means."""
    vvp = model.build(out)
    differences = []
    for interval, position in positions.items():
        name = str(interval).replace(".", "p")
        record = out / f"model_{name}.txt"
        data = model.finish(model.start(vvp, dict(parameters, hold_cycles=0), record, position, MODEL_CYCLES),
                            record, MODEL_CYCLES)
        mean, start, _ = d2_rule_mean(data["code"], data["d2"], first, window, MODEL_SEARCHES, f"model at {interval} taps")
        differences.append(mean - means[interval])
        print(f"model_mean_code_{name} = {mean:.4f}")
        print(f"model_window_start_{name} = {start}")
    print(f"model_error_lsb = {max(abs(difference) for difference in differences):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/transfer"))
    parser.add_argument("--window-start", type=int, default=LATENCY + 1, help="first window start of the D2 search")
    parser.add_argument("--intervals", type=float, nargs="+", default=INTERVALS, help="in tap delays")
    parser.add_argument("--window", type=int, default=WINDOW, help="codes averaged at each interval")
    parser.add_argument("--searches", type=int, default=SEARCHES, help="window starts tried")
    parser.add_argument("--clk4-skew", type=float, default=0.0, help="CLK4 against REF, in seconds")
    args = parser.parse_args()
    corner, vdd, temp = deck.point(args.corner, args.vdd, args.temp)
    measure.check_window(args.window_start, interval_set=0, latency=LATENCY)
    out = pathlib.Path(args.out)

    # TAP DELAY
    folder = out / "tap_delay"
    log = deck.finish(deck.start(tap_delay_deck(corner, vdd, temp), folder), folder)
    tap_delay, fbi_after_t1 = tap_delays(log)
    print(f"tap_delay_ps = {tap_delay * 1e12:.2f}")

    # FIVE INTERVALS
    cycles = args.window_start + args.searches - 1 + args.window
    texts = {interval: interval_deck(corner, vdd, temp, interval * tap_delay, cycles + 0.9, args.clk4_skew)
             for interval in args.intervals}
    folders = {interval: out / f"interval_{interval:g}" for interval in args.intervals}
    # The model's block runs start once every interval has, and take the room that is left.
    # A failed interval stops them, so the bench ends at once.
    started, stop = threading.Event(), threading.Event()
    blocks = {}

    def block_runs():
        started.wait()
        if stop.is_set():
            return
        try:
            blocks["results"] = model.run_blocks(corner, vdd, temp, out / "blocks", stop=stop)
        except Exception as error:  # reported below as the model's missing figure
            blocks["error"] = error

    thread = threading.Thread(target=block_runs)
    thread.start()
    try:
        run_intervals(texts, folders, started)
    except BaseException:
        stop.set()
        raise
    finally:
        started.set()
        thread.join()
    records = {interval: read_record(folders[interval], vdd, cycles) for interval in args.intervals}

    means = report(records, tap_delay, fbi_after_t1, args.window_start, args.window, args.searches)

    # MODEL
    # A model that gives no figure leaves model_error_lsb unprinted, which fails model_agreement alone.
    try:
        if "results" not in blocks:
            raise measure.MeasureError(f"the block runs gave no figures: {blocks.get('error')}")
        parameters = model.parameters(blocks["results"], vdd)
        for name, value in parameters.items():
            print(f"param_{name} = {value:.6g}")
        positions = model_intervals(log, tap_delay, args.intervals)
        model_report(parameters, positions, means, args.window_start, args.window, out / "model")
    except (deck.DeckError, measure.MeasureError, OSError) as error:
        print(f"# model: no figure: {error}")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, measure.MeasureError, OSError) as error:
        sys.exit(f"transfer: {error}")
