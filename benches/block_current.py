#!/usr/bin/env python3
"""Supply current of the whole converter and of each top-level block, converting or powered down."""
import argparse
import os
import pathlib
import re
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import output_path_spice  # noqa: E402
from transfer import TREF, TSTART, converter_deck, read_measure, running_start, tap_delay_deck, tap_delays  # noqa: E402
from lasmir import deck, measure  # noqa: E402

# Instances of the top level by block, matched on the whole instance name.
BLOCKS = {
    "sequencer": r"xseq",
    "delay_line": r"xline",
    "flops": r"xflop\d+",
    "edge_select": r"xselect",
    "bias": r"xbias",
    "stage1": r"xstage1",
    "stage2": r"xstage2",
}
CELL_BLOCKS = {**BLOCKS, "output_path": r"xout"}   # with the output path on the kit's cells
MODES = {
    "power": {"enable": True, "cycles": 10},
    "powerdown": {"enable": False, "cycles": 8},
}
SETTLE_CYCLES = 2    # left out of the average
FB_TAPS = 8.48       # FB interval of the power run, in tap delays of the corner
SOLVER = ".options sparse"
REFERENCE_OPTIONS = ".options reltol=1e-4 bypass=0"
SUM_TOLERANCE = (1e-2, 1e-9)   # share of the total, and amperes
COSIM_NOTE = "# the output path is co-simulated (d_cosim) and draws no supply current; no figure here holds it"
XSPICE_LINE = re.compile(r"(?i)^\s*(a\S*)\s+\[([^\]]*)\]\s+\[([^\]]*)\]\s+(\S+)\s*$")
COSIM_MODELS = re.compile(r"(?i)^\s*\.model\s+(\S+)\s+(adc_bridge|dac_bridge|d_cosim)\b")


def logical_lines(lines):
    """SPICE lines with their + continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def block_of(instance, blocks=BLOCKS):
    for block, pattern in blocks.items():
        if re.fullmatch(pattern, instance, re.IGNORECASE):
            return block
    return None


def cells_for_cosim(text, cells):
    """The deck with the output path's d_cosim instance and output bridge in the top level, and
    their models, replaced by an instance xout of the subcircuit text in cells, which goes ahead of
    the top level."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+lasmir_tdc\s", line)]
    if len(starts) != 1:
        raise deck.DeckError(f"expected one lasmir_tdc subcircuit in the deck, found {len(starts)}")
    start = starts[0]
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])), None)
    if end is None:
        raise deck.DeckError("the lasmir_tdc subcircuit has no .ends")

    # The input bridge stays, reading the same nodes into nets that go nowhere. Its stops at every
    # flop output crossing, and the trtol of 1 that any XSPICE device sets, are the step control on
    # which the converter benches were compared with fine-step runs (doc/design_notes.md, Whole converter).
    models, instances, drop = {}, {}, set()
    for index in range(start + 1, end):
        model = COSIM_MODELS.match(lines[index])
        if model:
            models[model[1].lower()] = (model[2].lower(), index)
    for index in range(start + 1, end):
        xspice = XSPICE_LINE.match(lines[index])
        if not xspice:
            continue
        kind, model_index = models.get(xspice[4].lower(), (None, None))
        if kind is None or kind in instances:
            raise deck.DeckError(f"{xspice[1]} is not the only instance of a bridge or d_cosim model in lasmir_tdc")
        instances[kind] = (xspice[2].split(), xspice[3].split())
        if kind != "adc_bridge":
            drop.update({index, model_index})
    if sorted(instances) != ["adc_bridge", "d_cosim", "dac_bridge"]:
        raise deck.DeckError(f"expected an adc bridge, a d_cosim instance and a dac bridge in lasmir_tdc, found {sorted(instances)}")

    # PORTS
    inputs, bridged_in = instances["adc_bridge"]
    bridged_out, outputs = instances["dac_bridge"]
    if instances["d_cosim"] != (bridged_in, bridged_out):
        raise deck.DeckError("the bridges and the d_cosim instance do not meet node for node")
    ports = [node for node, _ in output_path_spice.INPUTS + output_path_spice.OUTPUTS]
    if [node.upper() for node in inputs + outputs] != ports:
        raise deck.DeckError(f"the co-simulated nodes {inputs + outputs} are not the subcircuit's ports {ports}")

    body = [line for index, line in enumerate(lines[start:end], start) if index not in drop]
    body.append(f"xout {' '.join(inputs + outputs)} VDD VSS {output_path_spice.SUBCKT}")
    return "\n".join(lines[:start] + [cells] + body + lines[end:])


