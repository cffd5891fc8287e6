"""LEF view generated from the cell layouts (build/gds/*.gds).

SITE coral_dh_site plus one MACRO per cell of the cell table (coral.cells), in name order:
SIZE from the prBoundary, CLASS from the cell's kind, PINs from pin shapes (<metal>/2, named
by the label on <metal>/25 inside them; signal directions from the table), OBS from every
other Metal1..3 shape.  Output is sorted and fixed-format, so the committed LEF can be compared byte for byte
with a regenerated one.  check_pins() verifies that every LEF pin rectangle lies on a GDS pin
shape of the same name and layer.

    python -m coral.views.lef [--gds-dir D] [--out views/coral_sg13g2.lef]   write
    python -m coral.views.lef --check [LEF]                                  compare + pin check
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

from coral import cells, kit
from coral.primitives.draw import texts
from coral.tech import LAYERS, LIB_NAME, SITE_NAME, TEMPLATE

REPO = Path(__file__).resolve().parents[2]
GDS_DIR = REPO / "build" / "gds"
LEF_PATH = REPO / "views" / f"{LIB_NAME}.lef"
METALS = ("Metal1", "Metal2", "Metal3")     # LEF layer names = tech LEF names
# LEF CLASS by kind of cell (coral.cells.table KINDS); every other kind is plain CORE
CLASS_BY_KIND = {cells.TAP: "CORE WELLTAP", cells.FILL: "CORE SPACER", cells.DECAP: "CORE"}
SUPPLY_USE = {"VDD": "POWER", "VDDH": "POWER", "VSS": "GROUND"}
ABUTMENT_PINS = ("VDD", "VSS")              # the Metal1 rails


class LefError(ValueError):
    pass


def _fmt(v_dbu: int) -> str:
    """um with up to 3 decimals, no trailing zeros (fixed for byte-exact output)."""
    s = f"{v_dbu / 1000:.3f}".rstrip("0").rstrip(".")
    return "0" if s == "-0" else s


def _rects(region: db.Region):
    """Sorted rectangles of a Manhattan region (one canonical decomposition)."""
    rects = []
    for poly in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if not poly.is_box():
            raise LefError(f"non-Manhattan shape {poly} cannot be written as LEF RECT")
        b = poly.bbox()
        rects.append((b.left, b.bottom, b.right, b.top))
    return sorted(rects)


def cell_pins(ly: db.Layout, cell: db.Cell) -> dict:
    """{pin name: {metal: Region}} from pin shapes, named by the labels inside them."""
    pins = {}
    for m in METALS:
        shapes = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[m + ".pin"]))).merged()
        labels = texts(cell, ly.layer(*LAYERS[m + ".text"]))
        for poly in shapes.each():
            names = sorted({t for t, p in labels if poly.inside(p) or db.Region(poly).interacting(
                db.Region(db.Box(p, p).enlarged(1, 1))).count()})
            if len(names) != 1:
                raise LefError(f"{cell.name}: {m} pin shape {poly.bbox().to_dtype(ly.dbu)} has labels {names}; need exactly one")
            pins.setdefault(names[0], {}).setdefault(m, db.Region()).insert(poly)
    return pins


def _pin_header(cell: str, name: str) -> list:
    if name in SUPPLY_USE:
        lines = ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USE[name]} ;"]
        if name in ABUTMENT_PINS:
            lines.append("    SHAPE ABUTMENT ;")
        return lines
    try:
        direction = cells.get(cell).pin(name).direction
    except KeyError as err:
        raise LefError(f"{cell}: layout pin {name!r} is not a supply nor in the cell table: {err.args[0]}") from None
    return [f"    DIRECTION {direction.upper()} ;", "    USE SIGNAL ;"]


def macro_lines(ly: db.Layout, cell: db.Cell) -> list:
    pr = cell.bbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    if pr.empty():
        raise LefError(f"{cell.name}: no prBoundary {LAYERS['prBoundary']}")
    if pr.left != 0 or pr.bottom != 0:
        raise LefError(f"{cell.name}: prBoundary {pr} not at the origin")
    pins = cell_pins(ly, cell)
    cls = CLASS_BY_KIND.get(cells.get(cell.name).kind, "CORE")
    out = [f"MACRO {cell.name}", f"  CLASS {cls} ;", "  ORIGIN 0 0 ;",
           f"  FOREIGN {cell.name} 0 0 ;", f"  SIZE {_fmt(pr.width())} BY {_fmt(pr.height())} ;",
           "  SYMMETRY Y ;", f"  SITE {SITE_NAME} ;"]
    for name in sorted(pins):
        out += [f"  PIN {name}"] + _pin_header(cell.name, name) + ["    PORT"]
        for m in METALS:
            if m in pins[name]:
                out.append(f"      LAYER {m} ;")
                out += [f"        RECT {' '.join(_fmt(v) for v in r)} ;" for r in _rects(pins[name][m])]
        out += ["    END", f"  END {name}"]
    obs = []
    for m in METALS:
        metal = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[m])))
        pin_region = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[m + ".pin"])))
        rest = _rects(metal - pin_region)
        if rest:
            obs.append(f"    LAYER {m} ;")
            obs += [f"      RECT {' '.join(_fmt(v) for v in r)} ;" for r in rest]
    if obs:
        out += ["  OBS"] + obs + ["  END"]
    out.append(f"END {cell.name}")
    return out


def _gds_files(gds_dir: Path):
    """<gds_dir>/<cell>.gds of every cell of the table, in name order (a stray GDS of a
    cell not in the table is no part of the library)."""
    files = [Path(gds_dir) / f"{name}.gds" for name in sorted(cells.names())]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise FileNotFoundError(f"no layout {', '.join(missing)} (run `make cells`)")
    return files


def _load(gds: Path):
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(gds.stem):
        raise LefError(f"{gds} has no top cell {gds.stem!r}")
    return ly, ly.cell(gds.stem)


def generate(gds_dir: Path = GDS_DIR) -> str:
    """The LEF text for every cell of the table (build/gds/<cell>.gds, top cell = cell)."""
    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"SITE {SITE_NAME}", "  CLASS CORE ;", "  SYMMETRY Y ;",
             f"  SIZE {_fmt(round(TEMPLATE.site_w * 1000))} BY {_fmt(round(TEMPLATE.height * 1000))} ;",
             f"END {SITE_NAME}", ""]
    for gds in _gds_files(gds_dir):
        ly, cell = _load(gds)
        if abs(ly.dbu - 0.001) > 1e-12:
            raise LefError(f"{gds}: dbu {ly.dbu}, expected 0.001")
        lines += macro_lines(ly, cell) + [""]
    lines.append("END LIBRARY")
    return "\n".join(lines) + "\n"


def tech_lef_layers() -> set:
    import os
    path = Path(os.environ.get("FLOW_HOME", "")) / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        path = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    return set(re.findall(r"^LAYER\s+(\S+)", path.read_text(), re.M))


def parse_pins(lef_text: str) -> dict:
    """{(macro, pin): [(layer, (x0, y0, x1, y1) in dbu)]} from a LEF text (pins only)."""
    out, macro, pin, layer, in_obs = {}, None, None, None, False
    for raw in lef_text.splitlines():
        w = raw.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]
        elif w[0] == "PIN" and macro:
            pin, layer = w[1], None
            out.setdefault((macro, pin), [])
        elif w[0] == "OBS":
            in_obs = True
        elif w[0] == "END" and len(w) > 1 and w[1] in (pin, macro):
            pin = None if w[1] == pin else pin
            if w[1] == macro:
                macro, in_obs = None, False
        elif w[0] == "END" and in_obs and len(w) == 1 and pin is None:
            in_obs = False
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and pin and not in_obs:
            out[(macro, pin)].append((layer, tuple(round(float(v) * 1000) for v in w[1:5])))
    return out


def check_pins(lef_path: Path = LEF_PATH, gds_dir: Path = GDS_DIR) -> list:
    """Errors: a LEF pin rectangle not covered by a GDS pin shape of the same name and
    layer, a GDS pin missing from the LEF, a layer unknown to the tech LEF."""
    errors = []
    pins = parse_pins(Path(lef_path).read_text())
    known_layers = tech_lef_layers()
    gds_pins = {}
    for gds in _gds_files(gds_dir):
        ly, cell = _load(gds)
        for name, by_layer in cell_pins(ly, cell).items():
            gds_pins[(cell.name, name)] = by_layer
    for key, rects in sorted(pins.items()):
        if key not in gds_pins:
            errors.append(f"{key[0]}.{key[1]}: LEF pin has no GDS pin shape of that name")
            continue
        for layer, (x0, y0, x1, y1) in rects:
            if layer not in known_layers:
                errors.append(f"{key[0]}.{key[1]}: layer {layer} not in the tech LEF")
            shape = gds_pins[key].get(layer, db.Region())
            if not (db.Region(db.Box(x0, y0, x1, y1)) - shape).is_empty():
                errors.append(f"{key[0]}.{key[1]}: {layer} RECT {x0 / 1000} {y0 / 1000} {x1 / 1000} "
                              f"{y1 / 1000} is not on a {key[1]} pin shape")
    for key in sorted(set(gds_pins) - set(pins)):
        errors.append(f"{key[0]}.{key[1]}: GDS pin missing from the LEF")
    return errors


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="generate / check the coral LEF")
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    ap.add_argument("--out", default=str(LEF_PATH))
    ap.add_argument("--check", nargs="?", const=str(LEF_PATH), metavar="LEF",
                    help="compare LEF with a fresh generation and check its pins against the GDS")
    args = ap.parse_args(argv)
    if args.check:
        fresh = generate(Path(args.gds_dir))
        same = Path(args.check).read_text() == fresh
        errors = check_pins(Path(args.check), Path(args.gds_dir))
        print(f"LEF {args.check}: {'equals' if same else 'DIFFERS from'} a fresh generation; "
              f"{len(errors)} pin error(s)")
        for e in errors:
            print(f"  {e}")
        return 0 if same and not errors else 1
    Path(args.out).write_text(generate(Path(args.gds_dir)))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
