"""Test layouts for sign-off, built from build/gds/*.gds into a run folder:

- in_context(cell): tap | cell | tap, abutted on the 0.48 site grid.  Every cell but the tap
  is tapless, so its wells are only tied in this context (used by DRC, NW.b1 and LVS).
- abutment_array(cell): tap | cell R0 | cell MY | cell R0 | tap, with a row of kit
  stdcells below (flipped MX: VSS on y=0) and above (R0: VSS on y=7.56); a cell wider than
  two thirds of 2 x LU.a: tap | R0 | MY | tap | MY | R0 | tap.
The tap is the cell table's tap (coral.cells.the_tap()); tap_partner() is the cell the tap
itself is checked beside.

Kit cells are read from the kit GDS and placed as instances (only in the run folder).

    python -m coral.signoff.arrays CELL --run-dir D
"""
import argparse
from pathlib import Path

import klayout.db as db

from coral import cells, kit
from coral.tech import LAYERS, TEMPLATE, rule, to_dbu

REPO = Path(__file__).resolve().parents[2]
GDS_DIR = REPO / "build" / "gds"
KIT_ROW_PATTERN = ("sg13g2_inv_1", "sg13g2_nand2_1")   # repeated, the rest filled with fill_1
KIT_FILL = "sg13g2_fill_1"


def resolve_gds(cell_or_gds, topcell=None):
    """(gds path, top cell) from a cell name (build/gds/<cell>.gds) or a GDS path."""
    text = str(cell_or_gds)
    path = Path(text)
    if path.suffix in (".gds", ".gz", ".oas") or path.is_file():
        if not path.is_file():
            raise FileNotFoundError(f"GDS {path} does not exist")
        if topcell is None:
            ly = db.Layout()
            ly.read(str(path))
            tops = [c.name for c in ly.top_cells()]
            if len(tops) != 1:
                raise ValueError(f"{path} has {len(tops)} top cells {tops}; give --topcell")
            topcell = tops[0]
        return path.resolve(), topcell
    path = GDS_DIR / f"{text}.gds"
    if not path.is_file():
        raise FileNotFoundError(f"cell {text!r}: {path} missing (run `make cells`)")
    return path.resolve(), topcell or text


def read_top(cell_or_gds, topcell=None):
    """(layout, top cell) read from a cell name or a GDS path."""
    gds, topcell = resolve_gds(cell_or_gds, topcell)
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(topcell):
        raise ValueError(f"{gds} has no cell {topcell!r}")
    return ly, ly.cell(topcell)


def prboundary(cell: db.Cell) -> db.Box:
    box = cell.bbox_per_layer(cell.layout().layer(*LAYERS["prBoundary"]))
    if box.empty():
        raise ValueError(f"cell {cell.name} has no prBoundary {LAYERS['prBoundary']}")
    return box


def import_cell(target: db.Layout, gds: Path, name: str) -> db.Cell:
    """Copy cell `name` (and its subtree) from `gds` into `target` under the same name.
    Reading into a separate layout first keeps equally named sub cells of different files
    (PCell variants) apart."""
    if target.has_cell(name):
        return target.cell(name)
    src = db.Layout()
    src.read(str(gds))
    if not src.has_cell(name):
        raise ValueError(f"{gds} has no cell {name!r}")
    if abs(src.dbu - target.dbu) > 1e-12:
        raise ValueError(f"{gds}: dbu {src.dbu} differs from {target.dbu}")
    cell = target.create_cell(name)
    cell.copy_tree(src.cell(name))
    return cell


def _new_layout() -> db.Layout:
    ly = db.Layout()
    ly.dbu = 0.001
    return ly


def _check_site(cell: db.Cell) -> int:
    box = prboundary(cell)
    site = to_dbu(TEMPLATE.site_w)
    if box.left != 0 or box.bottom != 0 or box.width() % site:
        raise ValueError(f"{cell.name}: prBoundary {box} not at origin or width not a multiple "
                         f"of the {TEMPLATE.site_w} um site")
    return box.width()


def _place_row(top: db.Cell, cells, mirror_x: bool, y: int) -> int:
    """Place cells left to right from x=0; mirror=True flips about the x axis (MX)."""
    x = 0
    for cell in cells:
        w = prboundary(cell).width()
        trans = db.Trans(db.Trans.M0, x, y) if mirror_x else db.Trans(x, y)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        x += w
    return x


