"""coral_tap_dh: the double-height tap.  ptap under both VSS rails, ntap for the 1.2 V NWell
under the middle VDD rail, and a tie for the 3.3 V NWell island up to the VDDH Metal3 track.
Width: the 3.3 V island must hold a contacted ntap (Cnt.a + 2 Cnt.c.digibnd, NW.e1.dig on
both sides) between the two "3.3 V NWell" edge keep-outs: 0.74 + 2 x 2.09 = 4.92 um, so
11 sites (5.28 um)."""
from coral.cells.common import new_cell, finish
from coral.primitives.draw import rect, via_stack
from coral.primitives.frame import hv_nwell_box
from coral.primitives.library import place
from coral.tech import TEMPLATE as T, rule, snap

NAME = "coral_tap_dh"
SITES = 11


def build():
    layout, cell = new_cell(NAME, SITES)
    w = snap(SITES * T.site_w)
    # rail taps: full-width Activ under each rail, Cont on the kit grid 0.16 + 0.48k so
    # contacts of abutting cells never merge into bars (CntB)
    rail_tie = {"length": w, "height": 2 * T.tap_half, "pitch": T.site_w,
                "first": T.tap_cont_x0 + rule("Cnt.a") / 2, "psd": False}
    for net, y in T.rails:
        kind = "ntap" if net == "VDD" else "ptap"
        place(cell, "TieRow", dict(rail_tie, kind=kind), 0.0, y - T.tap_half)
    # 3.3 V NWell tie: NW.e1.dig inside the island, TGO.a inside ThickGateOx; a column of
    # Cont, Metal1 over it and a via stack up to the VDDH track
    nx0, ny0, nx1, ny1 = hv_nwell_box(w)
    e = rule("NW.e1.dig")
    tx0, tx1 = snap(nx0 + e), snap(nx1 - e)
    ty0, ty1 = snap(ny0 + e), snap(min(ny1 - e, T.tgo_y1 - rule("TGO.a")))
    pitch = rule("Cnt.a") + rule("Cnt.b")
    n = int((ty1 - ty0 - 2 * rule("Cnt.c.digibnd") - rule("Cnt.a")) // pitch) + 1
    first = snap((ty1 - ty0 - (n - 1) * pitch) / 2)
    place(cell, "TieRow", {"kind": "ntap", "length": snap(ty1 - ty0), "height": snap(tx1 - tx0),
                           "pitch": pitch, "first": first, "psd": False, "vertical": True}, tx0, ty0)
    xc = snap((tx0 + tx1) / 2)
    v = rule("V1.a")
    vy = snap(T.vddh_y - T.vddh_w / 2 + 0.005 + v / 2)   # Via2 inside the track (Mn.c)
    half = v / 2 + 0.01                                   # V1.c around Via1
    rect(cell, "Metal1", xc - half, ty0 + first - rule("Cnt.a") / 2 - rule("M1.c1"),
         xc + half, max(ty0 + first + (n - 1) * pitch + rule("Cnt.a") / 2, vy + v / 2) + rule("M1.c1"))
    via_stack(cell, xc, vy, "Metal3")
    return layout, finish(layout, cell)
