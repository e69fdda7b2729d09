"""The real-number model: its parameters from block runs at a corner, and model runs in Icarus."""
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from lasmir import deck
from lasmir.measure import MeasureError

ROOT = deck.ROOT
SOURCES = [ROOT / "model/lasmir_model.sv", ROOT / "model/model_tb.sv", ROOT / "rtl/lasmir_out.sv"]
TONE_HZ = 41e3
TREF = 24.39e-9
RESET_OVERLAP = 0.68     # PFD reset delay in tap delays, which both pump sides conduct for
HEADROOM = 0.3           # V from either rail at which the cascoded pumps and the OTA leave saturation

# BLOCK RUNS
# Each deck prints its figures as "name = value"; the gain deck leaves a record for its post script.
BLOCKS = {
    "stage1": "benches/gain.sp",
    "aperture": "benches/flop_aperture.sp",
    "leak": "benches/leak.sp",
    "stage2": "benches/review/stage2.sp",
    "pump_noise": "benches/noise_pump.sp",
    "sample_noise": "benches/noise_sample.sp",
    "delay_noise": "benches/noise_delay.sp",
}

FREE_GB = 7.0

# Model parameters with their units, as model/model_tb.sv takes them.
UNITS = {
    "tap_ps": "ps", "aperture_ps": "ps", "unit1_mv": "mV", "gain_error": "share", "offset_c": "units", "vt_mv": "mV",
    "leak1": "share a cycle", "range1_mv": "mV", "noise1_mv": "mV rms an event",
    "offset_follower_mv": "mV", "ratio_cs_cf": "V/V", "unit2_mv": "mV", "constant2_mv": "mV",
    "range2_mv": "mV", "ktc_mv": "mV rms", "offset_l_mv": "mV", "offset_m_mv": "mV", "offset_h_mv": "mV",
    "offset_ota_mv": "mV", "offset_cmp2_mv": "mV", "leak2": "share a cycle", "noise2_mv": "mV rms an event",
}


def figures(text):
    """Every "name = number" line of a log, the last value of each name kept."""
    values = {}
    for line in text.split("\n"):
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def block_deck(name, corner, vdd, temp):
    return deck.plain_deck(ROOT / BLOCKS[name], corner, vdd, temp)


def run_blocks(corner, vdd, temp, out, side_by_side=2, shared=None, stop=None):
    """Run the block decks, side_by_side at a time, the long stage 1 deck first; returns their
    figures by block. A deck that another bench at this corner has run, or runs now, is not run
    twice: its folder is copied once it is done (deck.SharedRun). Once the event stop is set,
    the runs end and MeasureError is raised."""
    out = pathlib.Path(out)
    runs = {name: deck.SharedRun(block_deck(name, corner, vdd, temp), shared) for name in BLOCKS}
    waiting = list(BLOCKS)
    running, results = {}, {}
    try:
        while waiting or running:
            if stop is not None and stop.is_set():
                raise MeasureError("the block runs were stopped")
            for name in list(waiting):
                if runs[name].done():
                    results[name] = figures(runs[name].copy_to(out / name))
                    waiting.remove(name)
                    continue
                # Each block deck holds about 1 GB, mostly the kit's per-instance models. signoff runs
                # the converter benches beside it, whose runs take 1.7 GB each and wait for room for
                # three more, so a deck starts only while that room and its own stay free.
                if len(running) < side_by_side and deck.available_gb() > FREE_GB and runs[name].claim():
                    running[name] = runs[name].start()
                    waiting.remove(name)
            done = [name for name, process in running.items() if process.poll() is not None]
            for name in done:
                runs[name].finish(running.pop(name))
                results[name] = figures(runs[name].copy_to(out / name))
            if not done:
                time.sleep(1)
    finally:
        # a failed deck ends the others that this bench started, so no claim outlives the bench
        for name, process in running.items():
            process.kill()
            process.wait()
            runs[name].release()
    post = subprocess.run([sys.executable, str(ROOT / "benches/gain_post.py")], capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(out / "stage1"), SIGNOFF_VDD=str(vdd)))
    if post.returncode != 0:
        raise MeasureError(f"the stage 1 block run gave no figures: {post.stderr.strip() or post.stdout.strip()}")
    results["stage1"].update(figures(post.stdout))
    return results


