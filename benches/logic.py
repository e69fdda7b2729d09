#!/usr/bin/env python3
"""Logic bench of the output path around the real-number model, and its reset test, both in Icarus."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/lasmir_out.sv", ROOT / "model/lasmir_model.sv"]

LOGIC_CASES = (
    "wake", "line_steps", "random_intervals", "ramp", "sine",
    *(f"bubble_lmh_{pattern:03b}" for pattern in range(8)),
    "valid_timing", "enable_low", "code_range",
)
RESET_CASES = ("held_low", "short_low", "inputs_unknown")

# Each bench prints a line per case and a total, as "case NAME A = n B = n" and "total A = n B = n".
BENCHES = {
    "logic": {"top": "logic_tb", "source": ROOT / "benches/logic_tb.sv", "cases": LOGIC_CASES,
              "counts": ("checks", "failures"), "words": ("checks", "failures"), "figure": "failures"},
    "reset": {"top": "reset_tb", "source": ROOT / "benches/reset_tb.sv", "cases": RESET_CASES,
              "counts": ("samples", "unknown"), "words": ("samples", "unknown output bits"),
              "figure": "unknown_outputs"},
}


class BenchError(Exception):
    pass


# PARSER
def read_counts(text, cases, counts):
    """Per-case counts of a bench's output, checked against its total line. A case that is missing,
    repeated or unreadable, or a total that is missing or disagrees, raises BenchError."""
    first, second = counts
    number = r"(\d+)"
    case_line = re.compile(rf"^case (\w+) {first} = {number} {second} = {number}$")
    total_line = re.compile(rf"^total {first} = {number} {second} = {number}$")
    found, total = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = case_line.match(line)
            if not match:
                raise BenchError(f"unreadable case line: {line!r}")
            if match[1] in found:
                raise BenchError(f"case {match[1]} printed twice")
            found[match[1]] = (int(match[2]), int(match[3]))
        elif line.startswith("total "):
            match = total_line.match(line)
            if not match or total is not None:
                raise BenchError(f"unreadable or repeated total line: {line!r}")
            total = (int(match[1]), int(match[2]))
    missing = [name for name in cases if name not in found]
    if missing:
        raise BenchError(f"no count for case {', '.join(missing)}")
    unknown = [name for name in found if name not in cases]
    if unknown:
        raise BenchError(f"case {', '.join(unknown)} is not one of the bench's cases")
    if total is None:
        raise BenchError("no total line: the run did not finish")
    if total != tuple(map(sum, zip(*found.values()))):
        raise BenchError(f"the total {total} is not the sum of the cases")
    return {name: found[name] for name in cases}


def misses(counts):
    """Failing count of a bench: its failures, plus one for each case that checked nothing."""
    return sum(bad + (checked == 0) for checked, bad in counts.values())


# RUNS
def run_bench(name, out):
    bench = BENCHES[name]
    vvp = out / f"{bench['top']}.vvp"
    vvp.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(vvp),
                               *map(str, SOURCES), str(bench["source"])], capture_output=True, text=True)
    (out / f"{bench['top']}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not vvp.exists():
        raise BenchError(f"{name}: iverilog failed: {compiled.stderr.strip()[-500:]}")

    run = subprocess.run(["vvp", "-n", vvp.name], cwd=out, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (out / f"{bench['top']}.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}: {log.strip()[-500:]}")

    # Icarus says "sorry" where it runs a construct other than as written, and still exits with 0.
    for text in (compiled.stderr, log):
        if re.search(r"\bsorry\b|\berror\b|\bfatal\b", text, re.IGNORECASE):
            raise BenchError(f"{name}: Icarus reported a problem, see {bench['top']}.log")
    return log


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path,
                        default=pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)

    status = 0
    for name, bench in BENCHES.items():
        try:
            log = run_bench(name, args.out.resolve())
            counts = read_counts(log, bench["cases"], bench["counts"])
        except BenchError as error:
            print(f"# {error}")
            status = 1
            continue
        checks, bad_ones = bench["words"]
        for line in log.splitlines():
            if line.startswith("note: "):
                print(f"# {name} {line[6:]}")
        for case, (checked, bad) in counts.items():
            verdict = "miss" if bad or not checked else "pass"
            print(f"# {name} {case}: {bad} {bad_ones} in {checked} {checks}, {verdict}")
        print(f"{bench['figure']} = {misses(counts)}")
    return status


if __name__ == "__main__":
    sys.exit(main())