def split_supplies(text, blocks=BLOCKS):
    """The deck with a bench-side copy of the top level in which every instance's VDD pin has a
    net of its own, fed from the bench supply vdd through a zero-volt probe named vprobe_INSTANCE.
    Returns the deck and the instances by block."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)\.subckt\s+lasmir_tdc\s", line)]
    if len(starts) != 1:
        raise deck.DeckError(f"expected one lasmir_tdc subcircuit in the deck, found {len(starts)}")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"(?i)\.ends\b", lines[index])]
    if not ends:
        raise deck.DeckError("the lasmir_tdc subcircuit has no .ends")
    end = ends[0]
    body = logical_lines(lines[start:end])

    # TOP LEVEL COPY
    instances = {block: [] for block in blocks}
    copy = []
    for line in body[1:]:
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            copy.append(line)
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not any(node.lower() == "vdd" for node in nodes):
            copy.append(line)
            continue
        block = block_of(words[0], blocks) if words[0][0] in "xX" else None
        if block is None:
            raise deck.DeckError(f"{words[0]} takes VDD but belongs to no block of the split")
        net = f"vdd_{words[0].lower()}"
        instances[block].append(words[0].lower())
        copy.append(" ".join([words[0]] + [net if word.lower() == "vdd" else word for word in words[1:]]))
    missing = [block for block, names in instances.items() if not names]
    if missing:
        raise deck.DeckError(f"no instance on VDD for {', '.join(missing)}")
    names = [name for block in instances.values() for name in block]
    header = body[0].split()
    header[1] = "lasmir_tdc_split"
    copy.insert(0, " ".join(header + [f"vdd_{name}" for name in names]))

    # BENCH SUPPLY AND PROBES
    rest = lines[:start] + copy + lines[end:]
    calls = [index for index, line in enumerate(rest) if re.match(r"(?i)xdut\s.*\slasmir_tdc\s*$", line)]
    if len(calls) != 1:
        raise deck.DeckError(f"expected one xdut instance of lasmir_tdc, found {len(calls)}")
    words = rest[calls[0]].split()
    rest[calls[0]] = " ".join(words[:-1] + [f"vdd_{name}" for name in names] + ["lasmir_tdc_split"])
    probes = [f"vprobe_{name} vdd vdd_{name} 0" for name in names]
    rest[calls[0] + 1:calls[0] + 1] = ["* BLOCK SUPPLY PROBES"] + probes
    return "\n".join(rest), instances


def measure_lines(instances, start, stop):
    names = [name for block in instances.values() for name in block]
    saves = " ".join(["i(vdd)"] + [f"i(vprobe_{name})" for name in names])
    lines = [f".save {saves}", f".meas tran idd_total avg i(vdd) from={start:.6e} to={stop:.6e}"]
    lines += [f".meas tran idd_{name} avg i(vprobe_{name}) from={start:.6e} to={stop:.6e}" for name in names]
    return lines


def state_lines(enable, vdd, start, stop):
    """The enable chain set for the operating point, which otherwise may come out at mid-rail
    and clear the wake count, and the measures that show the mode held over the average."""
    high, low = (vdd, 0) if enable else (0, vdd)
    return [f".ic v(enable)={high} v(xdut.xseq.enb0)={low} v(xdut.en)={high} v(xdut.enb)={low}",
            f".meas tran en_min min v(xdut.en) from={start:.6e} to={stop:.6e}",
            f".meas tran en_max max v(xdut.en) from={start:.6e} to={stop:.6e}",
            f".meas tran hold_min min v(xdut.hold) from={start:.6e} to={stop:.6e}",
            f".meas tran hold_max max v(xdut.hold) from={start:.6e} to={stop:.6e}"]


def check_state(log, enable, vdd):
    """Converting: EN high and HOLD low over the whole average. Powered down: EN low and HOLD high."""
    try:
        levels = {name: read_measure(log, name) for name in ("en_min", "en_max", "hold_min", "hold_max")}
    except ValueError as error:
        raise measure.MeasureError("an enable or hold level is not a number in the log") from error
    if enable and (levels["en_min"] < vdd / 2 or levels["hold_max"] > vdd / 2):
        raise measure.MeasureError(f"the converter did not run over the whole average: {levels}")
    if not enable and (levels["en_max"] > vdd / 2 or levels["hold_min"] < vdd / 2):
        raise measure.MeasureError(f"the converter did not stay powered down over the whole average: {levels}")


def block_currents(log, instances, blocks=BLOCKS):
    """Average supply current of the whole macro and of each block, in amperes, from the run's
    log. The blocks must add up to the whole, or a supply path has escaped the split."""
    def value(name):
        try:
            return read_measure(log, name)
        except ValueError as error:
            raise measure.MeasureError(f"{name} is not a number in the log") from error

    missing = [block for block in blocks if not instances.get(block)]
    if missing:
        raise measure.MeasureError(f"no instance to measure for {', '.join(missing)}")
    total = -value("idd_total")
    currents = {block: sum(value(f"idd_{name}") for name in instances[block]) for block in blocks}
    share, floor = SUM_TOLERANCE
    if abs(sum(currents.values()) - total) > share * abs(total) + floor:
        raise measure.MeasureError(f"the blocks draw {sum(currents.values()):.4e} A but the supply gives {total:.4e} A")
    return total, currents


def before_end(text, lines):
    """The deck with lines placed ahead of its closing .end."""
    head, end, tail = text.rstrip().rpartition("\n")
    if end != "\n" or tail.strip().lower() != ".end":
        raise deck.DeckError("the deck does not close with .end")
    return "\n".join([head, *lines, ".end"])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(text, folder):
    before = child_cpu()
    log = deck.finish(deck.start(text, folder), folder)
    return log, child_cpu() - before


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reference", action="store_true", help=f"every run with {REFERENCE_OPTIONS[1:]}")
    parser.add_argument("--cells", action="store_true",
                        help="the output path as its synthesized netlist on the kit's cells, in place of its co-simulation")
    args = parser.parse_args()
    corner, vdd, temp = deck.point(args.corner, args.vdd, args.temp)
    out = pathlib.Path(args.out or f"build/{args.mode}")
    mode = MODES[args.mode]
    options = [REFERENCE_OPTIONS] if args.reference else []
    cpu = 0.0

    # TAP DELAY
    # Only the converting run needs FB in place. Powered down, the line and FB's gate are off.
    lines = []
    if mode["enable"]:
        folder = out / "tap_delay"
        text = tap_delay_deck(corner, vdd, temp)
        text = before_end(text, options)
        log, seconds = run(text, folder)
        cpu += seconds
        tap_delay = tap_delays(log)[0]
        print(f"tap_delay_ps = {tap_delay * 1e12:.2f}")
        lines += [running_start(vdd), f".param fbdelay={FB_TAPS * tap_delay:.6e}"]
    else:
        lines += ["vens ens 0 0"]

    # SUPPLY CURRENTS
    cycles = mode["cycles"]
    start, stop = TSTART + SETTLE_CYCLES * TREF, TSTART + cycles * TREF
    text = converter_deck(f"Lasmir {args.mode} by block", corner, vdd, temp, "\n".join(lines))
    blocks = BLOCKS
    if args.cells:
        text = cells_for_cosim(text, output_path_spice.generate(out / "output_path").read_text())
        blocks = CELL_BLOCKS
    text, instances = split_supplies(text, blocks)
    # With every block on its own supply probe, KLU's operating point ends true gmin stepping at a
    # non-solution (pin drivers near mid-rail, the wake count cleared); Sparse 1.3 solves it.
    body = [SOLVER] + options + state_lines(mode["enable"], vdd, start, stop) + measure_lines(instances, start, stop)
    body += [".save v(xdut.en) v(xdut.hold)", f".tran 50p {stop:.6e} 0 200p"]
    text = before_end(text, body)
    log, seconds = run(text, out / args.mode)
    cpu += seconds
    check_state(log, mode["enable"], vdd)
    total, currents = block_currents(log, instances, blocks)

    for block, current in currents.items():
        print(f"idd_{block}_ua = {current * 1e6:.4f}")
    print(f"idd_ua = {total * 1e6:.4f}")
    if mode["enable"]:
        print(f"power_mw = {total * vdd * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    if not args.cells:
        print(COSIM_NOTE)
    if args.reference:
        print(f"# every run with {REFERENCE_OPTIONS[1:]}")


if __name__ == "__main__":
    try:
        main()
    except (deck.DeckError, measure.MeasureError, output_path_spice.NetlistError, OSError) as error:
        sys.exit(f"block_current: {error}")
