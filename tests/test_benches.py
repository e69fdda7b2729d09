import pathlib
import subprocess
import sys

import numpy as np
import pytest

from lasmir import deck, measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import comparator  # noqa: E402
import wakeup  # noqa: E402


# OPERATING POINT
@pytest.mark.parametrize("corner, vdd, temp", [("tt", 1.62, -40), ("ss", 1.98, 125), ("ff", 1.8, 27)])
def test_point_inside_the_specification(corner, vdd, temp):
    deck.check_point(corner, vdd, temp)


@pytest.mark.parametrize("corner, vdd, temp", [("nokit", 1.8, 27), ("tt", 1.61, 27), ("tt", 1.99, 27),
                                               ("tt", 1.8, -41), ("tt", 1.8, 126)])
def test_point_outside_is_refused(corner, vdd, temp):
    with pytest.raises(deck.DeckError):
        deck.check_point(corner, vdd, temp)


def test_make_sim_refuses_before_simulating(tmp_path):
    result = subprocess.run([sys.executable, "-m", "lasmir.sim", "--corner", "nokit"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "unknown corner 'nokit'" in result.stderr


def test_transfer_refuses_a_window_inside_the_latency(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/transfer.py"), "--window-start", "2",
                             "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and "pipeline latency" in result.stderr
    assert not any(tmp_path.iterdir())


def test_inline_reads_includes_and_root(tmp_path):
    (tmp_path / "child.sp").write_text("r1 a b 1k\n")
    (tmp_path / "top.sp").write_text("* top\n.include child.sp\nv1 a 0 $ROOT\n")
    text = deck.inline(tmp_path / "top.sp")
    assert "r1 a b 1k" in text and str(deck.ROOT) in text and ".include" not in text
    with pytest.raises(deck.DeckError):
        deck.inline(tmp_path / "missing.sp")


# WAKE-UP RECORD
def _write_wake_record(path, settle, valid_time, vdd=1.8):
    time = np.arange(0, 1.3e-6, 0.1e-9)
    cycle = np.floor((time - wakeup.TSTART + 0.5e-9) / wakeup.TREF)
    v1 = np.where(cycle < settle, 0.5, 0.9)
    columns = [time, np.where(time > wakeup.TENABLE, vdd, 0.0), time, np.where(time > valid_time, vdd, 0.0),
               time, v1, time, np.full(time.size, 0.9), time, np.full(time.size, 0.9)]
    np.savetxt(path, np.column_stack(columns))


def test_wakeup_record_gives_the_later_event(tmp_path):
    path = tmp_path / "wakeup.txt"
    _write_wake_record(path, settle=20, valid_time=300e-9)
    figure, v1, _ = wakeup.wake_ns(path, 1.8)
    assert v1[0] == pytest.approx(-0.4) and v1[-1] == pytest.approx(0.0)
    assert figure == pytest.approx((wakeup.TSTART + 20 * wakeup.TREF - 0.5e-9 - wakeup.TENABLE - 50e-12) * 1e9, abs=0.1)
    _write_wake_record(path, settle=5, valid_time=600e-9)
    figure, _, _ = wakeup.wake_ns(path, 1.8)
    assert figure == pytest.approx(590, abs=0.2)


def test_wakeup_record_garbled_fails(tmp_path):
    path = tmp_path / "wakeup.txt"
    path.write_text("0 1 2\n3 4 5\n")
    with pytest.raises(measure.MeasureError):
        wakeup.wake_ns(path, 1.8)


def test_wakeup_record_spans_the_limit():
    end = wakeup.transfer.TSTART + wakeup.record_cycles() * wakeup.TREF
    assert end >= wakeup.TENABLE + 1e-6 + wakeup.TAIL * wakeup.TREF


# TRANSFER SCHEDULING
def test_wait_until_loaded_returns_when_the_run_ends():
    sys.path.insert(0, str(ROOT / "benches"))
    import transfer
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    transfer.wait_until_loaded(process, polls=30)
    assert process.poll() is not None
    assert 0 < transfer.deck.available_gb() < 4096


# COMPARATOR BENCH
def test_comparator_staircase_spans_both_references():
    levels = comparator.staircase(1.8)
    assert levels[0] == pytest.approx(0.864 - 0.075)
    assert 0.936 + 0.075 - 3e-3 < levels[-1] <= 0.936 + 0.075 + 1e-9
    assert np.diff(levels) == pytest.approx(np.full(levels.size - 1, 3e-3))


def test_comparator_settle_levels_follow_the_other_side():
    steps = 0.85 + 3e-3 * np.arange(40)
    brackets = {"l": (3, 4), "m": (16, 17), "h": (29, 30)}
    levels, measured = comparator.settle_levels(steps, brackets)
    assert [(name, side) for name, side, _, _ in measured] == [
        ("l", "below"), ("l", "above"), ("m", "below"), ("m", "above"), ("h", "below"), ("h", "above")]
    for name, side, k, step in measured:
        below, above = brackets[name]
        assert step == (below if side == "below" else above)
        assert levels[k] == steps[step]
        assert levels[k - 1] == steps[above if side == "below" else below]
    assert levels.size == 12