def _place_dh(top: db.Cell, sequence) -> int:
    """sequence: (cell, mirrored_about_y).  MY cells are placed so they still span x..x+w."""
    x = 0
    for cell, my in sequence:
        w = _check_site(cell)
        trans = db.Trans(db.Trans.M90, x + w, 0) if my else db.Trans(x, 0)
        top.insert(db.CellInstArray(cell.cell_index(), trans))
        x += w
    return x


def _write(ly: db.Layout, top: db.Cell, run_dir, flat=False) -> Path:
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    if flat:
        top.flatten(True)
    path = run_dir / f"{top.name}.gds"
    opts = db.SaveLayoutOptions()
    opts.select_cell(top.cell_index())   # only this tree, not the whole kit library
    ly.write(str(path), opts)
    return path


def tap_name(tap: str | None = None) -> str:
    """The tap to place beside a cell: `tap`, else the cell table's tap."""
    return cells.get(tap).name if tap else cells.the_tap().name


def tap_partner() -> str:
    """The cell the tap is checked beside (LVS, NW.b1 of a damaged tap): the first cell of
    the table that is not a tap and has devices (the kit deck extracts nothing without)."""
    for c in cells.cells():
        if not c.is_tap and c.has_devices:
            return c.name
    raise ValueError(f"the cell table has no cell with devices to check the tap beside; cells: "
                     f"{', '.join(cells.names())}")


def in_context(cell: str, run_dir=".", tap: str | None = None, flat=False,
               gds_dir: Path = GDS_DIR) -> Path:
    """tap | cell | tap as run_dir/ctx_<cell>.gds (top cell ctx_<cell>)."""
    cell, tap = cells.get(cell).name, tap_name(tap)
    ly = _new_layout()
    tap_c = import_cell(ly, Path(gds_dir) / f"{tap}.gds", tap)
    cell_c = import_cell(ly, Path(gds_dir) / f"{cell}.gds", cell)
    top = ly.create_cell(f"ctx_{cell}")
    _place_dh(top, [(tap_c, False), (cell_c, False), (tap_c, False)])
    return _write(ly, top, run_dir, flat)


def kit_row_cells(ly: db.Layout, width: int):
    """Kit cells tiling `width` (dbu): inv_1, nand2_1, ... then fill_1 to the end."""
    gds = kit.stdcell_gds()
    if not gds.is_file():
        raise kit.NoKit(f"kit stdcell GDS missing: {gds}")
    pattern = [import_cell(ly, gds, n) for n in KIT_ROW_PATTERN]
    fill = import_cell(ly, gds, KIT_FILL)
    row, x, i = [], 0, 0
    while True:
        c = pattern[i % len(pattern)]
        if x + prboundary(c).width() > width:
            break
        row.append(c)
        x += prboundary(c).width()
        i += 1
    fw = prboundary(fill).width()
    if (width - x) % fw:
        raise ValueError(f"row width {width} dbu is not a multiple of {KIT_FILL} width {fw}")
    row += [fill] * ((width - x) // fw)
    return row


def abutment_array(cell: str, run_dir=".", tap: str | None = None,
                   gds_dir: Path = GDS_DIR, name: str = "array_abut") -> Path:
    """tap, cell R0, MY, R0, tap; kit rows abutting below (MX) and above (R0).  A cell so wide
    that three copies would leave their middle beyond LU.a of both taps (which no tap pitch of
    the flow allows) shows its two meetings between taps of their own: tap, R0, MY, tap, MY,
    R0, tap."""
    cell, tap = cells.get(cell).name, tap_name(tap)
    ly = _new_layout()
    tap_c = import_cell(ly, Path(gds_dir) / f"{tap}.gds", tap)
    sh_c = import_cell(ly, Path(gds_dir) / f"{cell}.gds", cell)
    top = ly.create_cell(name)
    t, r0, my = (tap_c, False), (sh_c, False), (sh_c, True)
    wide = 3 * sh_c.bbox().width() > 2 * to_dbu(rule("LU.a"))
    width = _place_dh(top, [t, r0, my, t, my, r0, t] if wide else [t, r0, my, r0, t])
    row = kit_row_cells(ly, width)
    _place_row(top, row, True, 0)                               # below: VSS rail on y=0
    _place_row(top, row, False, to_dbu(TEMPLATE.height))        # above: VSS rail on y=7.56
    return _write(ly, top, run_dir)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="build sign-off test layouts")
    ap.add_argument("cell", help=f"one of {', '.join(cells.names())}")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    args = ap.parse_args(argv)
    print(in_context(args.cell, args.run_dir, gds_dir=Path(args.gds_dir)))
    print(abutment_array(args.cell, args.run_dir, gds_dir=Path(args.gds_dir)))
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
