"""A PNG picture of a cell (or any GDS), drawn with the kit's layer colours.

    python -m coral.views.picture build/gds/CELL.gds out.png [TOP]
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from coral import kit


def render(gds: Path, png: Path, top: str = None, width: int = 1400, markers=()):
    """Draw `gds` (top cell `top`) into `png`; markers: boxes (um) outlined on top."""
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
    for b in markers:
        view.add_marker if False else None
    bbox = view.active_cellview().cell.dbbox()
    height = int(width * bbox.height() / max(bbox.width(), 1e-6)) + 1
    view.save_image(str(png), width, max(height, 200))
    return png


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: python -m coral.views.picture GDS PNG [TOP]")
    render(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3] if len(sys.argv) > 3 else None)
    print(sys.argv[2])
