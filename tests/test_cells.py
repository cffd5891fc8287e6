"""Layout sign-off of every cell of the table: template, kit DRC (in context and, for every
tapless cell, in an abutment array with kit rows above and below), our NW.b1 check (every
tapless cell in context and in its array), kit LVS against the hand-written CDL, originality."""
import pytest

from coral import cells
from coral.primitives.library import library
from coral.signoff import arrays, drc, lvs, nwb1, originality, template_qa

from conftest import ROOT

CELLS = cells.names()
TAPLESS = cells.tapless()


def test_coral_pcell_library_is_registered():
    lay = library().layout()
    names = {lay.pcell_declaration(i).name() for i in lay.pcell_ids()}
    assert {"DoubleHeightFrame", "MosStack", "TieRow", "GateContact"} <= names


@pytest.mark.parametrize("cell", CELLS)
def test_template(gds_dir, cell):
    result = template_qa.check_gds(gds_dir / f"{cell}.gds")
    assert result.passed, "\n".join(result.errors)


@pytest.mark.parametrize("cell", CELLS)
def test_drc_in_context(gds_dir, run_dir, cell):
    gds = arrays.in_context(cell, run_dir, gds_dir=gds_dir)
    result = drc.run_drc(gds, run_dir / "drc")
    assert result.clean, result.summary()


@pytest.mark.parametrize("cell", TAPLESS)
def test_drc_abutment_array_with_kit_rows(gds_dir, run_dir, cell):
    gds = arrays.abutment_array(cell, run_dir, gds_dir=gds_dir)
    result = drc.run_drc(gds, run_dir / "drc")
    assert result.clean, result.summary()


@pytest.mark.parametrize("layout", ["context", "array"])
@pytest.mark.parametrize("cell", TAPLESS)
def test_nwb1(gds_dir, run_dir, cell, layout):
    gds = (arrays.in_context(cell, run_dir, gds_dir=gds_dir) if layout == "context"
           else arrays.abutment_array(cell, run_dir, gds_dir=gds_dir))
    result = nwb1.check_gds(gds)
    assert not result.violations, result.summary()


@pytest.mark.parametrize("cell", CELLS)
def test_lvs(gds_dir, run_dir, cell):
    result = lvs.lvs_cell(cell, run_dir, gds_dir, ROOT / "cdl")
    assert result.passed, result.summary()


@pytest.mark.parametrize("cell", CELLS)
def test_originality(gds_dir, cell):
    result = originality.check_gds(gds_dir / f"{cell}.gds")
    assert result.original, result.summary()
