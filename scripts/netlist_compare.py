#!/usr/bin/env python3
"""Compare two netlists of one cell: Netgen with the kit's setup, then every device's full parameter set."""
import argparse
import collections
import os
import pathlib
import re
import subprocess
import sys

SETUP = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


class CompareError(RuntimeError):
    pass


def subcircuits(path):
    """Every .subckt of a SPICE file as name -> (ports, device lines); the first of a repeated name is kept."""
    text = re.sub(r"\n\+", " ", pathlib.Path(path).read_text())
    found, current = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            if current is not None:
                raise CompareError(f"{path}: .subckt {words[1]} inside {current[0]}")
            current = (words[1].lower(), [word for word in words[2:] if "=" not in word], [])
        elif key == ".ends":
            if current is None:
                raise CompareError(f"{path}: .ends without .subckt")
            found.setdefault(current[0], (current[1], current[2]))
            current = None
        elif key.startswith("."):
            continue
        elif current is not None:
            current[2].append(words)
    if current is not None:
        raise CompareError(f"{path}: .subckt {current[0]} has no .ends")
    return found


def _parameters(words):
    return {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}


def devices(path, cell):
    """The primitive devices under a cell, each as (model, sorted parameters), with instance multipliers applied."""
    table = subcircuits(path)
    if cell.lower() not in table:
        raise CompareError(f"{path}: no subcircuit {cell}")
    found = collections.Counter()

    def walk(name, multiplier, depth):
        if depth > 20:
            raise CompareError(f"{path}: hierarchy below {cell} is too deep")
        for words in table[name][1]:
            plain = [word for word in words if "=" not in word]
            parameters = _parameters(words)
            kind = words[0][0].lower()
            if kind == "x":
                model = plain[-1].lower()
                if model in table:
                    count = int(float(parameters.get("m", 1)))
                    walk(model, multiplier * count, depth + 1)
                    continue
                if not model.startswith("sky130_fd_pr__"):
                    raise CompareError(f"{path}: {words[0]} calls {model}, which is neither a cell nor a kit device")
            elif kind in "crm":
                model = kind if kind != "m" else plain[5].lower()
                if kind in "cr":
                    parameters["value"] = plain[3]
            else:
                raise CompareError(f"{path}: unknown device line {' '.join(words)}")
            found[(model, tuple(sorted(parameters.items())))] += multiplier

    walk(cell.lower(), 1, 0)
    return found


def device_difference(before, after):
    """Lines naming every device kind whose count differs; empty when the sets are equal."""
    lines = []
    for key in sorted(set(before) | set(after)):
        if before[key] != after[key]:
            model, parameters = key
            text = " ".join(f"{name}={value}" for name, value in parameters)
            lines.append(f"{model} {text}: {before[key]} before, {after[key]} after")
    return lines


def netgen_verdict(report):
    """'equal' when Netgen matched the circuits uniquely with no property errors, else the reason."""
    finals = re.findall(r"Final result:\s*(.+)", report)
    if not finals:
        return "no final result in the Netgen report"
    last = finals[-1].strip()
    if re.search(r"(?i)property error", report):
        return "property errors"
    if not last.startswith("Circuits match uniquely"):
        return last
    if not re.search(r"Cell pin lists are equivalent|Cell pin lists for .* altered to match", report):
        return "pin lists not shown equivalent"
    return "equal"


def run_netgen(before, after, cell, folder):
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not SETUP.is_file():
        raise CompareError(f"the kit's Netgen setup is missing at {SETUP}")
    report = folder / f"{cell}.netgen.txt"
    report.unlink(missing_ok=True)
    command = ["netgen", "-batch", "lvs", f"{pathlib.Path(before).resolve()} {cell}",
               f"{pathlib.Path(after).resolve()} {cell}", str(SETUP), str(report)]
    with open(folder / f"{cell}.netgen.log", "w") as log:
        subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=False)
    if not report.is_file():
        raise CompareError(f"Netgen wrote no report for {cell}; see {folder / (cell + '.netgen.log')}")
    return netgen_verdict(report.read_text(errors="replace"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True, help="folder for Netgen's report")
    args = parser.parse_args()
    try:
        if pathlib.Path(args.before).resolve() == pathlib.Path(args.after).resolve():
            raise CompareError("the two netlists are the same file")
        verdict = run_netgen(args.before, args.after, args.cell, args.out)
        before, after = devices(args.before, args.cell), devices(args.after, args.cell)
    except CompareError as error:
        sys.exit(str(error))
    difference = device_difference(before, after)
    print(f"{args.cell}: netgen {verdict}; {sum(before.values())} devices before, {sum(after.values())} after, "
          f"{'same parameters' if not difference else 'parameters differ'}")
    for line in difference:
        print("  " + line)
    sys.exit(0 if verdict == "equal" and not difference else 1)


if __name__ == "__main__":
    main()
