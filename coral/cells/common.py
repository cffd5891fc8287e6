"""Helpers every cell builder uses: a fresh cell holding the frame, PCell placement, flattening."""
import klayout.db as db

from coral.primitives.library import place
from coral.tech import DBU


def new_cell(name: str, sites: int, hv_well: bool = True):
    """A layout with one top cell `name` holding the double-height frame."""
    if not name.startswith("coral_"):
        raise ValueError(f"cell name {name!r} must start with 'coral_'")
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    place(cell, "DoubleHeightFrame", {"sites": sites, "hv_well": hv_well})
    return layout, cell


def finish(layout: db.Layout, cell: db.Cell):
    """Flatten the PCell instances into plain shapes, merge each layer, drop the variants."""
    cell.flatten(-1, True)
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype == 25:       # texts stay as they are
            continue
        shapes = cell.shapes(li)
        region = db.Region(shapes)
        region.merge()
        shapes.clear()
        shapes.insert(region)
    for ci in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        if layout.is_valid_cell_index(ci):
            layout.delete_cell(ci)
    return cell
