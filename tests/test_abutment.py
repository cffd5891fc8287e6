"""Any kit stdcell may abut any coral cell, on either side, in either half.

- The template's kit edge limits (coral/tech.py KIT_EDGE_LIMITS) equal what the kit's
  sg13g2_stdcell.gds requires, measured again here: not looser, not tighter.
- One layout per CI stage holds each cell of the stage (R0 and MY) with every kit stdcell (R0
  below, MX above) on both its edges, and beside every coral cell signed off so far
  (coral.signoff.abutment); one kit DRC run (--no_density, flat) and our NW.b1 check find
  nothing on it.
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


STAGE_CELLS = {"central": cells.central(), "further": [c for c in cells.names() if c not in cells.central()]}


@pytest.mark.parametrize("stage", [s for s, names in STAGE_CELLS.items() if names])
def test_every_kit_cell_and_every_coral_cell_beside(gds_dir, run_dir, stage, stage_cells):
    gds = abutment.build(run_dir, STAGE_CELLS[stage], gds_dir=gds_dir, partners=stage_cells)
    result, wells = abutment.check(gds)
    assert result.clean, result.summary()
    assert wells.clean, wells.summary()


def test_the_abutment_layout_holds_every_meeting(tmp_path, gds_dir):
    """Every kit cell on both edges of each cell in both orientations, every coral meeting."""
    import klayout.db as db
    cell = cells.central()[0]
    gds = abutment.build(tmp_path, [cell], gds_dir=gds_dir, partners=cells.names())
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    # the lower row, left to right: (cell, mirrored); a coral cell mirrored is MY
    lower = sorted((inst.trans.disp.x, inst.cell.name, inst.trans.is_mirror())
                   for inst in top.each_inst() if inst.trans.disp.y == 0)
    lower = [(name, mirrored) for _, name, mirrored in lower]
    kit_names = abutment.kit_cell_names()
    faced = set()                          # (kit cell, its edge, the coral edge it faces)
    for left, mid, right in zip(lower, lower[1:], lower[2:]):
        if mid[0] in kit_names:
            # a coral cell R0 shows its right edge to its right neighbour, MY its left edge
            faced.add((mid[0], "left", "left" if left[1] else "right"))
            faced.add((mid[0], "right", "right" if right[1] else "left"))
    want = {(k, e, c) for k in kit_names for e in ("left", "right") for c in ("left", "right")}
    assert faced == want, f"missing: {sorted(want - faced)[:5]}"
    pairs = abutment.meetings([cell], cells.names())
    assert len(pairs) == 4 * (len(cells.names()) - 1) + 3


def test_every_keepout_is_cut_on_some_cell():
    planted = {f for _, f in faults.pairs() if f in faults.KEEPOUT_FAULTS}
    assert set(faults.KEEPOUT_FAULTS.values()) == set(EDGE_KEEPOUTS)
    assert planted == set(faults.KEEPOUT_FAULTS), \
        f"keep-out faults planted on no cell: {sorted(set(faults.KEEPOUT_FAULTS) - planted)}"
