"""The unmet list holds the whole brief: UNMET.md's "Not built yet" part is what `make unmet`
(coral.unmet) writes from ../shared/spec/library.yaml and the project, every proof names a row
of the brief and a collected test, and each rule of what counts as built has a case just
inside it (built: no row) and just past it (a row), on copies of the brief, the proofs, the
cell table, the fault registry and the Liberty views."""
import dataclasses
import re
import shutil

import pytest
import yaml

from coral import cells, unmet
from coral.signoff import faults

from conftest import ROOT


@pytest.fixture(scope="module")
def collected():
    return unmet.collected_tests()


@pytest.fixture(scope="module")
def spec():
    return unmet.load_spec()


@pytest.fixture(scope="module")
def libs():
    return unmet.liberty_files()


@pytest.fixture(scope="module")
def hv_tie():
    return unmet.hv_tie_cells(cells.cells())


def _ids(rows, kind):
    return [r.id for r in rows if r.kind == kind]


def test_unmet_md_is_what_make_unmet_writes(collected):
    current = unmet.UNMET.read_text()
    want = unmet.render(current, unmet.project_rows(collected=collected))
    assert current == want, "UNMET.md is stale: run `make unmet` and commit it"


def test_every_proof_names_a_row_of_the_brief_and_a_collected_test(spec, collected):
    assert unmet.proof_problems(spec, unmet.load_proofs(), collected) == []


# --- rows and their proofs ---------------------------------------------------------------

def test_a_misspelled_row_id_fails(spec, collected):
    proofs = {"block_every_cel": "tests/test_block.py::test_block_through_orfs"}
    (problem,) = unmet.proof_problems(spec, proofs, collected)
    assert "'block_every_cel' is not a row of the brief" in problem


def test_a_proof_pointing_at_a_missing_test_fails_and_its_row_stays(spec, collected):
    missing = {"block_every_cell": "tests/test_block.py::test_block_through_orf"}   # one letter short
    (problem,) = unmet.proof_problems(spec, missing, collected)
    assert "test_block_through_orf'" in problem and "not a test pytest collects" in problem
    assert "block_every_cell" in _ids(unmet.use_case_rows(spec, missing, collected), "row")
    present = {"block_every_cell": "tests/test_block.py::test_block_through_orfs"}
    assert unmet.proof_problems(spec, present, collected) == []
    assert "block_every_cell" not in _ids(unmet.use_case_rows(spec, present, collected), "row")


def test_a_proof_without_parameters_stands_for_its_parametrisations(collected):
    assert unmet.is_collected("tests/test_cells.py::test_lvs", collected)
    assert not unmet.is_collected("tests/test_cells.py::test_lv", collected)     # a prefix is no test
    one = next(c for c in collected if c.startswith("tests/test_cells.py::test_lvs["))
    assert unmet.is_collected(one, collected)
    assert not unmet.is_collected(one[:-1] + "x]", collected)


# --- cells -------------------------------------------------------------------------------

def test_one_more_spec_cell_gives_one_more_row(spec, tmp_path):
    table = cells.cells()
    before = unmet.cell_rows(spec, table)
    bigger = dict(spec, cells=spec["cells"] + [{"name": "coral_ls_up_xc_x8", "kind": "LH", "use_case": 4,
                                                   "what": "drive x8"}])
    path = tmp_path / "library.yaml"
    path.write_text(yaml.safe_dump(bigger))
    after = unmet.cell_rows(unmet.load_spec(path), table)
    assert _ids(after, "cell") == _ids(before, "cell") + ["coral_ls_up_xc_x8"]


def test_a_cell_leaving_the_table_becomes_a_row(spec):
    table = cells.cells()
    gone = table[-1]
    assert gone.name not in _ids(unmet.cell_rows(spec, table), "cell")
    assert gone.name in _ids(unmet.cell_rows(spec, table[:-1]), "cell")


# --- faults ------------------------------------------------------------------------------

def _spec_fault(spec, fid):
    return next(f for f in spec["faults"] if f["id"] == fid)


def _registry(fid, **changes):
    reg = dict(faults.FAULTS)
    reg[fid] = dataclasses.replace(reg[fid], **changes)
    return reg


def test_a_fault_registered_with_other_steps_than_the_specs_stays_a_row(spec, hv_tie):
    table, f = cells.cells(), _spec_fault(spec, "pins_swapped")
    assert f["steps"] == ["lvs", "sim"]
    assert unmet.fault_gaps(f, table, faults.FAULTS, hv_tie) == []
    other = _registry("pins_swapped", caught_by=("lvs", "drc"))
    gaps = unmet.fault_gaps(f, table, other, hv_tie)
    assert gaps and "lack ['sim']" in gaps[0]
    more = _registry("pins_swapped", caught_by=("lvs", "sim", "drc"))      # the spec's steps among more
    assert unmet.fault_gaps(f, table, more, hv_tie) == []


def test_any_of_needs_one_of_its_steps_on_every_cell(spec, hv_tie):
    table, f = cells.cells(), _spec_fault(spec, "hv_tie_removed")
    assert unmet.fault_gaps(f, table, faults.FAULTS, hv_tie) == []
    # the tap's own steps (by_kind) hold neither lvs nor nwb1: a row for the tap alone
    other = _registry("hv_tie_removed", by_kind={cells.TAP: ("drc",)})
    gaps = unmet.fault_gaps(f, table, other, hv_tie)
    assert len(gaps) == 1 and cells.the_tap().name in gaps[0]


