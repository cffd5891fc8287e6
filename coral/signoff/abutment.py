"""The abutment layout: every coral cell beside every kit stdcell, and beside every coral cell.

One layout holds the cells being signed off (tests/test_abutment.py: one layout per stage of
CI, so the kit cells are read and checked once for many coral cells), checked by one kit DRC
run (flat mode: see KIT_DRC_MODE) and one NW.b1 check:

- kit rows: for each coral cell C one double-height row  C K1 C' K1 C K2 C' K2 C ...  over
  every cell K of the kit's sg13g2_stdcell.gds (fill, decap, tie and antenna cells included),
  C being the cell R0 and C' the cell MY, K R0 in the lower row and MX in the upper row.  Each
  kit cell thus shows both its edges to both edges of C: in "C K C'" its left and right edge
  face C's right edge, in "C' K C" both face C's left edge.  (A kit cell placed MY beside C is
  the mirror image of one of these four meetings: the same DRC result.)  Each kit cell sits
  between two coral cells, so a row needs half the kit cells of "K C K" groups.
- a coral row: each meeting of two coral edges once, as  tap a b  groups closed by a tap (the
  tap ties the tapless cells' wells, as in a block).  A meeting is an unordered pair {a, b}
  (a before b in the table) with a R0 or MY and b R0 or MY; for a == b three meetings remain,
  as "a a" both MY is the mirror image of both R0.  One of a, b is a cell being signed off,
  the other one of them or of the `partners` (in the tests: every cell signed off so far).

Rows abut vertically (VSS rails shared), as OpenROAD stacks double-height rows.  Cells are
instances (the kit's from the kit GDS, ours from build/gds), in the run folder only.

    python -m coral.signoff.abutment --run-dir D [--cell CELL ...] [--partner CELL ...] [--gds-dir build/gds] [--check]
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from coral import cells as table
from coral import kit
from coral.signoff.arrays import GDS_DIR, import_cell, prboundary
from coral.tech import TEMPLATE, to_dbu

ORIENTATIONS = ("R0", "MY")


def kit_cell_names(kit_gds: Path = None) -> list:
    """Every top cell of the kit's stdcell GDS, sorted."""
    path = Path(kit_gds or kit.stdcell_gds())
    if not path.is_file():
        raise kit.NoKit(f"kit stdcell GDS missing: {path}")
    ly = db.Layout()
    ly.read(str(path))
    return sorted(c.name for c in ly.top_cells())


class _Row:
    """Places cells left to right in one double-height row at y (dbu)."""

    def __init__(self, top: db.Cell, y: int):
        self.top, self.y, self.x = top, y, 0

    def coral(self, cell: db.Cell, orientation: str):
        w = prboundary(cell).width()
        trans = db.Trans(db.Trans.M90, self.x + w, self.y) if orientation == "MY" else db.Trans(self.x, self.y)
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        self.x += w

    def kit_pair(self, cell: db.Cell):
        """A kit cell R0 in the lower row and MX (VSS on the top rail) in the upper row."""
        w = prboundary(cell).width()
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(self.x, self.y)))
        self.top.insert(db.CellInstArray(cell.cell_index(),
                                         db.Trans(db.Trans.M0, self.x, self.y + to_dbu(TEMPLATE.height))))
        self.x += w


# The kit deck in flat mode: on the abutment layout (each kit and coral cell in many
# different neighbourhoods) its deep mode spends most of its time in the LU rules' stepwise
# growing of every context (measured: 104 s deep, 52 s flat on the same layout, same verdict).
KIT_DRC_MODE = "flat"


def meetings(cells_signed, partners):
    """The coral-coral meetings of the coral row: ((a, orientation), (b, orientation)) with a
    before b in `partners` order, at least one of them in `cells_signed`; a pair of one cell
    with itself once per mirror-distinct meeting."""
    out = []
    for i, a in enumerate(partners):
        for b in partners[i:]:
            if a not in cells_signed and b not in cells_signed:
                continue
            for oa in ORIENTATIONS:
                for ob in ORIENTATIONS:
                    if a == b and (oa, ob) == ("MY", "MY"):
                        continue                      # the mirror image of R0 R0
                    out.append(((a, oa), (b, ob)))
    return out


