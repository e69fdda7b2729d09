import pathlib
import sys

import numpy as np
import pytest

from lasmir import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import gain_post  # noqa: E402

VDD = 1.8
TREF = 24.39e-9
TSTART = 5e-9
TAP = 100e-12
UNIT = 0.02
RESIDUALS = "HLLHLHLHHL"
DECISIONS = [1, 0, 1, 0, 2, 1, 0, 0, 2, 1]


# SYNTHETIC RECORD
def _edge(points, at, low, high, width=40e-12):
    points += [(at - width / 2, low), (at + width / 2, high)]


def _record(one_tap=UNIT, unit=UNIT, offset=0.3, residuals=RESIDUALS, decisions=DECISIONS, k8=None, selects=None):
    """Waveforms of the bench with a known one-tap step and unit; V1 moves at 10 ns into each cycle."""
    count = len(residuals)
    time = np.arange(0, TSTART + count * TREF + 2e-9, 5e-12)
    waves = {name: [(0.0, 0.0)] for name in gain_post.SIGNALS}
    waves["tb8"] = [(0.0, VDD)]
    waves["tb9"] = [(0.0, VDD)]
    waves["v1f"] = [(0.0, VDD / 2 + 3e-3)]
    level, v1 = VDD / 2, [(0.0, VDD / 2)]
    for n in range(count + 1):
        start = TSTART + n * TREF
        _edge(waves["refs"], start, 0, VDD)
        _edge(waves["refs"], start + TREF / 2, VDD, 0)
        if n == count:
            break
        residual = 0.1 if residuals[n] == "L" else 0.9
        for leg, at in ((8, start + 1e-9), (9, start + 1e-9 + TAP)):
            _edge(waves[f"t{leg}"], at, 0, VDD)
            _edge(waves[f"tb{leg}"], at, VDD, 0)
            _edge(waves[f"t{leg}"], at + 10e-9, VDD, 0)
            _edge(waves[f"tb{leg}"], at + 10e-9, 0, VDD)
        fbi = start + 1e-9 + residual * TAP
        _edge(waves["fbs"], fbi - 250e-12, 0, VDD)
        _edge(waves["fbi"], fbi, 0, VDD)
        _edge(waves["fbs"], fbi - 250e-12 + TREF / 2, VDD, 0)
        _edge(waves["fbi"], fbi + TREF / 2, VDD, 0)
        good = k8 is None or k8[n]
        _edge(waves["q8"], fbi + 0.3e-9, 0, VDD if good else 0)
        _edge(waves["qb9"], fbi + 0.3e-9, 0, VDD)
        _edge(waves["q8"], start + 19e-9, VDD if good else 0, 0)
        _edge(waves["qb9"], start + 19e-9, VDD, 0)
        hot = selects[n] if selects else [int(leg - 8 == decisions[n]) for leg in (7, 8, 9, 10)]
        for leg, bit in zip((7, 8, 9, 10), hot):
            _edge(waves[f"sel{leg}"], start + 7.2e-9, 0, VDD * bit)
            _edge(waves[f"sel{leg}"], start + 24e-9, VDD * bit, 0)
        step = offset * unit + residual * one_tap - decisions[n] * unit
        v1 += [(start + 10e-9, level), (start + 10.5e-9, level + step)]
        level += step
    waves["v1"] = v1
    record = {"time": time}
    for name, points in waves.items():
        stamps, values = zip(*sorted(points))
        record[name] = np.interp(time, stamps, values)
    return record


def _probes(record):
    first = gain_post.cycles(record, VDD)[0]
    return {"probe_ref": 0.0, "probe_t8": 1e-9, "probe_t9": 1e-9 + TAP, "probe_fbs": 0.0,
            "probe_fbi": first["buffer"], "probe_v1f": record["v1f"][0]}


# KNOWN ANSWERS
def test_equal_steps_read_zero():
    error, one_tap, unit, _ = gain_post.gain_figures(gain_post.cycles(_record(), VDD))
    assert error == pytest.approx(0.0, abs=1e-6)
    assert one_tap == pytest.approx(UNIT, rel=1e-6) and unit == pytest.approx(UNIT, rel=1e-6)


@pytest.mark.parametrize("one_tap, unit, expected", [(1.01 * UNIT, UNIT, 1.0), (UNIT, 1.02 * UNIT, 100 * (1 / 1.02 - 1)),
                                                     (0.5 * UNIT, UNIT, -50.0), (2 * UNIT, UNIT, 100.0)])
