#!/usr/bin/env python3
"""Synthesize the output path with Yosys and write it as a SPICE subcircuit of the kit's cells."""
import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/lasmir_out.sv"
TOP = "lasmir_out"
SUBCKT = "lasmir_out_cells"
CELL_DIR = "sky130A/libs.ref/sky130_fd_sc_hd"
LIBERTY = "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = "spice/sky130_fd_sc_hd.spice"
DONT_USE = ["*lpflow*", "*probe*"]   # as in the flow's platform

# The d_cosim instance's nodes in its order, with the RTL port bit behind each.
INPUTS = [("OCLK", "clk"), ("EN", "enable"), ("HOLD", "hold"), ("D2", "d2")]
INPUTS += [(f"SEL{7 + bit}", f"d1_select[{bit}]") for bit in reversed(range(4))]
INPUTS += [(f"Q{bit + 1}", f"therm[{bit}]") for bit in reversed(range(16))]
OUTPUTS = [("VALID", "valid")] + [(f"DOUT{bit}", f"dout[{bit}]") for bit in reversed(range(6))]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

# WIRE LOADS
# The routed block's extraction (flow/run.py, OpenRCX) gave 0.9 fF on its two-pin nets and
# 15 fF on its 24-pin nets, so each net takes 0.6 fF a pin, 1 fF at least.
WIRE_FF_PER_PIN = 0.6
WIRE_FF_LEAST = 1.0


class NetlistError(RuntimeError):
    pass


# SYNTHESIS
def yosys_script(liberty, netlist):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {RTL} --top {TOP}",
        f"synth -flatten -top {TOP}",
        f"dfflibmap -liberty {liberty} {dont_use}",
        f"abc -liberty {liberty} {dont_use}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_json {netlist}",
    ])


def synthesize(folder, kit):
    """Run Yosys in folder; returns its JSON netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.json"
    netlist.unlink(missing_ok=True)
    script = folder / "synth.ys"
    script.write_text(yosys_script(kit / LIBERTY, netlist) + "\n")
    # Yosys's abc hangs where TMPDIR is long.
    env = dict(os.environ, TMPDIR="/tmp")
    result = subprocess.run(["yosys", "-q", "-l", str(folder / "yosys.log"), "-s", str(script)],
                            cwd=folder, env=env, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    if result.returncode or not netlist.is_file():
        raise NetlistError(f"Yosys failed (see {folder / 'yosys.log'})")
    return json.loads(netlist.read_text())


# KIT CELLS
def cell_subcircuits(text):
    """The kit's cell subcircuits by name, as (ports, body lines)."""
    cells, name = {}, None
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1]
            cells[name] = (words[2:], [])
        elif key == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(line)
    return cells


def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a SPICE number: {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


def with_junctions(line):
    """A kit transistor with the junction areas and perimeters that the project gives every MOS
    (0.29 um times the width, twice the width plus 0.58 um); the kit's cell netlists carry none."""
    if not re.search(r"\ssky130_fd_pr__\w*fet\w*\s", f"{line} "):
        return line
    width = re.search(r"\bw=(\S+)", line)
    if not width:
        raise NetlistError(f"a kit transistor without a width: {line}")
    if re.search(r"\b(ad|as|pd|ps)=", line):
        return line
    value = spice_number(width[1])
    area, perimeter = f"{0.29 * value:.4g}", f"{2 * value + 0.58:.4g}"
    return f"{line} ad={area} as={area} pd={perimeter} ps={perimeter}"


# NETLIST
def net_names(module):
    """A node name for each bit of the netlist: the subcircuit's port names for the port bits,
    else the RTL's name where it kept one."""
    ports = {}
    for port, data in module["ports"].items():
        for index, bit in enumerate(data["bits"]):
            ports[port if len(data["bits"]) == 1 else f"{port}[{index}]"] = bit
    wanted = [rtl for _, rtl in INPUTS + OUTPUTS]
    if sorted(ports) != sorted(wanted):
        raise NetlistError(f"the synthesized ports {sorted(ports)} are not the output path's")
    names = {ports[rtl]: node for node, rtl in INPUTS + OUTPUTS}
    taken = {name.lower() for name in list(names.values()) + list(SUPPLIES.values())}
    for name, data in sorted(module["netnames"].items()):
        bits = data["bits"]
        if data.get("hide_name"):
            continue
        for index, bit in enumerate(bits):
            label = re.sub(r"\W", "_", name if len(bits) == 1 else f"{name}_{index}")
            if isinstance(bit, int) and bit not in names and label.lower() not in taken:
                names[bit] = label
                taken.add(label.lower())
    return names


def spice_subcircuit(module, kit):
    """The subcircuit of the gate netlist, followed by the kit cells that it uses."""
    names = net_names(module)
    instances, used, pins = [], {}, {node: 1 for node, _ in INPUTS + OUTPUTS}
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"{name} is a {kind}, which the kit's cell netlist lacks")
        ports, _ = kit[kind]
        connections, directions = cell["connections"], cell.get("port_directions", {})
        extra = set(connections) - set(ports)
        if extra:
            raise NetlistError(f"{name} connects {sorted(extra)}, which {kind} does not have")
        nodes = []
        for port in ports:
            bits = connections.get(port)
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif not bits and directions.get(port) == "output":
                nodes.append(f"open_{index}_{port}")
            elif not bits:
                raise NetlistError(f"input {port} of {name} is left open")
            elif len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"{name}.{port} is tied to {bits}, not to one net")
            else:
                node = names.get(bits[0], f"n{bits[0]}")
                pins[node] = pins.get(node, 0) + 1
                nodes.append(node)
        instances.append(f"x{index} {' '.join(nodes)} {kind}")
        used[kind] = kit[kind]
    unused = [node for node, _ in INPUTS + OUTPUTS if pins[node] == 1]
    if unused:
        raise NetlistError(f"the gate netlist leaves {', '.join(unused)} unconnected")

    ports = [node for node, _ in INPUTS + OUTPUTS] + ["VDD", "VSS"]
    lines = [f".subckt {SUBCKT} {' '.join(ports)}", *instances]
    lines += [f"cw{number} {node} VSS {max(WIRE_FF_LEAST, WIRE_FF_PER_PIN * count):.3g}f"
              for number, (node, count) in enumerate(sorted(pins.items()))]
    lines += [".ends", ""]
    for kind, (cell_ports, body) in sorted(used.items()):
        lines += [f".subckt {kind} {' '.join(cell_ports)}", *map(with_junctions, body), ".ends", ""]
    return "\n".join(lines)


def generate(folder):
    """Synthesize into folder and write the subcircuit there; returns the SPICE file's path."""
    folder = pathlib.Path(folder).resolve()
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / CELL_DIR
    if not (kit / CELL_SPICE).is_file():
        raise NetlistError(f"the kit's cell netlist is missing at {kit / CELL_SPICE}")
    netlist = synthesize(folder, kit)
    module = netlist.get("modules", {}).get(TOP)
    if module is None:
        raise NetlistError(f"no module {TOP} in the gate netlist")
    text = spice_subcircuit(module, cell_subcircuits((kit / CELL_SPICE).read_text()))
    path = folder / f"{SUBCKT}.spice"
    path.write_text(f"* Output path on the kit's cells, synthesized from {RTL.name}\n\n{text}")
    return path


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build/output_path"))
    args = parser.parse_args()
    print(generate(args.out))


if __name__ == "__main__":
    try:
        main()
    except (NetlistError, OSError) as error:
        sys.exit(f"output_path_spice: {error}")
