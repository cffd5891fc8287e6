"""Any kit stdcell may abut any coral cell, on either side, in either half.

- The template's kit edge limits (coral/tech.py KIT_EDGE_LIMITS) equal what the kit's
  sg13g2_stdcell.gds requires, measured again here: not looser, not tighter.
- For each coral cell, one layout holds it (R0 and MY) between every kit stdcell (R0 below, MX
  above, left and right) and beside every coral cell signed off so far; one kit DRC run
  (--no_density) and our NW.b1 check find nothing on it.
- Each edge keep-out cut by one grid step (0.005 um) fails that layout: the keepout_* faults
  of coral.signoff.faults, planted per the cell table and run by tests/test_faults.py.
"""
import pytest

from coral import cells
from coral.signoff import abutment, drc, faults, kit_neighbours, nwb1
from coral.tech import EDGE_KEEPOUTS, KIT_EDGE_LIMITS


def test_kit_edge_limits_are_what_the_kit_requires(pdk):
    measured = {m.key: m for m in kit_neighbours.measure()}
    wrong = [f"{lim.key} ({lim.rule}, {lim.what}): tech.py {lim.um} um, kit needs {measured[lim.key].um} um "
             f"(worst {measured[lim.key].worst})" for lim in KIT_EDGE_LIMITS
             if abs(measured[lim.key].um - lim.um) > 1e-9]
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("cell", cells.names())
def test_every_kit_cell_and_every_coral_cell_beside(gds_dir, run_dir, cell, stage_cells):
    gds = abutment.build(run_dir, [cell], gds_dir=gds_dir, partners=stage_cells)
    result = drc.run_drc(gds, run_dir / "drc")
    assert result.clean, result.summary()
    wells = nwb1.check_gds(gds)
    assert wells.clean, wells.summary()


def test_every_keepout_is_cut_on_some_cell():
    planted = {f for _, f in faults.pairs() if f in faults.KEEPOUT_FAULTS}
    assert set(faults.KEEPOUT_FAULTS.values()) == set(EDGE_KEEPOUTS)
    assert planted == set(faults.KEEPOUT_FAULTS), \
        f"keep-out faults planted on no cell: {sorted(set(faults.KEEPOUT_FAULTS) - planted)}"
