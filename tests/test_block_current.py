import json
import pathlib
import re
import subprocess
import sys

import pytest

from lasmir import deck, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import block_current  # noqa: E402
import output_path_spice  # noqa: E402

TOP = """* bench
.subckt lasmir_tdc VDD VSS REF ENABLE IBIAS DOUT0
xseq ENABLE REF EN ENB VDD VSS sequencer
xline REF EN T1 TB1 VDD VSS delay_line
xflop1 FBI T1 TB1 Q1 VDD VSS sa_flop
xflop2 FBI T2 TB2 Q2
+ VDD VSS sa_flop
xselect T8 Q1 A B VDD VSS edge_select
xbias IBIAS EN ENB IB1 VDD VSS bias
xstage1 A B IB1 V1 VDD VSS stage1
xstage2 V1 IB1 D2 VDD VSS stage2
aout [q1d] [dout0d] lasmir_out
.ends
vdd vdd 0 {vdd}
xdut vdd 0 ref enable ibias dout0 lasmir_tdc
.end"""
NAMES = ["xseq", "xline", "xflop1", "xflop2", "xselect", "xbias", "xstage1", "xstage2"]


# SUPPLY SPLIT
def test_split_gives_every_instance_its_own_probed_supply():
    text, instances = block_current.split_supplies(TOP)
    assert instances["flops"] == ["xflop1", "xflop2"] and instances["bias"] == ["xbias"]
    lines = text.split("\n")
    assert any(line.startswith(".subckt lasmir_tdc_split VDD VSS") and line.endswith("vdd_xstage2") for line in lines)
    assert "xflop2 FBI T2 TB2 Q2 vdd_xflop2 VSS sa_flop" in lines
    assert "xbias IBIAS EN ENB IB1 vdd_xbias VSS bias" in lines
    for name in NAMES:
        assert f"vprobe_{name} vdd vdd_{name} 0" in lines
    call = next(line for line in lines if line.startswith("xdut"))
    assert call.endswith(" ".join(f"vdd_{name}" for name in NAMES) + " lasmir_tdc_split")
    body = text.split(".subckt lasmir_tdc_split")[1].split(".ends")[0].split("\n")[1:]
    assert not any(" VDD " in f" {line} " for line in body)


def test_split_refuses_a_device_outside_the_blocks():
    with pytest.raises(deck.DeckError, match="cextra"):
        block_current.split_supplies(TOP.replace(".ends", "cextra VDD VSS 1f\n.ends"))


def test_split_refuses_a_missing_block_or_top():
    with pytest.raises(deck.DeckError, match="bias"):
        block_current.split_supplies(TOP.replace("xbias IBIAS EN ENB IB1 VDD VSS bias\n", ""))
    with pytest.raises(deck.DeckError, match="xdut"):
        block_current.split_supplies(TOP.replace("xdut", "xother"))
    with pytest.raises(deck.DeckError, match="lasmir_tdc"):
        block_current.split_supplies(TOP.replace(".subckt lasmir_tdc", ".subckt other"))


def test_lines_go_ahead_of_end():
    assert block_current.before_end("* t\nr1 a 0 1\n.end\n", [".tran 1n 2n"]).endswith("r1 a 0 1\n.tran 1n 2n\n.end")
    with pytest.raises(deck.DeckError):
        block_current.before_end("* t\nr1 a 0 1\n", [".tran 1n 2n"])


# BLOCK CURRENTS FROM THE LOG
INSTANCES = {"sequencer": ["xseq"], "delay_line": ["xline"], "flops": ["xflop1", "xflop2"], "edge_select": ["xselect"],
             "bias": ["xbias"], "stage1": ["xstage1"], "stage2": ["xstage2"]}
CURRENTS = {"xseq": 1e-6, "xline": 2e-6, "xflop1": 0.5e-6, "xflop2": 0.25e-6, "xselect": 3e-6, "xbias": 4e-6,
            "xstage1": 5e-6, "xstage2": 6e-6}


def _log(currents, total):
    lines = [f"idd_total           =  {-total:.6e} from=  5.37800e-08 to=  2.00120e-07"]
    lines += [f"idd_{name:<15s}=  {value:.6e} from=  5.37800e-08 to=  2.00120e-07" for name, value in currents.items()]
    return "\n".join(lines)


def test_block_currents_known_answer():
    total, blocks = block_current.block_currents(_log(CURRENTS, 21.75e-6), INSTANCES)
    assert total == pytest.approx(21.75e-6)
    assert blocks["flops"] == pytest.approx(0.75e-6)
    assert blocks["bias"] == pytest.approx(4e-6) and blocks["stage2"] == pytest.approx(6e-6)


