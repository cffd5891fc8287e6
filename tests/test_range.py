"""The Liberty voltage ranges are a claim: each level shifter, extracted, is functional (its
vectors follow its function) at the four corners of its input x output voltage range, as the
committed Liberty file states them, in the kit's tt, ss, ff, sf and fs models at -40 and 125 C
(coral.sim.ranges)."""
import pytest

from coral import cells
from coral.signoff import extract
from coral.sim import ngspice, ranges

SHIFTERS = [c.name for c in cells.cells() if c.is_shifter and c.characterised]


@pytest.mark.parametrize("temp", ngspice.RANGE_TEMPS)
@pytest.mark.parametrize("process", ngspice.PROCESSES)
@pytest.mark.parametrize("cell", SHIFTERS)
def test_shifter_works_at_the_corners_of_its_voltage_ranges(gds_dir, run_dir, cell, process, temp):
    spice = extract.extract(gds_dir / f"{cell}.gds", cell, run_dir / "ext", cells.get(cell).cdl)
    failed = ranges.check(cell, spice, run_dir, [process], [temp])
    assert not failed, f"{cell} fails inside its Liberty voltage ranges:\n" + "\n".join(failed)