def test_a_fault_not_planted_on_one_of_its_cells_stays_a_row(spec, hv_tie):
    f = _spec_fault(spec, "vddh_on_rail")                   # cells: all
    table = cells.cells()
    assert unmet.fault_gaps(f, table, faults.FAULTS, hv_tie) == []
    first = table[0]
    stripped = [dataclasses.replace(first, faults=tuple(x for x in first.faults if x != "vddh_on_rail"))] + table[1:]
    (gap,) = unmet.fault_gaps(f, stripped, faults.FAULTS, hv_tie)
    assert f"not planted on {first.name}" in gap


def test_with_hv_tie_is_read_from_the_layouts(hv_tie):
    # the central set ties its 3.3 V NWell islands (the down-shifter's to VDD, the tap's to VDDH)
    assert set(cells.central()) <= hv_tie
    # a layout whose island ties are gone is no longer one of them
    _, cell = cells.module(cells.central()[0]).build()
    contacts = faults.hv_tie_contacts(cell)
    assert contacts
    for shape in contacts:
        cell.shapes(shape.layer).erase(shape)
    assert faults.hv_tie_contacts(cell) == []


def test_an_unknown_fault_and_a_cell_outside_the_table_stay_rows(spec, hv_tie):
    # the brief's fb_gate_cut, renamed and moved onto a cell no table holds
    f = dict(_spec_fault(spec, "fb_gate_cut"), id="nofault_cut", cells=["coral_nocell_x1"])
    gaps = unmet.fault_gaps(f, cells.cells(), faults.FAULTS, hv_tie)
    assert any("not in the fault registry" in g for g in gaps)
    assert any("coral_nocell_x1 is not in the cell table" in g for g in gaps)


# --- corners -----------------------------------------------------------------------------

def _corner(spec, name):
    return next(k for k in spec["corners"] if k["name"] == name)


def test_a_typ_file_at_27_c_is_not_the_specs_typ_at_25_c(spec, libs, tmp_path):
    table = cells.cells()
    typ = _corner(spec, "typ")
    rows = unmet.corner_rows(dict(spec, corners=[typ]), table, libs)
    assert _ids(rows, "corner") == ["typ"] and "27 C" in rows[0].why
    # the same file at 25 C is the spec's typ
    (src,) = [lib.path for lib in libs if lib.process == "tt"]
    text = src.read_text()
    text, n = re.subn(r"(temperature : )27;", r"\g<1>25;", text)
    assert n == 2                                          # nom_temperature and the operating conditions
    (tmp_path / src.name).write_text(text)
    assert unmet.corner_rows(dict(spec, corners=[typ]), table, unmet.liberty_files(tmp_path)) == []


def _lib(corner, names, **changes):
    k = dict(corner, **changes)
    return unmet.LibertyFile(ROOT / "views" / "x.lib", k["process"], k["vdd"], k["vddh"], k["temp"], frozenset(names))


def test_a_corner_needs_its_exact_conditions(spec):
    table = cells.cells()
    fast = _corner(spec, "fast")
    everything = [c.name for c in table]
    assert unmet.corner_rows(dict(spec, corners=[fast]), table, [_lib(fast, everything)]) == []
    for change in ({"vddh": 3.59}, {"vdd": 1.33}, {"temp": -39}, {"process": "tt"}):
        rows = unmet.corner_rows(dict(spec, corners=[fast]), table, [_lib(fast, everything, **change)])
        assert _ids(rows, "corner") == ["fast"], change


def test_a_corner_file_must_hold_every_cell_it_is_for(spec):
    table = cells.cells()
    xv = _corner(spec, "slow_xv")                            # cells: shifters
    shifters = [c.name for c in table if c.is_shifter]
    assert unmet.corner_rows(dict(spec, corners=[xv]), table, [_lib(xv, shifters)]) == []
    rows = unmet.corner_rows(dict(spec, corners=[xv]), table, [_lib(xv, shifters[1:])])
    assert _ids(rows, "corner") == ["slow_xv"] and shifters[0] in rows[0].why
    slow = _corner(spec, "slow")                             # every cell with signal pins
    rows = unmet.corner_rows(dict(spec, corners=[slow]), table, [_lib(slow, shifters)])
    assert rows and all(c.name in rows[0].why for c in table if c.pins and not c.is_shifter)


# --- the file ----------------------------------------------------------------------------

def test_the_command_rewrites_a_stale_copy_and_keeps_the_hand_kept_part(tmp_path, capsys):
    current = unmet.UNMET.read_text()
    stale = tmp_path / "UNMET.md"
    lines = current.splitlines(keepends=True)
    stale.write_text("".join(lines[:-1]))                 # the last written row gone
    assert unmet.main(["--check", "--unmet", str(stale)]) == 1
    assert "is stale" in capsys.readouterr().err
    assert unmet.main(["--unmet", str(stale)]) == 0
    assert stale.read_text() == current
    head, _ = unmet.split(current)
    assert unmet.figure_rows(stale) == unmet.table_rows(head) and len(unmet.figure_rows(stale)) >= 1


def test_a_file_without_the_written_part_is_refused(tmp_path):
    head, _ = unmet.split(unmet.UNMET.read_text())
    with pytest.raises(unmet.UnmetError, match="Not built yet"):
        unmet.split(head)


def test_a_missing_brief_is_named(tmp_path):
    with pytest.raises(unmet.UnmetError, match=re.escape(str(tmp_path / "library.yaml"))):
        unmet.load_spec(tmp_path / "library.yaml")
