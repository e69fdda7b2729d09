#!/usr/bin/env python3
"""Count the MOS devices of a subcircuit through the project's hierarchy."""
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def subcircuits(paths):
    found, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", path.read_text())
        for line in text.split("\n"):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            key = words[0].lower()
            if key == ".subckt":
                # A cell's netlist repeats the subcircuits below it; ngspice keeps the first.
                name = words[1].lower()
                current = [] if name in found else found.setdefault(name, [])
            elif key == ".ends":
                current = None
            elif current is not None and key.startswith("x"):
                plain = [word for word in words[1:] if "=" not in word]
                multiplier = next((int(float(word.split("=")[1])) for word in words if word.lower().startswith("m=")), 1)
                current.append((plain[-1].lower(), multiplier))
    return found


def count(name, table):
    if re.match(r"sky130_fd_pr__[np]fet", name):
        return 1
    if name.startswith("sky130_fd_pr__"):
        return 0
    if name not in table:
        raise KeyError(f"no subcircuit {name} in the netlists")
    return sum(multiplier * count(child, table) for child, multiplier in table[name])


def main():
    top = sys.argv[1] if len(sys.argv) > 1 else "lasmir_tdc"
    table = subcircuits(sorted((ROOT / "build/xschem").glob("*.spice")) + sorted((ROOT / "spice").glob("*.sp")))
    for name in sorted(table):
        print(f"{name:28s} {count(name, table):5d}")
    print(f"total in {top}: {count(top, table)}")


if __name__ == "__main__":
    main()
