import importlib.util
import pathlib

import pytest

from lasmir.measure import MeasureError

SPEC = importlib.util.spec_from_file_location("datasheet", pathlib.Path(__file__).parent.parent / "scripts/datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def test_values_and_sources(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ndroop,ff,0.16,%,schematic\n"
                    "inband_error,ss,0.42,ps rms,schematic\nmodel_agreement,tt,0.08,LSB,extracted\n")
    rows = datasheet.read_values(path)
    assert [row["value"] for row in rows] == [0.16, 0.42, 0.08]
    assert [datasheet.source(row) for row in rows] == ["schematic", "model", "model against extracted"]
    table = datasheet.figure_table(rows, "run X")
    assert table[2] == "| droop | ff | 0.16 | % | schematic | run X |"


def test_missing_or_garbled_tables_fail(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ndroop,ff,0.16\n")
    with pytest.raises(MeasureError):
        datasheet.read_values(path)
    path.write_text("row,where,value,unit,netlist\ndroop,ff,high,%,schematic\n")
    with pytest.raises(MeasureError):
        datasheet.read_values(path)


def test_bench_log_prefers_the_command_log_and_fails_without_one(tmp_path):
    (tmp_path / "transfer/tt").mkdir(parents=True)
    (tmp_path / "transfer/tt/command.log").write_text("mean_code_1p5 = 3.0\n")
    (tmp_path / "droop/tt").mkdir(parents=True)
    (tmp_path / "droop/tt/run.log").write_text("droop_pct = 0.08\n")
    assert datasheet.bench_log(tmp_path, "transfer", "tt").name == "command.log"
    assert datasheet.bench_log(tmp_path, "droop", "tt").name == "run.log"
    with pytest.raises(MeasureError):
        datasheet.bench_log(tmp_path, "transfer", "ss")
