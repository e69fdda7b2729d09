"""Shared deck runs: one run for every bench that needs the same deck at one corner."""
import pytest

from lasmir import deck

# a divider whose output the log prints: 1 V over 1k and 3k gives 0.75 V
DIVIDER = """* divider
.include {include}
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
op
print v(out)
.endc
.end
"""


def divider(tmp_path, name, content="* nothing\n"):
    include = tmp_path / name
    include.write_text(content)
    return DIVIDER.format(include=include)


def test_key_follows_included_content_not_its_path(tmp_path):
    first = deck.deck_key(divider(tmp_path, "a.spice"))
    assert deck.deck_key(divider(tmp_path, "b.spice")) == first
    assert deck.deck_key(divider(tmp_path, "c.spice", "* another\n")) == first      # comments only
    assert deck.deck_key(divider(tmp_path, "d.spice", "r9 a 0 1k\n")) != first
    assert deck.deck_key(divider(tmp_path, "a.spice").replace("3k", "1k")) != first


def test_missing_include_fails(tmp_path):
    text = divider(tmp_path, "a.spice")
    (tmp_path / "a.spice").unlink()
    with pytest.raises(deck.DeckError, match="missing SPICE include"):
        deck.deck_key(text)


def test_second_claim_waits_and_done_run_is_copied(tmp_path):
    shared = tmp_path / "shared"
    first = deck.SharedRun(divider(tmp_path, "a.spice"), shared)
    second = deck.SharedRun(divider(tmp_path, "b.spice"), shared)
    assert first.claim()
    assert not second.claim()          # the first holds it
    first.finish(first.start())
    assert second.done() and not second.claim()
    log = second.copy_to(tmp_path / "bench")
    assert "v(out) = 7.5" in log
    assert (tmp_path / "bench/run.sp").is_file()


def test_failed_run_is_left_for_the_next_claim(tmp_path):
    shared = tmp_path / "shared"
    broken = divider(tmp_path, "a.spice").replace("r2 out 0 3k", "r2 out 0 3k\n.tran nonsense")
    run = deck.SharedRun(broken, shared)
    assert run.claim()
    with pytest.raises(deck.DeckError):
        run.finish(run.start())
    assert not run.done()
    again = deck.SharedRun(broken, shared)
    assert again.claim()
    again.release()
    with pytest.raises(deck.DeckError, match="not done"):
        again.copy_to(tmp_path / "bench")


def test_start_without_claim_fails(tmp_path):
    with pytest.raises(deck.DeckError, match="without its claim"):
        deck.SharedRun(divider(tmp_path, "a.spice"), tmp_path / "shared").start()


def test_block_runs_end_once_stopped(tmp_path, monkeypatch):
    import threading

    from lasmir import model
    from lasmir.measure import MeasureError

    bench = tmp_path / "divider.sp"
    bench.write_text(divider(tmp_path, "a.spice"))
    monkeypatch.setattr(model, "BLOCKS", {"divider": str(bench)})
    stop = threading.Event()
    stop.set()
    with pytest.raises(MeasureError, match="stopped"):
        model.run_blocks("tt", 1.8, 27, tmp_path / "out", shared=tmp_path / "shared", stop=stop)
    assert not (tmp_path / "shared").exists() or not list((tmp_path / "shared").glob("*/done"))
