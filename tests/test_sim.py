"""The extracted shifter works: at both corners its sampled output equals the Verilog model's
for the same vectors; its figures are reported beside the kit's LevelUp measured on the same
bench, and any figure worse than the kit's must be a row of UNMET.md."""
import os

import pytest

from coral import report
from coral.signoff import extract
from coral.sim import bench, kitref
from coral.views.liberty import cell_area

from conftest import ROOT

CELL = "coral_ls_up_xc_x1"


@pytest.fixture
def extracted(gds_dir, run_dir):
    return extract.extract(gds_dir / f"{CELL}.gds", CELL, run_dir / "ext", ROOT / "cdl" / f"{CELL}.cdl")


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_extracted_shifter_matches_verilog_and_reports(gds_dir, run_dir, extracted, corner):
    spice_bits = bench.vectors(CELL, extracted, corner, run_dir / "vectors")
    model_bits = bench.verilog_vectors(CELL, ROOT / "views" / "coral_sg13g2.v", run_dir / "icarus")
    assert spice_bits == model_bits, f"ngspice {spice_bits}\nIcarus  {model_bits}"
    figures = _figures(CELL, corner, extracted, cell_area(CELL, gds_dir), run_dir / "measure")
    report.save(CELL, corner, figures)
    # the kit's LevelUp, extracted and measured on the same bench
    kit = _figures(kitref.KIT_CELL, corner, kitref.levelup_netlist(run_dir / "kit"),
                   report.KIT_LEVELUP["area_um2"], run_dir / "kit_measure")
    report.save(kitref.KIT_CELL, corner, dict(kit, cell=f"{kitref.KIT_CELL} (kit)"))
    # slower, larger or hungrier than the kit's cell is allowed only as a row of UNMET.md
    unlisted = [k for k in report.goal_misses(CELL, figures, kit) if not report.listed_unmet(k)]
    assert not unlisted, f"worse than {kitref.KIT_CELL} and not in UNMET.md: {unlisted}\nours {figures}\nkit {kit}"


def _figures(cell, corner, netlist, area, run_dir):
    m = bench.measure(cell, netlist, corner, run_dir)
    return {
        "cell": cell, "corner": corner, "area_um2": area,
        "tplh_ps": m["tplh"] * 1e12, "tphl_ps": m["tphl"] * 1e12,
        "trise_ps": m["trise"] * 1e12, "tfall_ps": m["tfall"] * 1e12,
        "i_vddh_a_low_pa": m["i_vddh_a_low"] * 1e12, "i_vddh_a_high_pa": m["i_vddh_a_high"] * 1e12,
        "p_vdd_uw": m["p_vdd"] * 1e6, "p_vddh_uw": m["p_vddh"] * 1e6,
    }
