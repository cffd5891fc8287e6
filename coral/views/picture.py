"""PNG pictures, drawn with the kit's layer colours: a cell (or any GDS), and a cell between
its worst kit neighbours with the template's edge keep-outs outlined.

    python -m coral.views.picture build/gds/CELL.gds out.png [TOP]
    python -m coral.views.picture --abutment CELL out.png [--gds-dir build/gds]
"""
import argparse
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from coral import kit

MARKER_COLOUR = 0xd00000


def render(gds: Path, png: Path, top: str = None, width: int = 1400, markers=()):
    """Draw `gds` (top cell `top`) into `png`; markers: boxes (um, db.DBox) outlined on top."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    lyp = kit.tech_dir("klayout") / "tech" / "sg13g2.lyp"
    if lyp.exists():
        view.load_layer_props(str(lyp))
    if top:
        cv = view.active_cellview()
        cv.cell = cv.layout().cell(top)
    view.max_hier()
    view.zoom_fit()
    keep = []                                  # markers live as long as their Python objects
    for box in markers:
        m = lay.Marker(view)
        m.set_box(box)
        m.frame_color = MARKER_COLOUR
        m.line_width = 2
        m.dither_pattern = -1                  # outline only
        keep.append(m)
    bbox = view.active_cellview().cell.dbbox()
    height = int(width * bbox.height() / max(bbox.width(), 1e-6)) + 1
    view.save_image(str(png), width, max(height, 200))
    return png


def abutment(cell: str, png: Path, gds_dir: Path, width: int = 1800) -> Path:
    """`cell` between the kit cells that set its edge keep-outs: on the left the worst for
    the 3.3 V NWell (NW.b1), on the right the worst for ThickGateOx (TGO.b); every keep-out
    zone of the upper half outlined."""
    from coral.signoff import abutment as layouts, kit_neighbours
    from coral.tech import EDGE_KEEPOUTS
    worst = {m.key: m.worst[0] for m in kit_neighbours.measure()}
    with tempfile.TemporaryDirectory() as tmp:
        gds, x0, w = layouts.neighbours(cell, worst["nw_nwell"], worst["tgo_activ"], tmp, gds_dir)
        zones = []
        for ko in EDGE_KEEPOUTS.values():
            zones += [db.DBox(x0, ko.y0, x0 + ko.um, ko.y1), db.DBox(x0 + w - ko.um, ko.y0, x0 + w, ko.y1)]
        return render(gds, png, width=width, markers=zones)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("source", help="a GDS file, or with --abutment a cell of the table")
    ap.add_argument("png", type=Path)
    ap.add_argument("top", nargs="?")
    ap.add_argument("--abutment", action="store_true", help="the cell between its worst kit neighbours")
    ap.add_argument("--gds-dir", type=Path, default=Path("build/gds"))
    args = ap.parse_args(argv)
    if args.abutment:
        abutment(args.source, args.png, args.gds_dir)
    else:
        render(Path(args.source), args.png, args.top)
    print(args.png)
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
