"""Every characterised cell of the table works after extraction: at each of its corners its
sampled output equals the Verilog model's for the same vectors; its figures are reported,
a shifter's beside the kit's shifter of its kind measured on the same bench, and a cell's
`below` goals against its reference cell: any figure worse than its goal must be a row of
UNMET.md.  Each isolation cell clamps: enable on, data input swept 0..rail, the output stays
below 10 % of its rail.  In steady state the output sits within 5 % of its rail of its level
(bench.SWING_LIMIT).  The datasheet states the figures measured here (1 %).  The bench lets
ngspice choose its step: its figures match those of a fixed 2 ps step (how they were first
measured) within 1 % or 0.5 ps."""
import json

import pytest

from coral import cells, report
from coral.signoff import extract
from coral.sim import bench, kitref
from coral.views import datasheet
from coral.views.liberty import cell_area

from conftest import ROOT

CELL_CORNERS = [(c.name, k) for c in cells.cells() if c.characterised for k in c.corners]
# the adaptive step against a fixed 2 ps one: the first characterised cell at its slow corner
STEP_CHECK = [(cells.characterised()[0], "slow")]
FIXED_STEP_S = 2e-12
SAME_PS, SAME_FRAC = 0.5, 0.01
# the datasheet's figures against this run: 1 %, or these apart (ps, pA, V)
DATASHEET_FLOORS = {"_ps": 0.5, "_pa": 0.01, "_v": 1e-4}
ISOLATION_CORNERS = [(c.name, k) for c in cells.cells() if c.is_isolation and c.characterised for k in c.corners]


def datasheet_misses(cell, corner, figures) -> list:
    """Figures of the datasheet (docs/datasheet/figures.json) that this run does not give:
    1 % or DATASHEET_FLOORS apart.  A cell the datasheet lacks is a miss."""
    saved = json.loads((ROOT / "docs" / "datasheet" / datasheet.FIGURES).read_text())["cells"]
    if corner not in saved.get(cell, {}):
        return [f"{cell} at {corner} is not in the datasheet"]
    want = saved[cell][corner]
    off = []
    for k, v in figures.items():
        if isinstance(v, float) and k in want:
            floor = next((f for suffix, f in DATASHEET_FLOORS.items() if k.endswith(suffix)), 0.0)
            if abs(v - want[k]) > max(SAME_FRAC * abs(want[k]), floor):
                off.append(f"{k}: measured {v:.6g}, datasheet {want[k]:.6g}")
    return off


def _extracted(gds_dir, run_dir, cell):
    return extract.extract(gds_dir / f"{cell}.gds", cell, run_dir / f"ext_{cell}", cells.get(cell).cdl)


@pytest.mark.parametrize("cell,corner", CELL_CORNERS)
def test_extracted_cell_matches_verilog_and_reports(gds_dir, run_dir, cell, corner):
    c = cells.get(cell)
    extracted = _extracted(gds_dir, run_dir, cell)
    spice_bits = bench.vectors(cell, extracted, corner, run_dir / "vectors")
    model_bits = bench.verilog_vectors(cell, ROOT / "views" / "coral_sg13g2.v", run_dir / "icarus")
    assert model_bits == bench.expected(cell), "the Verilog model does not follow the table's function"
    assert spice_bits == model_bits, f"ngspice {spice_bits}\nIcarus  {model_bits}"
    figures = report.figures_of(bench.measure(cell, extracted, corner, run_dir / "measure"),
                                cell_area(cell, gds_dir), cell)
    report.save(cell, corner, figures)
    swing = bench.swing_misses(cell, {k[:-2]: v for k, v in figures.items() if k.startswith("v_")}, corner)
    assert not swing, "\n".join(swing)
    off = datasheet_misses(cell, corner, figures)
    assert not off, "the datasheet states other figures (make datasheet CELL=...):\n" + "\n".join(off)
    misses = []
    if c.is_shifter:
        # the kit's shifter of the same kind on the same bench
        name, netlist = kitref.netlist(run_dir / "kit", c)
        kit = report.figures_of(bench.measure(c, netlist, corner, run_dir / "kit_measure", subckt=name),
                                kitref.footprint_um2(name), name + report.KIT_SUFFIX)
        report.save(name, corner, kit)
        misses += report.kit_misses(c, figures, kit)
    for goal in c.below:
        ref_net = _extracted(gds_dir, run_dir, goal.reference)
        ref = report.figures_of(bench.measure(goal.reference, ref_net, corner, run_dir / f"ref_{goal.reference}"),
                                cell_area(goal.reference, gds_dir), goal.reference)
        misses += report.below_misses(cell, figures, ref, goal)
    # a goal missed is allowed only as a row of UNMET.md
    unlisted = [k for k in misses if not report.listed_unmet(k)]
    assert not unlisted, f"goals missed and not in UNMET.md: {unlisted}\nours {figures}"


@pytest.mark.parametrize("cell,corner", ISOLATION_CORNERS)
def test_isolation_clamps_over_the_whole_input_swing(gds_dir, run_dir, cell, corner):
    clamp = bench.clamp_sweep(cell, _extracted(gds_dir, run_dir, cell), corner, run_dir)
    report.save(cell, corner, clamp, kind="clamp")
    assert clamp["xmax_frac"] < bench.CLAMP_LIMIT, (f"{cell} at {corner}: X reaches {clamp['xmax']:.3f} V "
                                              f"({clamp['xmax_frac']:.1%} of its rail) with the enable on")


def _agree(got: float, want: float, floor: float = 0.0) -> bool:
    return abs(got - want) <= max(SAME_FRAC * abs(want), floor)


@pytest.mark.parametrize("cell,corner", STEP_CHECK)
def test_adaptive_step_figures_match_a_fixed_step(gds_dir, run_dir, cell, corner):
    """Delays and transitions within 1 % or 0.5 ps, each supply's power within 1 %, static
    currents the same.  A supply that feeds no device (static current exactly 0 in every
    state) carries only coupling charge: its average, truly 0, is a few pA of numerical noise
    either way and is not compared."""
    extracted = _extracted(gds_dir, run_dir, cell)
    got = bench.measure(cell, extracted, corner, run_dir / "adaptive")
    want = bench.measure(cell, extracted, corner, run_dir / "fixed", fixed_step=FIXED_STEP_S)
    off = [k for k in ("tplh", "tphl", "trise", "tfall") if not _agree(got[k], want[k], SAME_PS * 1e-12)]
    off += [k for k in want if k.startswith("i_") and got[k] != want[k]]
    drawn = {k.split("_")[1] for k, v in want.items() if k.startswith("i_") and v != 0}
    off += [k for k in want if k.startswith(("p_", "e_")) and k.split("_")[1] in drawn
            and not _agree(got[k], want[k])]
    assert not off, "\n".join(f"{k}: adaptive {got[k]:.6g}, fixed step {want[k]:.6g}" for k in off)