def test_block_currents_must_add_up_to_the_supply():
    with pytest.raises(measure.MeasureError, match="blocks draw"):
        block_current.block_currents(_log(CURRENTS, 2 * 21.75e-6), INSTANCES)
    with pytest.raises(measure.MeasureError, match="blocks draw"):
        block_current.block_currents(_log(CURRENTS, -21.75e-6), INSTANCES)


def test_block_currents_refuse_missing_or_garbled_measures():
    missing = {name: value for name, value in CURRENTS.items() if name != "xflop2"}
    with pytest.raises(measure.MeasureError):
        block_current.block_currents(_log(missing, 21.5e-6), INSTANCES)
    garbled = _log(CURRENTS, 21.75e-6).replace("idd_xline          =  2.000000e-06", "idd_xline          =  failed")
    assert "failed" in garbled
    with pytest.raises(measure.MeasureError):
        block_current.block_currents(garbled, INSTANCES)
    with pytest.raises(measure.MeasureError, match="stage2"):
        block_current.block_currents(_log(CURRENTS, 21.75e-6), {**INSTANCES, "stage2": []})


def test_bench_refuses_an_unknown_corner_before_simulating(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/block_current.py"), "powerdown", "--corner", "nokit",
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "unknown corner 'nokit'" in result.stderr
    assert not any(tmp_path.iterdir())


# MODE OVER THE AVERAGE
def _levels(en_min, en_max, hold_min, hold_max):
    return "\n".join(f"{name} = {value:.4e}" for name, value in
                     (("en_min", en_min), ("en_max", en_max), ("hold_min", hold_min), ("hold_max", hold_max)))


def test_state_holds_in_each_mode():
    block_current.check_state(_levels(1.79, 1.81, 0.0, 0.01), True, 1.8)
    block_current.check_state(_levels(0.0, 0.01, 1.79, 1.8), False, 1.8)


def test_state_refuses_hold_or_enable_in_the_wrong_level():
    with pytest.raises(measure.MeasureError, match="did not run"):
        block_current.check_state(_levels(1.79, 1.81, 0.0, 1.8), True, 1.8)
    with pytest.raises(measure.MeasureError, match="did not run"):
        block_current.check_state(_levels(0.0, 1.8, 0.0, 0.01), True, 1.8)
    with pytest.raises(measure.MeasureError, match="powered down"):
        block_current.check_state(_levels(0.0, 1.8, 1.79, 1.8), False, 1.8)
    with pytest.raises(measure.MeasureError, match="powered down"):
        block_current.check_state(_levels(0.0, 0.01, 0.0, 1.8), False, 1.8)
    with pytest.raises(measure.MeasureError):
        block_current.check_state(_levels(1.79, 1.81, 0.0, 0.01).replace("hold_max", "hold_top"), True, 1.8)


# OUTPUT PATH IN PLACE OF ITS CO-SIMULATION
CELLS = ".subckt lasmir_out_cells a b\n.ends"
PORTS = [node for node, _ in output_path_spice.INPUTS + output_path_spice.OUTPUTS]


def _converter_top():
    return deck.inline(ROOT / "spice/lasmir_tdc.sp")


def test_cells_take_the_place_of_the_cosimulation():
    text = block_current.cells_for_cosim(_converter_top(), CELLS)
    assert text.index(CELLS) < text.index(".subckt lasmir_tdc ")
    lines = text.split("\n")
    assert f"xout {' '.join(PORTS)} VDD VSS lasmir_out_cells" in lines
    xspice = [line for line in lines if re.match(r"(?i)\s*(a\S*\s+\[|\.model\s+lasmir_)", line)]
    assert len(xspice) == 2 and xspice[0].startswith(".model lasmir_adc adc_bridge")
    assert xspice[1].startswith(f"aoutin [{' '.join(PORTS[:24])}] [") and xspice[1].endswith("] lasmir_adc")
    _, instances = block_current.split_supplies(text + "\nxdut vdd 0 lasmir_tdc\n.end", block_current.CELL_BLOCKS)
    assert instances["output_path"] == ["xout"]


def test_cells_are_a_block_of_their_own():
    top = TOP.replace("aout [q1d] [dout0d] lasmir_out", "xout OCLK EN Q1 DOUT0 VDD VSS lasmir_out_cells")
    text, instances = block_current.split_supplies(top, block_current.CELL_BLOCKS)
    assert instances["output_path"] == ["xout"]
    assert "xout OCLK EN Q1 DOUT0 vdd_xout VSS lasmir_out_cells" in text.split("\n")
    with pytest.raises(deck.DeckError, match="xout takes VDD but belongs to no block"):
        block_current.split_supplies(top)
    total, blocks = block_current.block_currents(_log({**CURRENTS, "xout": 1.5e-6}, 23.25e-6),
                                                 {**INSTANCES, "output_path": ["xout"]}, block_current.CELL_BLOCKS)
    assert total == pytest.approx(23.25e-6) and blocks["output_path"] == pytest.approx(1.5e-6)
    with pytest.raises(measure.MeasureError, match="output_path"):
        block_current.block_currents(_log(CURRENTS, 21.75e-6), INSTANCES, block_current.CELL_BLOCKS)


@pytest.mark.parametrize("old, new, message", [
    ("Q2 Q1] [", "Q1 Q2] [", "not the subcircuit's ports"),
    ("[VALID DOUT5", "[DOUT5 VALID", "not the subcircuit's ports"),
    ("[oclkd end holdd", "[oclkd holdd end", "do not meet"),
    ("] lasmir_dac", "] lasmir_adc", "not the only instance"),
    ("aoutdrv ", "* aoutdrv ", "found \\['adc_bridge', 'd_cosim'\\]"),
    (".model lasmir_out d_cosim", ".model lasmir_out other", "not the only instance"),
])
def test_cosimulation_that_does_not_fit_the_cells_fails(old, new, message):
    top = _converter_top()
    assert old in top
    with pytest.raises(deck.DeckError, match=message):
        block_current.cells_for_cosim(top.replace(old, new, 1), CELLS)


def test_subcircuit_ports_are_the_cosimulation_wrapper_bits():
    """The RTL bit behind each node: the node's place in the bridge (most significant bit first)
    and the wrapper's assignment of that vector bit."""
    top = _converter_top()
    inputs = re.search(r"(?m)^aoutin \[([^\]]*)\]", top)[1].split()
    outputs = re.search(r"(?m)^aoutdrv \[[^\]]*\] \[([^\]]*)\]", top)[1].split()
    wrapper = (ROOT / "benches/cosim/lasmir_out_cosim.sv").read_text()
    bits = {}
    for port, vector, high, low in re.findall(r"\.(\w+)\s*\((pins_in|pins_out)\[(\d+)(?::(\d+))?\]\)", wrapper):
        for offset, index in enumerate(range(int(high), int(low or high) - 1, -1)):
            width = int(high) - int(low or high)
            bits[(vector, index)] = port if not low else f"{port}[{width - offset}]"
    expected = [(node, bits[("pins_in", len(inputs) - 1 - place)]) for place, node in enumerate(inputs)]
    expected += [(node, bits[("pins_out", len(outputs) - 1 - place)]) for place, node in enumerate(outputs)]
    assert output_path_spice.INPUTS + output_path_spice.OUTPUTS == expected


# GATE NETLIST TO SPICE
KIT = """* kit
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
R0 Q VGND sky130_fd_pr__res_generic_po w=480000u l=45000u
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__wide A0 A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 A13 A14 A15 A16 A17 A18 A19 A20 A21 A22 A23
+ VGND VNB VPB VPWR Y0 Y1 Y2 Y3 Y4 Y5 Y6
.ends
"""
BIT_OF = {rtl: 10 + index for index, (_, rtl) in enumerate(output_path_spice.INPUTS + output_path_spice.OUTPUTS)}


def _module(extra_cells=None):
    ports = {}
    for rtl, bit in BIT_OF.items():
        name = rtl.split("[")[0]
        direction = "output" if name in ("dout", "valid") else "input"
        ports.setdefault(name, {"direction": direction, "bits": []})["bits"].append((rtl, bit))
    ports = {name: {"direction": data["direction"], "bits": [bit for _, bit in sorted(
        data["bits"], key=lambda item: int(item[0].split("[")[1][:-1]) if "[" in item[0] else 0)]}
        for name, data in ports.items()}
    inputs = [BIT_OF[rtl] for _, rtl in output_path_spice.INPUTS]
    outputs = [BIT_OF[rtl] for _, rtl in output_path_spice.OUTPUTS]
    wide = {f"A{index}": [bit] for index, bit in enumerate(inputs[:23] + [100])}
    wide.update({f"Y{index}": [bit] for index, bit in enumerate(outputs)})
    cells = {
        "$wide": {"type": "sky130_fd_sc_hd__wide", "connections": wide,
                  "port_directions": {f"Y{index}": "output" for index in range(7)}},
        "$flop": {"type": "sky130_fd_sc_hd__dfrtp_1", "port_directions": {"Q": "output"},
                  "connections": {"CLK": [BIT_OF["clk"]], "D": [BIT_OF["therm[0]"]], "RESET_B": [BIT_OF["enable"]],
                                  "Q": [100]}},
        "$inv": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                 "connections": {"A": [100]}},
    }
    cells.update(extra_cells or {})
    netnames = {"therm_q": {"hide_name": 0, "bits": [100, 101]}, "$auto$1": {"hide_name": 1, "bits": [102]}}
    return {"ports": ports, "cells": cells, "netnames": netnames}


