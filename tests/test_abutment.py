"""Any kit stdcell may abut any coral cell, on either side, in either half.

- The template's kit edge limits (coral/tech.py KIT_EDGE_LIMITS) equal what the kit's
  sg13g2_stdcell.gds requires, measured again here: not looser, not tighter.
- One layout holds every coral cell (R0 and MY) between every kit stdcell (R0 below, MX above,
  left and right) and beside every coral cell; one kit DRC run (--no_density) and our NW.b1
  check find nothing on it.
- Each edge keep-out cut by one grid step (0.005 um) in a copy makes that test fail.
"""
import pytest

from coral import cells
from coral.signoff import abutment, drc, faults, kit_neighbours, nwb1, template_qa
from coral.tech import KIT_EDGE_LIMITS

KEEPOUT_CASES = [(c.name, f) for c in cells.cells() for f in c.faults if f in faults.KEEPOUT_FAULTS]


def test_kit_edge_limits_are_what_the_kit_requires(pdk):
    measured = {m.key: m for m in kit_neighbours.measure()}
    wrong = [f"{lim.key} ({lim.rule}, {lim.what}): tech.py {lim.um} um, kit needs {measured[lim.key].um} um "
             f"(worst {measured[lim.key].worst})" for lim in KIT_EDGE_LIMITS
             if abs(measured[lim.key].um - lim.um) > 1e-9]
    assert not wrong, "\n".join(wrong)


def _abutment_verdict(gds, run_dir):
    result = drc.run_drc(gds, run_dir / "drc")
    wells = nwb1.check_gds(gds)
    return result, wells


def test_every_kit_cell_beside_every_coral_cell(gds_dir, run_dir):
    gds = abutment.build(run_dir, gds_dir=gds_dir)
    result, wells = _abutment_verdict(gds, run_dir)
    assert result.clean, result.summary()
    assert wells.clean, wells.summary()


def test_every_cell_has_each_keepout_fault_somewhere():
    planted = {f for _, f in KEEPOUT_CASES}
    assert planted == set(faults.KEEPOUT_FAULTS), f"keep-out faults planted on no cell: {set(faults.KEEPOUT_FAULTS) - planted}"


@pytest.mark.parametrize("cell, fault", KEEPOUT_CASES)
def test_keepout_cut_by_one_grid_step_fails(gds_dir, run_dir, cell, fault):
    damaged = faults.plant(fault, cell, gds_dir, run_dir / "gds")
    assert not template_qa.check_gds(damaged).passed, f"template QA passed {fault} on {cell}"
    gds = abutment.build(run_dir, [cell], damaged.parent)
    result, wells = _abutment_verdict(gds, run_dir)
    assert not (result.clean and wells.clean), f"{fault} on {cell} passed the abutment layout"
