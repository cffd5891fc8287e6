"""Every sign-off step can fail: each fault the cell table plants on a cell (coral.cells, field
`faults`) is planted on a copy, and every step the fault registry (coral.signoff.faults.FAULTS)
names for it must catch it."""
import pytest

from coral import cells, report
from coral.signoff import abutment, arrays, drc, extract, faults, libcheck, lvs, nwb1, template_qa
from coral.sim import bench
from coral.sim.ngspice import SimError
from coral.views import lef, liberty

from conftest import ROOT

CDL = ROOT / "cdl"
VIEWS = ROOT / "views"


def _context_cell(cell):
    """The cell whose context (tap | cell | tap) holds the damaged cell: the tap sits
    beside its partner."""
    return arrays.tap_partner() if cells.get(cell).is_tap else cell


def _rules_ok(fault, rules):
    return fault.rule is None or any(r.startswith(fault.rule) for r in rules)


def _drc(cell, fault, damaged, run_dir, gds_dir):
    result = drc.run_drc(arrays.in_context(_context_cell(cell), run_dir, gds_dir=damaged.parent), run_dir / "drc")
    assert not result.clean, "DRC passed a damaged cell:\n" + result.summary()
    assert _rules_ok(fault, result.per_rule), result.summary()


def _lvs(cell, fault, damaged, run_dir, gds_dir):
    result = lvs.lvs_cell(cell, run_dir / "lvs", damaged.parent, CDL)
    assert not result.passed, "LVS passed a damaged cell:\n" + result.summary()


def _sim(cell, fault, damaged, run_dir, gds_dir):
    spice = extract.extract(damaged, cell, run_dir / "ext")
    try:
        got = bench.vectors(cell, spice, "typ", run_dir / "vectors")
    except (bench.BenchError, SimError):
        return                                    # the bench refuses it: caught
    want = bench.verilog_vectors(cell, VIEWS / "coral_sg13g2.v", run_dir / "icarus")
    assert got != want, "simulation of the damaged cell still matches the Verilog model"


def _nwb1(cell, fault, damaged, run_dir, gds_dir):
    result = nwb1.check_gds(arrays.in_context(_context_cell(cell), run_dir, gds_dir=damaged.parent))
    assert result.violations, "NW.b1 check passed a damaged cell:\n" + result.summary()
    assert _rules_ok(fault, [v.rule for v in result.violations]), result.summary()


def _template_qa(cell, fault, damaged, run_dir, gds_dir):
    assert not template_qa.check_gds(damaged).passed, "template QA passed a damaged cell"


def _lef(cell, fault, damaged, run_dir, gds_dir):
    assert lef.check_pins(damaged, gds_dir), "LEF pin check passed a moved pin"


def _liberty(cell, fault, damaged, run_dir, gds_dir):
    corner = faults.liberty_corner(cell)
    committed = liberty.library_path(corner, VIEWS)
    assert libcheck.compare_liberty(damaged, committed), "halved delay within 1 % of the original"
    spice = extract.extract(gds_dir / f"{cell}.gds", cell, run_dir / "ext",
                            cells.get(cell).cdl)
    check = libcheck.resim_arc(damaged, cell, spice, corner, run_dir / "resim", slew_index=1, load_index=1)
    assert not check.ok, "re-simulated arc agrees with a halved table entry"


def _abutment(cell, fault, damaged, run_dir, gds_dir):
    result, wells = abutment.check(abutment.build(run_dir, [cell], damaged.parent))
    assert not (result.clean and wells.clean), "the abutment layout passed a damaged cell"
    assert _rules_ok(fault, list(result.per_rule) + [v.rule for v in wells.violations]), \
        f"not caught by {fault.rule}:\n{result.summary()}\n{wells.summary()}"


def _static_current(cell, fault, damaged, run_dir, gds_dir):
    """What tests/test_sim.py asks of the static currents at typ fails: the bench refuses the
    operating point, the output leaves its level, or a `below` goal of the cell table is
    missed without its row in UNMET.md."""
    c = cells.get(cell)
    spice = extract.extract(damaged, cell, run_dir / "ext")
    try:
        got = bench.measure(cell, spice, "typ", run_dir / "measure")
    except (bench.BenchError, SimError):
        return                                    # the bench refuses it: caught
    if bench.swing_misses(cell, got, "typ"):
        return
    figures = report.figures_of(got, 0.0, cell)
    misses = []
    for goal in c.below:
        ref_spice = extract.extract(gds_dir / f"{goal.reference}.gds", goal.reference,
                                    run_dir / f"ext_{goal.reference}", cells.get(goal.reference).cdl)
        ref = report.figures_of(bench.measure(goal.reference, ref_spice, "typ", run_dir / "ref"), 0.0, goal.reference)
        misses += [m for m in report.below_misses(cell, figures, ref, goal) if not report.listed_unmet(m)]
    assert misses, f"the static currents of the damaged cell pass: {figures}"


CHECKS = {"drc": _drc, "lvs": _lvs, "sim": _sim, "nwb1": _nwb1, "template_qa": _template_qa,
          "lef": _lef, "liberty": _liberty, "abutment": _abutment, "static_current": _static_current}


def test_every_step_has_a_check_and_every_table_fault_is_known():
    assert set(CHECKS) == set(faults.STEPS)
    for cell, fault in faults.pairs():
        faults.get(fault)                         # KeyError naming the known faults


@pytest.mark.parametrize("cell,fault", faults.pairs())
def test_fault_caught(gds_dir, run_dir, cell, fault):
    f = faults.get(fault)
    damaged = faults.plant(fault, cell, run_dir / "damaged", gds_dir=gds_dir)
    for step in f.steps(cell):
        CHECKS[step](cell, f, damaged, run_dir / step, gds_dir)
