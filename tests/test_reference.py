"""The converter report is read by command (coral.reference), never retyped: its decks parse,
with the text's faults mended and named; its figures are there; and every cell of the table
that comes from one of its decks has a hand-written CDL with the deck's device names, their
polarity and terminals.  Damaged copies show the comparison can fail."""
import pytest

from coral import cells, reference

DECK_CELLS = [c.name for c in cells.cells() if c.deck]
LABELS = ("LC.FIG3", "LC.FIG5", "LC.FIG7", "LC.FIG9", "LC.FIX")


def test_report_decks_parse_with_the_texts_faults_named():
    decks = reference.decks()
    assert tuple(decks) == LABELS
    for label, d in decks.items():
        assert d.devices and d.ports[2:] and set(d.supply_map().values()) == {"VDD", "VDDH", "VSS"}, label
        assert d.pulse()["per"] == pytest.approx(10e-9) and d.tran[1] == pytest.approx(50e-9), label
    # the mended ports: FIG5's merged header, FIG7's N0 for N1
    assert decks["LC.FIG5"].header_ports[0] == "N11N16" and decks["LC.FIG5"].ports[:2] == ["N11", "N16"]
    assert decks["LC.FIG7"].header_ports[0] == "N0" and decks["LC.FIG7"].input == "N1"
    assert all(not d.mended for k, d in decks.items() if k in ("LC.FIG3", "LC.FIG9"))


def test_report_figures_are_read_from_the_text():
    decks = reference.decks()
    assert decks["LC.FIG3"].figures == pytest.approx({"tr": 2.4164e-10, "tf": 3.9378e-10, "pwr": 2.0332e-4})
    assert {k: d.figures["pwr"] for k, d in decks.items()} == pytest.approx(
        {"LC.FIG3": 2.0332e-4, "LC.FIG5": 4.4557e-5, "LC.FIG7": 9.0648e-5, "LC.FIG9": 6.0111e-5,
         "LC.FIX": 4.3628e-5})
    assert reference.claimed_saving() == 0.20


@pytest.mark.parametrize("cell", DECK_CELLS)
def test_cdl_names_and_connects_the_devices_as_the_deck(cell):
    c = cells.get(cell)
    assert reference.compare_cdl(reference.deck(c.deck), c.cdl, cell) == []


def _damaged(tmp_path, cell, old, new):
    c = cells.get(cell)
    text = c.cdl.read_text()
    assert old in text, f"{old!r} not in {c.cdl}"
    tmp_path.mkdir()
    path = tmp_path / c.cdl.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_a_cdl_off_its_deck_fails(tmp_path):
    """One terminal moved, a device renamed, a polarity swapped: each is named."""
    d = reference.deck("LC.FIG5")
    cell = "coral_ls_up_fb_x1"
    moved = _damaged(tmp_path / "moved", cell, "MP31 N14 X N13", "MP31 N14 N13 N13")
    assert any(x.startswith("MP31: d g s b") for x in reference.compare_cdl(d, moved, cell))
    renamed = _damaged(tmp_path / "renamed", cell, "MN21 N17", "MN23 N17")
    assert {x.split(":")[0] for x in reference.compare_cdl(d, renamed, cell)} == {"MN21", "MN23"}
    flipped = _damaged(tmp_path / "flipped", cell, "MN22 X N17 VSS VSS sg13_hv_nmos", "MN22 X N17 VSS VSS sg13_hv_pmos")
    assert any(x.startswith("MN22: d g s b") for x in reference.compare_cdl(d, flipped, cell))


def test_a_report_without_decks_or_with_two_files_is_refused(tmp_path):
    (tmp_path / "a.txt").write_text("no decks here\n")
    with pytest.raises(reference.ReferenceError, match="no deck"):
        reference.decks(tmp_path / "a.txt")
    (tmp_path / "b.txt").write_text("")
    with pytest.raises(reference.ReferenceError, match="found 2"):
        reference.report_path(tmp_path)