def need(results, block, name):
    value = results.get(block, {}).get(name)
    if value is None or not np.isfinite(value):
        raise MeasureError(f"the {block} block run printed no {name}")
    return value


def parameters(results, vdd):
    """Model parameters from the block runs' figures."""
    tap_ps = need(results, "stage1", "tap_ps")
    unit1 = need(results, "stage1", "unit_mv")
    if not 10 < tap_ps < 400 or not unit1 > 0:
        raise MeasureError(f"a tap of {tap_ps} ps and a unit of {unit1} mV are not plausible")

    # pump noise: each side conducts for about half a tap of pulse plus the reset overlap
    up_current = abs(need(results, "pump_noise", "up_ua")) * 1e-6
    density = (need(results, "pump_noise", "up_noise_pa") ** 2 + need(results, "pump_noise", "dn_noise_pa") ** 2) * 1e-24
    charge = np.sqrt(density / 2 * (0.5 + RESET_OVERLAP) * tap_ps * 1e-12)
    noise1 = unit1 * charge / (up_current * tap_ps * 1e-12)

    # stage 2's pair is one tap of its bench's own unit
    unit2 = need(results, "stage2", "unit_mv") * tap_ps / need(results, "stage2", "tap_ps")
    range_mv = (vdd / 2 - HEADROOM) * 1e3
    return {
        "tap_ps": tap_ps,
        "aperture_ps": need(results, "aperture", "aperture_taps") * tap_ps,
        "unit1_mv": unit1,
        "gain_error": need(results, "stage1", "error_pct") / 100,
        "offset_c": need(results, "stage1", "offset_c_units"),
        "vt_mv": need(results, "sample_noise", "vt_mv"),
        "leak1": -need(results, "leak", "leak_pct") / 100,
        "range1_mv": range_mv,
        "noise1_mv": noise1,
        "offset_follower_mv": need(results, "sample_noise", "follower_offset_mv"),
        "ratio_cs_cf": need(results, "stage2", "xfer_ratio"),
        "unit2_mv": unit2,
        "constant2_mv": need(results, "stage2", "constant_mv"),
        "range2_mv": range_mv,
        "ktc_mv": need(results, "sample_noise", "sampled_noise_uv") / 1e3,
    }


# MODEL RUNS
def build(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(target), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise MeasureError(f"iverilog failed on the model: {result.stderr.strip()}")
    return target


COLUMNS = ("cycle", "interval", "code", "valid", "coarse", "d1", "d2", "v1_mv", "v2_mv")


def start(vvp, parameters, record, interval, cycles, amplitude=0.0, tone_hz=TONE_HZ, seed=1):
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+interval={interval:.9g}", f"+amplitude={amplitude:.9g}", f"+tone_hz={tone_hz:.9g}",
                  f"+cycles={cycles}", f"+seed={seed}", f"+record={record}"]
    return subprocess.Popen(["vvp", "-n", str(vvp), *arguments], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)


def finish(process, record, cycles):
    output, _ = process.communicate()
    if process.returncode != 0:
        raise MeasureError(f"the model run failed: {output.strip()[-300:]}")
    return read_record(record, cycles)


def read_record(path, cycles):
    """The model's per-cycle record; an unknown code or a short record fails."""
    try:
        rows = [line.split() for line in pathlib.Path(path).read_text().split("\n") if line and not line.startswith("#")]
    except OSError as error:
        raise MeasureError(f"no model record: {error}") from error
    if len(rows) != cycles or any(len(row) != len(COLUMNS) for row in rows):
        raise MeasureError(f"the model record {path} holds {len(rows)} rows, not {cycles} of {len(COLUMNS)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"the model record {path} holds an unknown value: {error}") from error
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}
