import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402

BENCH = (CASES / "logic_bench.log").read_text()            # clean output path, 11,557 checks
LAG_ONE = (CASES / "logic_bench_lag_one.log").read_text()  # LAG of 1, 1,704 failures
RESET = (CASES / "logic_reset.log").read_text()            # three cases of 44 samples


def _logic(text):
    return logic.read_counts(text, logic.LOGIC_CASES, ("checks", "failures"))


def _reset(text):
    return logic.read_counts(text, logic.RESET_CASES, ("samples", "unknown"))


# KNOWN OUTPUTS
def test_clean_bench_reads_no_failure():
    counts = _logic(BENCH)
    assert counts["ramp"] == (1601, 0)
    assert counts["bubble_lmh_101"] == (33, 0)
    assert sum(checked for checked, _ in counts.values()) == 11557
    assert logic.misses(counts) == 0


def test_lag_one_reads_its_failures():
    counts = _logic(LAG_ONE)
    assert counts["random_intervals"] == (400, 380)
    assert counts["bubble_lmh_010"] == (33, 3)
    assert counts["valid_timing"] == (3863, 0)
    assert logic.misses(counts) == 1704


def test_reset_reads_unknown_bits():
    assert _reset(RESET)["short_low"] == (44, 0)
    assert logic.misses(_reset(RESET)) == 0
    text = RESET.replace("case held_low samples = 44 unknown = 0", "case held_low samples = 44 unknown = 7")
    text = text.replace("total samples = 132 unknown = 0", "total samples = 132 unknown = 7")
    assert _reset(text)["held_low"] == (44, 7)
    assert logic.misses(_reset(text)) == 7


def test_case_that_checked_nothing_counts_as_a_failure():
    text = BENCH.replace("case enable_low checks = 16", "case enable_low checks = 0")
    text = text.replace("total checks = 11557", "total checks = 11541")
    assert logic.misses(_logic(text)) == 1


# MISSING OR GARBLED OUTPUT
def test_missing_case_fails():
    text = BENCH.replace("case bubble_lmh_011 checks = 33 failures = 0\n", "")
    with pytest.raises(logic.BenchError, match="bubble_lmh_011"):
        _logic(text)


def test_garbled_count_fails():
    with pytest.raises(logic.BenchError, match="unreadable"):
        _logic(BENCH.replace("case sine checks = 998 failures = 0", "case sine checks = 998 failures = x"))


def test_run_that_did_not_finish_fails():
    with pytest.raises(logic.BenchError, match="no total"):
        _logic(BENCH[:BENCH.index("total ")])


def test_total_that_disagrees_fails():
    with pytest.raises(logic.BenchError, match="not the sum"):
        _logic(LAG_ONE.replace("failures = 1704", "failures = 0"))


def test_repeated_case_fails():
    with pytest.raises(logic.BenchError, match="twice"):
        _reset(RESET + "case short_low samples = 44 unknown = 0\n")


def test_empty_output_fails():
    with pytest.raises(logic.BenchError):
        _logic("")


# DRIVER
def test_failed_compile_fails(tmp_path, monkeypatch):
    monkeypatch.setitem(logic.BENCHES, "logic", dict(logic.BENCHES["logic"], source=tmp_path / "nobench.sv"))
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run_bench("logic", tmp_path)


def test_garbled_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    outputs = {"logic": BENCH.replace("failures = 0\ntotal", "failures = ?\ntotal"), "reset": RESET}
    monkeypatch.setattr(logic, "run_bench", lambda name, out: outputs[name])
    monkeypatch.setattr(sys, "argv", ["logic.py", "--out", str(tmp_path)])
    assert logic.main() == 1
    lines = capsys.readouterr().out.splitlines()
    assert not any(line.startswith("failures") for line in lines)
    assert "unknown_outputs = 0" in lines
