import pathlib
import subprocess
import sys

import pytest

from lasmir import deck, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import block_current  # noqa: E402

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