def test_error_is_signed_residual_over_unit(one_tap, unit, expected):
    error, _, _, _ = gain_post.gain_figures(gain_post.cycles(_record(one_tap=one_tap, unit=unit), VDD))
    assert error == pytest.approx(expected, abs=1e-4)


def test_offset_does_not_enter():
    error, _, _, _ = gain_post.gain_figures(gain_post.cycles(_record(one_tap=1.03 * UNIT, offset=0.7), VDD))
    assert error == pytest.approx(3.0, abs=1e-4)


@pytest.mark.parametrize("offset", [0.7, 0.15, -0.2])
def test_offset_reads_back_in_units(offset):
    *_, read = gain_post.gain_figures(gain_post.cycles(_record(unit=1.02 * UNIT, offset=offset), VDD))
    assert read == pytest.approx(offset, abs=1e-4)


def test_cycles_read_residual_and_decision():
    rows = gain_post.cycles(_record(), VDD)
    assert len(rows) == len(RESIDUALS)
    assert [row["d1"] for row in rows] == DECISIONS
    assert [row["residual"] for row in rows] == pytest.approx([0.1 if r == "L" else 0.9 for r in RESIDUALS], abs=1e-6)
    assert rows[0]["tap"] == pytest.approx(TAP, rel=1e-6)


# REFUSALS
def test_cycle_off_k8_fails():
    k8 = [True] * len(RESIDUALS)
    k8[4] = False
    with pytest.raises(measure.MeasureError, match="k = 8"):
        gain_post.cycles(_record(k8=k8), VDD)


def test_selects_not_one_hot_fail():
    selects = [[int(leg - 8 == d) for leg in (7, 8, 9, 10)] for d in DECISIONS]
    selects[2] = [0, 1, 1, 0]
    with pytest.raises(measure.MeasureError, match="one-hot"):
        gain_post.cycles(_record(selects=selects), VDD)


def test_too_few_events_fail():
    with pytest.raises(measure.MeasureError, match="need"):
        gain_post.gain_figures(gain_post.cycles(_record(residuals="HLLH", decisions=[1, 0, 1, 0]), VDD))
    with pytest.raises(measure.MeasureError):
        gain_post.gain_figures([])


def test_pattern_that_cannot_separate_fails():
    decisions = [1 if r == "H" else 0 for r in RESIDUALS]
    with pytest.raises(measure.MeasureError, match="separate"):
        gain_post.gain_figures(gain_post.cycles(_record(decisions=decisions), VDD))


def test_redraw_at_reset_fails():
    record = _record()
    probes = _probes(record)
    first = gain_post.cycles(record, VDD)[0]
    assert gain_post.same_draw(probes, record, first) == pytest.approx((0.0, 0.0), abs=1e-15)
    for name, shift in (("probe_v1f", 20e-6), ("probe_v1f", -20e-6)):
        moved = dict(probes, **{name: probes[name] + shift})
        with pytest.raises(measure.MeasureError, match="drawn again"):
            gain_post.same_draw(moved, record, first)


def test_missing_probe_fails():
    text = "probe_ref = 5.03e-09\nprobe_t8 = 6.0e-09\nprobe_t9 = 6.1e-09\nprobe_fbs = 9.03e-09\nprobe_v1f = 0.9\n"
    with pytest.raises(measure.MeasureError, match="probe_fbi"):
        gain_post.read_probes(text)
    assert gain_post.read_probes(text + "probe_fbi          =  9.289027e-09\n")["probe_fbi"] == 9.289027e-09


# RECORD FILE
def _write(path, record, names):
    rows = np.column_stack([record[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    np.savetxt(path, rows, header=header, comments="")


def test_record_file_round_trip(tmp_path):
    record = _record()
    names = ["time", *gain_post.SIGNALS]
    _write(tmp_path / "gain_record.txt", record, names)
    read = gain_post.read_record(tmp_path / "gain_record.txt")
    assert np.allclose(read["v1"], record["v1"])


def test_record_missing_signal_or_garbled_fails(tmp_path):
    record = _record(residuals="HL", decisions=[1, 0])
    _write(tmp_path / "short.txt", record, ["time", *gain_post.SIGNALS[:-1]])
    with pytest.raises(measure.MeasureError, match="sel10"):
        gain_post.read_record(tmp_path / "short.txt")
    (tmp_path / "garbled.txt").write_text("time v(v1)\n0 0.9\n1e-9 nan?\n")
    with pytest.raises(measure.MeasureError):
        gain_post.read_record(tmp_path / "garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(measure.MeasureError):
        gain_post.read_record(tmp_path / "empty.txt")