def _subcircuit(module):
    kit = output_path_spice.cell_subcircuits(re.sub(r"\n\+", " ", KIT))
    return output_path_spice.spice_subcircuit(module, kit).split("\n")


def test_gate_netlist_becomes_a_subcircuit_with_the_cosimulated_ports():
    lines = _subcircuit(_module())
    assert lines[0] == f".subckt lasmir_out_cells {' '.join(PORTS)} VDD VSS"
    assert "x0 OCLK Q1 EN VSS VSS VDD VDD therm_q_0 sky130_fd_sc_hd__dfrtp_1" in lines
    assert "x1 therm_q_0 VSS VSS VDD VDD open_1_Y sky130_fd_sc_hd__inv_1" in lines
    assert any(line.startswith("x2 OCLK EN HOLD D2 SEL10 ") and " Q2 therm_q_0 VSS VSS VDD VDD VALID DOUT5 " in line
               for line in lines)


def test_wire_loads_follow_the_pins_on_each_net():
    lines = _subcircuit(_module({"$inv": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
                                          "connections": {"A": [100], "Y": [102]}}}))
    loads = {line.split()[1]: line.split()[3] for line in lines if line.startswith("cw")}
    assert loads["therm_q_0"] == "1.8f"          # flop, wide cell and inverter
    assert loads["OCLK"] == "1.8f" and loads["Q1"] == "1.2f"
    assert loads["Q2"] == "1.2f" and loads["SEL7"] == "1.2f"
    assert loads["n102"] == "1f"                 # a driver alone, held at the least load


