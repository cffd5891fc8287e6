"""Every sign-off step can fail: each fault planted on a copy must be caught by its step."""
import pytest

from coral.signoff import arrays, drc, extract, faults, libcheck, lvs, nwb1, template_qa
from coral.sim import bench
from coral.sim.ngspice import SimError
from coral.views import lef, liberty

from conftest import ROOT

CELL = "coral_ls_up_xc_x1"
CDL = ROOT / "cdl"


def _lvs_fails(damaged_dir, run_dir):
    result = lvs.lvs_cell(CELL, run_dir / "lvs", damaged_dir, CDL)
    assert not result.passed, "LVS passed a damaged cell:\n" + result.summary()


def _sim_fails(damaged_dir, run_dir):
    spice = extract.extract(damaged_dir / f"{CELL}.gds", CELL, run_dir / "ext")
    try:
        got = bench.vectors(CELL, spice, "typ", run_dir / "vectors")
    except (bench.BenchError, SimError):
        return                                    # the bench refuses it: caught
    want = bench.verilog_vectors(CELL, ROOT / "views" / "coral_sg13g2.v", run_dir / "icarus")
    assert got != want, "simulation of the damaged cell still matches the Verilog model"


def test_spacing_cut_caught_by_drc(gds_dir, run_dir):
    damaged = faults.spacing_cut(gds_dir, run_dir / "gds").parent
    result = drc.run_drc(arrays.in_context(CELL, run_dir, gds_dir=damaged), run_dir / "drc")
    assert not result.clean
    assert any(r.startswith("M1.") for r in result.per_rule), result.summary()


def test_only_contact_removed_caught_by_lvs(gds_dir, run_dir):
    _lvs_fails(faults.contact_removed(gds_dir, run_dir / "gds").parent, run_dir)


def test_input_swapped_with_inner_node_caught_by_lvs_and_simulation(gds_dir, run_dir):
    damaged = faults.input_swapped(gds_dir, run_dir / "gds").parent
    _lvs_fails(damaged, run_dir)
    _sim_fails(damaged, run_dir)


def test_inner_node_cut_caught_by_lvs_and_simulation(gds_dir, run_dir):
    damaged = faults.inner_node_cut(gds_dir, run_dir / "gds").parent
    _lvs_fails(damaged, run_dir)
    _sim_fails(damaged, run_dir)


def test_hv_tie_removed_caught_by_lvs(gds_dir, run_dir):
    _lvs_fails(faults.hv_tie_removed(gds_dir, run_dir / "gds").parent, run_dir)


def test_tap_hv_tie_removed_caught_by_nwb1(gds_dir, run_dir):
    damaged = faults.tap_hv_tie_removed(gds_dir, run_dir / "gds").parent
    result = nwb1.check_gds(arrays.in_context(CELL, run_dir, gds_dir=damaged))
    assert result.violations, "floating 3.3 V NWell of the tap not reported"


def test_nwell_gap_caught_by_nwb1(gds_dir, run_dir):
    damaged = faults.nwell_gap(gds_dir, run_dir / "gds").parent
    result = nwb1.check_gds(arrays.in_context(CELL, run_dir, gds_dir=damaged))
    assert any(v.rule == "NW.b1" for v in result.violations), result.summary()


def test_vddh_on_rail_caught_by_template_qa(gds_dir, run_dir):
    result = template_qa.check_gds(faults.vddh_on_rail(gds_dir, run_dir / "gds"))
    assert not result.passed


def test_lef_pin_moved_caught_by_lef_check(gds_dir, run_dir):
    damaged = faults.lef_pin_moved(ROOT / "views" / "coral_sg13g2.lef", run_dir)
    assert lef.check_pins(damaged, gds_dir)


def test_liberty_delay_halved_caught_by_liberty_checks(gds_dir, run_dir):
    committed = liberty.library_path("typ", ROOT / "views")
    damaged = faults.liberty_delay_halved(committed, run_dir / "lib")
    assert libcheck.compare_liberty(damaged, committed), "halved delay within 1 % of the original"
    spice = extract.extract(gds_dir / f"{CELL}.gds", CELL, run_dir / "ext", CDL / f"{CELL}.cdl")
    check = libcheck.resim_arc(damaged, CELL, spice, "typ", run_dir / "resim", slew_index=1, load_index=1)
    assert not check.ok, "re-simulated arc agrees with a halved table entry"
