"""The abutment layout: every coral cell beside every kit stdcell, and beside every coral cell.

One layout per coral cell (or one for several), each checked by one kit DRC run and one NW.b1
check (tests/test_abutment.py: one layout per cell of the table, so the runs spread over the
workers):

- kit rows: for each coral cell C and each of its orientations (R0, MY) one double-height
  row of groups  K | C | K , one group per cell K of the kit's sg13g2_stdcell.gds (fill,
  decap, tie and antenna cells included), K R0 in the lower row and MX in the upper row, on
  the left and on the right of C; the groups abut each other.
- a coral row: every ordered pair (a, b) of coral cells that holds C (a or b) in both
  orientations as  tap | a | b | tap  (the tap ties the tapless cells' wells, as in a block);
  the other cell of a pair is any of the `partners` (in the tests: every cell of the table).

Rows abut vertically (VSS rails shared), as OpenROAD stacks double-height rows.  Cells are
instances (the kit's from the kit GDS, ours from build/gds), in the run folder only.

    python -m coral.signoff.abutment --run-dir D [--cell CELL ...] [--partner CELL ...] [--gds-dir build/gds]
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


def build(run_dir, coral_cells=None, gds_dir: Path = GDS_DIR, kit_cells=None,
          name: str = "abut_all_kit", partners=None) -> Path:
    """Write run_dir/<name>.gds (top cell `name`); coral_cells default to every cell of the
    table, kit_cells to every kit stdcell.  The pairs row holds every ordered pair of coral
    cells of which one is in coral_cells and the other in coral_cells or `partners` (default:
    coral_cells alone).  Returns the path."""
    coral_cells = list(coral_cells or table.names())
    partners = list(dict.fromkeys(coral_cells + list(partners or [])))
    for c in partners:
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
        for o in ORIENTATIONS:
            row = _Row(top, rows * row_h)
            for k in theirs:
                row.kit_pair(k)
                row.coral(ours[c], o)
                row.kit_pair(k)
            rows += 1
    row = _Row(top, rows * row_h)
    tap = ours[table.the_tap().name]
    pairs = [(a, b) for a in partners for b in partners if a in coral_cells or b in coral_cells]
    for a, b in pairs:
        for oa in ORIENTATIONS:
            for ob in ORIENTATIONS:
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
    print(f"[abutment] {path}: {len(coral_cells)} coral cell(s) x {len(ORIENTATIONS)} orientations "
          f"beside {len(theirs)} kit cells, plus {len(pairs)} coral pairs; {rows} rows, "
          f"{top.dbbox().width():.0f} x {top.dbbox().height():.2f} um", flush=True)
    return path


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
    args = ap.parse_args(argv)
    print(build(args.run_dir, args.cell, Path(args.gds_dir), partners=args.partner))
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
