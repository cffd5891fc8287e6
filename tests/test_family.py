"""The converter report's family (mission use case 1).

- Sizes: every device of a cell that comes from a report deck has the size of its role
  (coral/cells/family.py), so the baseline mirror and the feedback variants are sized by the
  same rules; a CDL copy with one device 0.005 um narrower fails.
- The report's own bench (its PULSE and .TRAN read from the report) on the six up-shifters
  after extraction: the datasheet's family page states these figures (docs/datasheet), the
  report's 0.35 um power figures beside them and its claimed saving.
The static-current goal (every feedback variant below the mirror in both input states, typ
and slow) is each variant's `below` goal in the cell table, checked with its figures in
tests/test_sim.py; a miss must be a row of UNMET.md with its numbers."""
import json
import re

import pytest

from coral import cells, reference
from coral.cells import family
from coral.signoff import extract
from coral.views import datasheet

from conftest import ROOT

DECK_CELLS = [c.name for c in cells.cells() if c.deck]
FAMILY = [c.name for c in datasheet.family_cells()]
SAME = 0.01             # the datasheet's figures against a fresh run of the same bench
DATASHEET = ROOT / "docs" / "datasheet"


def size_misses(cell, cdl) -> list:
    c = cells.get(cell)
    roles = family.DEVICE_ROLES[c.deck]
    misses = []
    for dev, d in reference.cdl_devices(cdl, cell).items():
        w, l = d.w, d.l
        if dev not in roles:
            misses.append(f"{dev}: no role in family.DEVICE_ROLES[{c.deck!r}]")
            continue
        want = family.ROLES[roles[dev]]
        if abs(w - want["w"]) > 1e-6 or abs(l - want["l"]) > 1e-6:
            misses.append(f"{dev} ({roles[dev]}): W {w:.3f} L {l:.3f}, the role says W {want['w']} L {want['l']}")
    return misses


@pytest.mark.parametrize("cell", DECK_CELLS)
def test_every_device_has_its_roles_size(cell):
    assert size_misses(cell, cells.get(cell).cdl) == []


def test_a_device_off_its_roles_size_fails(tmp_path):
    cell = "coral_ls_up_mirror_x1"
    text = cells.get(cell).cdl.read_text()
    damaged = tmp_path / f"{cell}.cdl"
    damaged.write_text(text.replace("MN2 X NOTL VSS VSS sg13_hv_nmos m=1 w=2.00u", "MN2 X NOTL VSS VSS sg13_hv_nmos m=1 w=1.995u"))
    assert any(m.startswith("MN2 (in_n)") for m in size_misses(cell, damaged))


@pytest.mark.parametrize("stage", ["further"])
def test_report_bench_on_the_family(gds_dir, run_dir, stage):
    """Each up-shifter of the family on the report's bench at typ, after extraction: its power
    and delays as the datasheet states them (within 1 %); the family page sets the report's
    figures (read from the report) and its claimed saving beside ours."""
    saved = json.loads((DATASHEET / datasheet.FIGURES).read_text())["report_bench"]
    off = []
    for cell in FAMILY:
        net = extract.extract(gds_dir / f"{cell}.gds", cell, run_dir / f"ext_{cell}", cells.get(cell).cdl)
        got = datasheet.report_bench(cell, net, run_dir / cell)
        off += [f"{cell} {k}: measured {got[k]:.4g}, datasheet {saved[cell][k]:.4g}"
                for k in got if abs(got[k] - saved[cell][k]) > SAME * abs(saved[cell][k])]
    assert not off, "the datasheet's report-bench figures are not what the bench gives (make datasheet):\n" + "\n".join(off)
    page = (DATASHEET / "family.md").read_text()
    for label, d in reference.decks().items():
        assert f"| {label} | {d.figures['pwr'] * 1e6:.1f} |" in page, f"the family page lacks {label}'s report power"
    assert f"saves {reference.claimed_saving():.0%} or more" in page
    for cell in (c for c in FAMILY if cells.get(c).deck):
        assert re.search(rf"\| {cell} \| LC\.\w+ \| [\d.]+ \| {saved[cell]['pwr_uw']:.2f} \|", page), \
            f"the family page lacks {cell}'s power on the report's bench"