def build(run_dir, coral_cells=None, gds_dir: Path = GDS_DIR, kit_cells=None,
          name: str = "abut_all_kit", partners=None) -> Path:
    """Write run_dir/<name>.gds (top cell `name`); coral_cells default to every cell of the
    table, kit_cells to every kit stdcell.  The coral row holds each meeting of a cell of
    coral_cells with a cell of coral_cells or `partners` (default: coral_cells alone).
    Returns the path."""
    coral_cells = list(coral_cells or table.names())
    partners = [c for c in table.names() if c in set(coral_cells) | set(partners or [])]
    for c in list(coral_cells) + list(partners or []):
        table.get(c)                                   # unknown names fail before anything is written
    gds_dir = Path(gds_dir)
    kit_gds = kit.stdcell_gds()
    kit_names = list(kit_cells or kit_cell_names(kit_gds))
    ly = db.Layout()
    ly.dbu = 0.001
    ours = {c: import_cell(ly, gds_dir / f"{c}.gds", c) for c in dict.fromkeys(partners + [table.the_tap().name])}
    theirs = [import_cell(ly, kit_gds, k) for k in kit_names]
    top = ly.create_cell(name)
    row_h = to_dbu(TEMPLATE.height)
    rows = 0
    for c in coral_cells:
        row = _Row(top, rows * row_h)
        row.coral(ours[c], "R0")
        for k in theirs:
            for o in ("MY", "R0"):                     # C K C' then C' K C
                row.kit_pair(k)
                row.coral(ours[c], o)
        rows += 1
    row = _Row(top, rows * row_h)
    tap = ours[table.the_tap().name]
    pairs = meetings(coral_cells, partners)
    for (a, oa), (b, ob) in pairs:
        row.coral(tap, "R0")
        row.coral(ours[a], oa)
        row.coral(ours[b], ob)
    row.coral(tap, "R0")
    rows += 1
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    path = run_dir / f"{name}.gds"
    opts = db.SaveLayoutOptions()
    opts.select_cell(top.cell_index())               # only this tree, not the whole kit library
    ly.write(str(path), opts)
    print(f"[abutment] {path}: {len(coral_cells)} coral cell(s), each beside {len(theirs)} kit cells on both "
          f"edges, plus {len(pairs)} coral meetings; {rows} rows, "
          f"{top.dbbox().width():.0f} x {top.dbbox().height():.2f} um", flush=True)
    return path


def check(gds):
    """(kit DRC result, NW.b1 result) of an abutment layout."""
    from coral.signoff import drc, nwb1
    gds = Path(gds)
    return drc.run_drc(gds, gds.parent / "drc", mode=KIT_DRC_MODE), nwb1.check_gds(gds)


def neighbours(cell: str, left: str, right: str, run_dir, gds_dir: Path = GDS_DIR):
    """A small layout for a picture: kit cell `left` | `cell` | kit cell `right` (kit cells R0
    below, MX above).  Returns (gds path, x of the coral cell, its width) in um."""
    table.get(cell)
    ly = db.Layout()
    ly.dbu = 0.001
    kit_gds = kit.stdcell_gds()
    ours = import_cell(ly, Path(gds_dir) / f"{cell}.gds", cell)
    top = ly.create_cell(f"{cell}_neighbours")
    row = _Row(top, 0)
    row.kit_pair(import_cell(ly, kit_gds, left))
    x0 = row.x
    row.coral(ours, "R0")
    row.kit_pair(import_cell(ly, kit_gds, right))
    path = Path(run_dir) / f"{top.name}.gds"
    opts = db.SaveLayoutOptions()
    opts.select_cell(top.cell_index())
    ly.write(str(path), opts)
    return path, x0 * ly.dbu, prboundary(ours).width() * ly.dbu


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="build the all-kit-cells abutment layout")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--cell", action="append", help="coral cell (default: every cell of the table)")
    ap.add_argument("--partner", action="append", help="coral cell paired with --cell in the pairs row "
                    "(default: the --cell cells)")
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    ap.add_argument("--check", action="store_true", help="also run the kit DRC and our NW.b1 check on it")
    args = ap.parse_args(argv)
    gds = build(args.run_dir, args.cell, Path(args.gds_dir), partners=args.partner)
    print(gds)
    if not args.check:
        return 0
    result, wells = check(gds)
    print(result.summary())
    print(wells.summary())
    return 0 if result.clean and wells.clean else 1


if __name__ == "__main__":
    from coral.cli import run
    run(main)
