"""The Liberty voltage ranges are a claim: each level shifter, extracted, is functional (its
vectors follow its function) at the four corners of its input x output voltage range, as the
committed Liberty file states them, in the kit's tt, ss, ff, sf and fs models at -40 and 125 C
(coral.sim.ranges).  One ngspice process runs a process section's eight points in turn, so
two more tests hold the loop to account: each looped point is the point it claims to be (the
same figures as that point run alone), and a false claim in the Liberty (a point where the
cell does not work) fails at its points, each named, between points that work."""
import re

import pytest

from coral import cells
from coral.signoff import extract
from coral.sim import ngspice, ranges
from coral.views import liberty

from conftest import ROOT

SHIFTERS = [c.name for c in cells.cells() if c.is_shifter and c.characterised]
FAR_BELOW_V = 0.6       # VDDH far below the shifters' ranges (3.0..3.6 V): at tt -40 C none works
                        # there (the down-shifter does at ff with a 1.08 V core)
SAME_PS = 0.1           # a point looped or alone: the same figures (a corner moves them by 10s of ps)


def _extracted(gds_dir, run_dir, cell):
    return extract.extract(gds_dir / f"{cell}.gds", cell, run_dir / "ext", cells.get(cell).cdl)


@pytest.mark.parametrize("process", ngspice.PROCESSES)
@pytest.mark.parametrize("cell", SHIFTERS)
def test_shifter_works_at_the_corners_of_its_voltage_ranges(gds_dir, run_dir, cell, process):
    spice = _extracted(gds_dir, run_dir, cell)
    failed = ranges.check(cell, spice, run_dir, [process], ngspice.RANGE_TEMPS)
    assert not failed, f"{cell} fails inside its Liberty voltage ranges:\n" + "\n".join(failed)


def test_each_looped_point_is_that_point(gds_dir, run_dir):
    """The ss section's eight points of the first shifter, looped in one process: every point
    has its own delays (temperature and supplies really moved), and each equals that point
    run alone (a deck written for it, no alter)."""
    cell = SHIFTERS[0]
    spice = _extracted(gds_dir, run_dir, cell)
    crns = [k for temp in ngspice.RANGE_TEMPS for k in ranges.corners(cell, "ss", temp)]
    _, looped = ranges.check_corners(cell, spice, crns, run_dir / "looped")
    delays = [(round(p.tplh * 1e12, 1), round(p.tphl * 1e12, 1)) for p in looped]
    assert len(set(delays)) == len(crns), f"points share delays: {dict(zip([k.name for k in crns], delays))}"
    for k, point in zip(crns, looped):
        _, (alone,) = ranges.check_corners(cell, spice, [k], run_dir / f"alone_{k.name}")
        assert point.bits == alone.bits, f"{k.name}: looped {point.bits}, alone {alone.bits}"
        for what in ("tplh", "tphl"):
            got, want = getattr(point, what), getattr(alone, what)
            assert abs(got - want) * 1e12 < SAME_PS, f"{k.name} {what}: looped {got}, alone {want}"


def _planted_views(cell, out_dir):
    """A copy of the committed Liberty whose range for `cell` on its VDDH side starts at
    FAR_BELOW_V: a false claim."""
    c = cells.get(cell)
    src = liberty.library_path(c.corners[0], ROOT / "views")
    what = "output_voltage_range" if c.out_rail == "VDDH" else "input_voltage_range"
    text = src.read_text()
    head, body = text.split(f"cell ({cell}) {{", 1)
    body, n = re.subn(rf"{what} \(([-\d.eE+]+), ", f"{what} ({FAR_BELOW_V}, ", body, count=1)
    assert n == 1, f"{src}: no {what} in {cell}"
    out_dir.mkdir(parents=True)
    (out_dir / src.name).write_text(head + f"cell ({cell}) {{" + body)
    return out_dir


@pytest.mark.parametrize("cell", SHIFTERS)
def test_a_false_range_claim_fails_at_its_points_by_name(gds_dir, run_dir, cell):
    """Plant a false claim (VDDH far below what the shifter works at) in a copy of the Liberty:
    the check fails at exactly the points with that VDDH, each named, and the points after a
    failing one in the same process still pass."""
    spice = _extracted(gds_dir, run_dir, cell)
    views = _planted_views(cell, run_dir / "views")
    temp = ngspice.RANGE_TEMPS[0]
    planted = [k.name for k in ranges.corners(cell, "tt", temp, views) if k.vddh == FAR_BELOW_V]
    assert len(planted) == 2
    failed = ranges.check(cell, spice, run_dir / "check", ["tt"], [temp], views_dir=views)
    assert [f.split(":")[0] for f in failed] == planted, f"want exactly {planted} to fail: {failed}"
