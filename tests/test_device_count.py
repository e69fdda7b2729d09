import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import device_count  # noqa: E402
import pytest  # noqa: E402

CELL = """.subckt inv A Y VDD VSS
XM1 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1
XM2 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
.ends
"""
TOP = CELL + """.subckt top A Y VDD VSS
X1 A B VDD VSS inv
X2 B Y VDD VSS inv m=3
.ends
"""


def test_repeated_subcircuit_counts_once(tmp_path):
    (tmp_path / "a.spice").write_text(CELL)
    (tmp_path / "b.spice").write_text(TOP)
    table = device_count.subcircuits([tmp_path / "a.spice", tmp_path / "b.spice"])
    assert device_count.count("inv", table) == 2
    assert device_count.count("top", table) == 8


def test_unknown_cell_fails(tmp_path):
    (tmp_path / "a.spice").write_text(CELL)
    table = device_count.subcircuits([tmp_path / "a.spice"])
    with pytest.raises(KeyError):
        device_count.count("missing", table)
