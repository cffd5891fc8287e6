"""The double-height frame: boundary, DigiBnd, Metal1 rails (VSS, VDD, VSS), the 1.2 V
NWell of the lower half, pSD bands, ThickGateOx over the upper half, the VDDH Metal3 track
and (optionally) the 3.3 V NWell island.  ThickGateOx and the island keep the template's
edge keep-outs (coral/tech.py EDGE_KEEPOUTS), so any kit cell may abut.  Every coral cell starts from it, so the edges
that matter for abutment are the same in every cell."""
import klayout.db as db

from coral.primitives.draw import rect, pin
from coral.tech import TEMPLATE as T, keepout, rule, snap


def frame_width(sites: int) -> float:
    if not isinstance(sites, int) or sites < 1:
        raise ValueError(f"frame: sites={sites!r} must be a whole number >= 1")
    return snap(sites * T.site_w)


def _inset_box(width: float, keepout_name: str, min_width_rule: str, y0: float, y1: float, what: str):
    """(x0, y0, x1, y1): the band y0..y1 with the edge keep-out `keepout_name` from both edges;
    a clear error when what is left is narrower than the layer's minimum width."""
    inset = keepout(keepout_name)
    x0, x1 = inset, snap(width - inset)
    if x1 - x0 < rule(min_width_rule) - 1e-9:
        raise ValueError(f"frame: {width} um leaves a {what} of {x1 - x0:.2f} um between the "
                         f"{inset} um edge keep-outs, below {min_width_rule} {rule(min_width_rule)} um")
    return x0, y0, x1, y1


def hv_nwell_box(width: float):
    """The 3.3 V NWell island of a cell `width` um wide."""
    return _inset_box(width, "3.3 V NWell", "NW.a", T.nw_hv_y0, T.nw_hv_y1, "3.3 V NWell")


def tgo_box(width: float):
    """The upper half's ThickGateOx: kit Activ beside it keeps TGO.b, a coral neighbour's
    ThickGateOx TGO.e."""
    return _inset_box(width, "ThickGateOx", "TGO.f", T.tgo_y0, T.tgo_y1, "ThickGateOx")


def draw_frame(cell: db.Cell, sites: int, hv_well: bool = True):
    w, h = frame_width(sites), T.height
    rect(cell, "prBoundary", 0, 0, w, h)
    rect(cell, "DigiBnd", 0, 0, w, h)
    for net, y in T.rails:
        pin(cell, "Metal1", net, 0, y - T.rail_w / 2, w, y + T.rail_w / 2)
    o = T.nw_edge_overhang
    rect(cell, "NWell", -o, T.nw_lv_y0, w + o, T.nw_lv_y1)
    p = T.psd_edge_overhang
    rect(cell, "pSD", -p, -T.psd_rail_half, w + p, T.psd_rail_half)
    rect(cell, "pSD", -p, h - T.psd_rail_half, w + p, h + T.psd_rail_half)
    rect(cell, "pSD", -p, T.psd_lv_y0, w + p, T.psd_lv_y1)
    rect(cell, "ThickGateOx", *tgo_box(w))
    pin(cell, "Metal3", "VDDH", 0, T.vddh_y - T.vddh_w / 2, w, T.vddh_y + T.vddh_w / 2)
    if hv_well:
        rect(cell, "NWell", *hv_nwell_box(w))
    return w


class FramePCell(db.PCellDeclarationHelper):
    """coral.DoubleHeightFrame: the 2 x 3.78 um template, `sites` x 0.48 um wide."""

    def __init__(self):
        super().__init__()
        self.param("sites", self.TypeInt, "width in 0.48 um sites", default=10)
        self.param("hv_well", self.TypeBoolean, "draw the 3.3 V NWell island", default=True)

    def display_text_impl(self):
        return f"DoubleHeightFrame {self.sites} sites"

    def coerce_parameters_impl(self):
        w = frame_width(self.sites)
        tgo_box(w)
        if self.hv_well:
            hv_nwell_box(w)

    def produce_impl(self):
        draw_frame(self.cell, self.sites, self.hv_well)
