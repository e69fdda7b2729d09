"""Cell netlists for bench decks: signoff's netlist, and the project's for the cells it lacks."""
import pytest

from lasmir import deck


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project with three cell netlists and a drawn core from signoff."""
    cells = tmp_path / "build/xschem"
    cells.mkdir(parents=True)
    for name in ("bias", "stage1_core", "delay_unit"):
        (cells / f"{name}.spice").write_text(f".subckt {name} a b\nr1 a b 1k\n.ends\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("* stage1_core, extracted\n.SUBCKT stage1_core a b\nr1 a b 2k\n.ends\n")
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(drawn))
    return tmp_path


def included(text):
    return [line.split()[1] for line in text.split("\n")]


def test_signoff_netlist_alone_without_rest(project):
    assert included(deck.cell_includes()) == [str(project / "drawn.spice")]


def test_rest_takes_the_project_cells_that_signoff_lacks(project):
    paths = included(deck.cell_includes(rest=True))
    assert paths == [str(project / "build/xschem/bias.spice"), str(project / "build/xschem/delay_unit.spice"),
                     str(project / "drawn.spice")]


def test_rest_without_signoff_takes_every_project_cell(project, monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert len(included(deck.cell_includes(rest=True))) == 3


def test_missing_signoff_netlist_fails(project, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(project / "none.spice"))
    with pytest.raises(deck.DeckError, match="missing cell netlist"):
        deck.cell_includes(rest=True)


def test_no_project_netlists_fails(project):
    for path in (project / "build/xschem").iterdir():
        path.unlink()
    with pytest.raises(deck.DeckError, match="run make netlist"):
        deck.cell_includes(rest=True)