def test_kit_transistors_get_junction_areas_and_other_devices_stay():
    lines = _subcircuit(_module())
    assert "X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u ad=0.1218 as=0.1218 pd=1.42 ps=1.42" in lines
    assert "X1 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58" in lines
    assert "R0 Q VGND sky130_fd_pr__res_generic_po w=480000u l=45000u" in lines
    assert lines.count(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y") == 1


@pytest.mark.parametrize("change, message", [
    ({"$new": {"type": "sky130_fd_sc_hd__nokit_1", "connections": {}}}, "kit's cell netlist lacks"),
    ({"$inv": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
               "connections": {"A": ["0"]}}}, "tied to \\['0'\\]"),
    ({"$inv": {"type": "sky130_fd_sc_hd__inv_1", "port_directions": {"A": "input", "Y": "output"},
               "connections": {"Y": [100]}}}, "input A of \\$inv is left open"),
    ({"$inv": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [100], "B": [101]}}}, "does not have"),
])
def test_gate_netlist_that_does_not_map_fails(change, message):
    with pytest.raises(output_path_spice.NetlistError, match=message):
        _subcircuit(_module(change))


def test_port_left_unconnected_or_missing_fails():
    module = _module()
    module["cells"]["$wide"]["connections"].pop("Y6")
    with pytest.raises(output_path_spice.NetlistError, match="leaves DOUT0 unconnected"):
        _subcircuit(module)
    module = _module()
    module["ports"]["extra"] = {"direction": "input", "bits": [200]}
    with pytest.raises(output_path_spice.NetlistError, match="not the output path's"):
        _subcircuit(module)


@pytest.mark.parametrize("text, value", [("420000u", 0.42), ("1e+06u", 1.0), ("0.15", 0.15), ("2meg", 2e6)])
def test_spice_numbers(text, value):
    assert output_path_spice.spice_number(text) == pytest.approx(value)


def test_synthesized_output_path_maps_onto_the_kit(tmp_path):
    path = output_path_spice.generate(tmp_path)
    lines = path.read_text().split("\n")
    subckt = lines[lines.index(next(line for line in lines if line.startswith(".subckt lasmir_out_cells"))):]
    top = subckt[:subckt.index(".ends")]
    assert top[0].split()[2:] == PORTS + ["VDD", "VSS"]
    instances = [line.split() for line in top if line.startswith("x")]
    flops = [words for words in instances if words[-1].startswith("sky130_fd_sc_hd__df")]
    assert len(flops) == 45
    assert all(words[1] == "OCLK" and words[3] == "EN" for words in flops)
    # each sampler bit and D1 select lands on the capture flop of its own name
    for node, rtl in output_path_spice.INPUTS[4:]:
        name, index = rtl[:-1].split("[")
        register = f"{name}_q_{index}"
        assert any(words[2] == node and words[-2] == register for words in flops), (node, register)
    defined = {line.split()[1] for line in lines if line.startswith(".subckt ")}
    assert {words[-1] for words in instances} <= defined
    netlist = json.loads((tmp_path / "lasmir_out.json").read_text())
    assert len(instances) == len(netlist["modules"]["lasmir_out"]["cells"])
