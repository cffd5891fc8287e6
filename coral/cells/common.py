"""Helpers every cell builder uses: a fresh cell holding the frame, PCell placement, flattening,
and the small pieces every cell draws the same way (a MosStack placed, its straps, a Via1 with
its Metal1 patch, the lower half's lv rows)."""
import klayout.db as db

from coral.primitives.draw import rect
from coral.primitives.library import place
from coral.primitives.mos_stack import MosStack
from coral.tech import DBU, TEMPLATE as T, rule, snap

VIA_M1_HALF = 0.15   # Metal1 patch of 0.30 x 0.30 under a Via1: V1.c1 endcaps and M1.d area
# the lower half's lv rows, as in a kit row: nmos pSD.j above the VSS-rail strip, pmos NW.c
# inside the 1.2 V NWell
LV_N_Y0 = snap(T.psd_rail_half + rule("pSD.j"))
LV_P_Y0 = snap(T.nw_lv_y0 + rule("NW.c"))
# an island's NWell tie: one column of Cont across it, Cnt.c (in DigiBnd) on both sides
ISLAND_TIE_W = snap(rule("Cnt.a") + 2 * rule("Cnt.c.digibnd"))
# the tie -> the island's first pmos Activ: Act.b; the pmos' pSD (pSD.c before its Activ)
# Cnt.g1 past the tie's contact, and pSD.d1 from the tie's Activ
TIE_TO_PMOS = max(rule("Act.b"), rule("pSD.c") + rule("Cnt.g1") - rule("Cnt.c.digibnd"),
                  rule("pSD.c") + rule("pSD.d1"))


def fits(what, top, limit):
    """`what` reaches up to `top` (um): no higher than `limit`."""
    if top > limit + 1e-9:
        raise ValueError(f"{what} reaches {top:.2f} um, above {limit:.2f} um")


def mid(a, b):
    return snap((a + b) / 2)


def gate_span(s: MosStack, x0, j):
    """(x0, x1) of gate j of a stack placed at x0."""
    g0, g1 = s.gate_x(j)
    return snap(x0 + g0), snap(x0 + g1)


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


def place_stack(cell, s: MosStack, x0, y0):
    """Place the MosStack PCell with the geometry `s` at (x0, y0)."""
    place(cell, "MosStack", {"flavor": s.flavor, "polarity": s.polarity, "w": s.w, "l": s.l, "nf": s.nf,
                             "gate_ext_bot": s.gate_ext_bot, "gate_ext_top": s.gate_ext_top,
                             "lengths": ",".join(str(x) for x in s.lengths),
                             "widths": ",".join(str(x) for x in s.widths)}, x0, y0)


def strap(s: MosStack, x0, y0, i):
    """The Metal1 strap of diffusion i of a stack placed at (x0, y0)."""
    sx0, sy0, sx1, sy1 = s.m1_strap(i)
    return x0 + sx0, y0 + sy0, x0 + sx1, y0 + sy1


def via1_m1(cell, x, y):
    """The Metal1 patch under a Via1 centred on (x, y)."""
    h = VIA_M1_HALF
    rect(cell, "Metal1", x - h, y - h, x + h, y + h)


def lv_pmos_fits(w, what):
    """An lv pmos of width w from LV_P_Y0 keeps pSD.i below the VDD rail's pSD."""
    if LV_P_Y0 + w > T.psd_lv_y1 - rule("pSD.i") + 1e-9:
        raise ValueError(f"{what} w={w} um does not fit under the VDD rail")


def lv_inverter(cell, n: dict, p: dict, x: float):
    """The lower half's lv inverter at x: the nmos (n: w, l) on LV_N_Y0, the pmos above it on
    LV_P_Y0, the nmos gate running up into the pmos gate.  Returns the (nmos, pmos) stacks."""
    inv_n = MosStack("lv", "n", n["w"], n["l"], 1, gate_ext_top=snap(LV_P_Y0 - LV_N_Y0 - n["w"]))
    inv_p = MosStack("lv", "p", p["w"], p["l"], 1)
    lv_pmos_fits(inv_p.w, "lv pmos")
    place_stack(cell, inv_n, x, LV_N_Y0)
    place_stack(cell, inv_p, x, LV_P_Y0)
    return inv_n, inv_p


def vss_bus(cell, left, right, joined):
    """VSS of the upper half: the outer straps `left` and `right` of the margin nmos run up
    into the top rail; a bus under the nmos band (M1.e above the VDD rail) joins `left` to the
    source strap `joined` of a band device.  Straps are (x0, y0, x1, y1)."""
    bus_y0 = snap(T.row_h + T.rail_w / 2 + rule("M1.e"))
    bus_y1 = snap(bus_y0 + rule("M1.b"))
    rect(cell, "Metal1", left[0], bus_y0, left[2], T.height)
    rect(cell, "Metal1", right[0], right[1], right[2], T.height)
    rect(cell, "Metal1", left[0], bus_y0, joined[2], bus_y1)
    rect(cell, "Metal1", joined[0], bus_y0, joined[2], joined[3])


def pmos_island(cell, nwell, stacks):
    """The 3.3 V NWell `nwell` (x0, y0, x1, y1): its tie at the left (NW.e1.dig inside), then
    the pmos `stacks` left to right on the pmos band, the first TIE_TO_PMOS after the tie, the
    others Act.b apart, the last NW.c1.dig inside the NWell; one pSD over them up to the
    top-rail strip (pSD.b: no gap under 0.31).  Returns the stacks' x, the tie's contact x and
    the pSD's right edge."""
    nx0, _, nx1, _ = nwell
    py0 = T.hv_p_y0
    pw = max(s.w for s in stacks)
    fits("pmos", py0 + pw, T.hv_p_y1)
    tie_x0 = snap(nx0 + rule("NW.e1.dig"))
    xs = [snap(tie_x0 + ISLAND_TIE_W + TIE_TO_PMOS)]
    for s in stacks[:-1]:
        xs.append(snap(xs[-1] + s.length + rule("Act.b")))
    end = xs[-1] + stacks[-1].length
    if end > nx1 - rule("NW.c1.dig") + 1e-9:
        raise ValueError(f"pmos {xs[0]:.2f}..{end:.2f} um does not fit the 3.3 V NWell {nx0:.2f}..{nx1:.2f} um "
                         "with its tie; widen the cell")
    rect(cell, "NWell", *nwell)
    for s, x in zip(stacks, xs):
        place_stack(cell, s, x, py0)
    last = stacks[-1]
    psd_x1 = snap(xs[-1] + max(last.length + rule("pSD.c"), last.gate_x(last.nf - 1)[1] + rule("pSD.i1")))
    rect(cell, "pSD", xs[0] - rule("pSD.c"), py0 + pw, psd_x1, T.height - T.psd_rail_half)
    return xs, island_tie(cell, tie_x0, py0, pw), psd_x1


def island_tie(cell, x0, y0, length):
    """An ntap (no pSD) running up from (x0, y0), `length` tall and ISLAND_TIE_W wide, Cont at
    the minimum pitch from its middle; returns the x of its contacts."""
    place(cell, "TieRow", {"kind": "ntap", "length": length, "height": ISLAND_TIE_W,
                           "pitch": rule("Cnt.a") + rule("Cnt.b"), "first": snap(length / 2),
                           "psd": False, "vertical": True}, x0, y0)
    return snap(x0 + ISLAND_TIE_W / 2)
