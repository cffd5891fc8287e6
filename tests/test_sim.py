"""Every characterised cell of the table works after extraction: at each of its corners its
sampled output equals the Verilog model's for the same vectors; its figures are reported, and
an up-shifter's beside the kit's LevelUp measured on the same bench: any figure worse than the
kit's must be a row of UNMET.md."""
import pytest

from coral import cells, report
from coral.signoff import extract
from coral.sim import bench, kitref
from coral.views.liberty import cell_area

from conftest import ROOT

CELL_CORNERS = [(c.name, k) for c in cells.cells() if c.characterised for k in c.corners]


@pytest.mark.parametrize("cell,corner", CELL_CORNERS)
def test_extracted_cell_matches_verilog_and_reports(gds_dir, run_dir, cell, corner):
    extracted = extract.extract(gds_dir / f"{cell}.gds", cell, run_dir / "ext", cells.get(cell).cdl)
    spice_bits = bench.vectors(cell, extracted, corner, run_dir / "vectors")
    model_bits = bench.verilog_vectors(cell, ROOT / "views" / "coral_sg13g2.v", run_dir / "icarus")
    assert spice_bits == model_bits, f"ngspice {spice_bits}\nIcarus  {model_bits}"
    figures = _figures(cell, corner, extracted, cell_area(cell, gds_dir), run_dir / "measure")
    report.save(cell, corner, figures)
    if not report.compared_with_kit(cell):
        return
    # the kit's LevelUp, extracted and measured on the same bench
    kit = _figures(cell, corner, kitref.levelup_netlist(run_dir / "kit", cell),
                   report.KIT_LEVELUP["area_um2"], run_dir / "kit_measure", subckt=kitref.KIT_CELL)
    report.save(kitref.KIT_CELL, corner, dict(kit, cell=f"{kitref.KIT_CELL} (kit)"))
    # slower, larger or hungrier than the kit's cell is allowed only as a row of UNMET.md
    unlisted = [k for k in report.goal_misses(cell, figures, kit) if not report.listed_unmet(k)]
    assert not unlisted, f"worse than {kitref.KIT_CELL} and not in UNMET.md: {unlisted}\nours {figures}\nkit {kit}"


def _figures(cell, corner, netlist, area, run_dir, subckt=None):
    """Figures of `netlist` (subckt `subckt`, default the cell's own) on the bench of `cell`."""
    m = bench.measure(cell, netlist, corner, run_dir, subckt=subckt)
    return {
        "cell": subckt or cell, "corner": corner, "area_um2": area,
        "tplh_ps": m["tplh"] * 1e12, "tphl_ps": m["tphl"] * 1e12,
        "trise_ps": m["trise"] * 1e12, "tfall_ps": m["tfall"] * 1e12,
        "i_vddh_a_low_pa": m["i_vddh_a_low"] * 1e12, "i_vddh_a_high_pa": m["i_vddh_a_high"] * 1e12,
        "p_vdd_uw": m["p_vdd"] * 1e6, "p_vddh_uw": m["p_vddh"] * 1e6,
    }
