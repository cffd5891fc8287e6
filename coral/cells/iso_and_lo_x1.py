"""coral_iso_and_lo_x1: isolation cell on the always-on 3.3 V side, tapless, double height.

Circuit (cdl/coral_iso_and_lo_x1.cdl): hv inverter A -> AN, hv NOR2 (AN, ISO) -> X, all on
VDDH, so X = A & !ISO (ISO = 1 holds X at 0).  No device uses VDD: the 1.2 V core may be off.

Floor plan of the upper half (x grows to the right; the lower half is the bare frame):
  3.3 V NWell : NWell tie, then one pmos stack AN |MP0 A| VDDH |MP1 ISO| NM |MP2 AN| X;
                the island (tie + stack) sets the width: it must fit between the two
                "3.3 V NWell" edge keep-outs (2.09 um), hence 17 sites
  nmos band   : one nmos stack AN |MN0 A| VSS |MN1 ISO| X |MN2 AN| VSS under it, left ends
                aligned; each nmos gate is joined to the pmos gate above it by poly across the
                channel between the bands (the nmos gates are longer, so they drift right by
                0.025, 0.075 and 0.125 um; the poly widens there)
  channel     : the A and ISO gate contacts with a Via1 each up to their Metal2 pins; the
                nmos X drain runs up, right over the MN2/MP2 gate and up to the pmos X drain
  above pmos  : AN (the left column, nmos and pmos drains) runs up the left end and right
                to the MN2/MP2 gate contact above the pmos band
  under nmos  : a VSS bus from both nmos sources to a riser right of the island, up into
                the top VSS rail
Pins: A, ISO and X on Metal2, each on a 0.48 um Metal2 track.  VDDH: via stacks from the tie
and from the VDDH diffusion up to the frame's Metal3 track.  VDD: only the frame's middle rail.
"""
import math

from coral.cells.common import (ISLAND_TIE_W, TIE_TO_PMOS, VIA_M1_HALF, finish, island_tie, new_cell,
                                place_stack as _place_stack, strap as _strap, via1_m1)
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import rect, via_stack, pin
from coral.primitives.frame import hv_nwell_box
from coral.primitives.mos_stack import MosStack
from coral.tech import GRID, TEMPLATE as T, keepout, rule, snap

NAME = "coral_iso_and_lo_x1"
SITES = 17

# Device sizes (um) as in cdl/coral_iso_and_lo_x1.cdl: every nmos 0.5/0.45 (MN0, MN1, MN2),
# every pmos 0.49/0.40 (MP0, MP1, MP2); 0.49 is the whole pmos band.
SIZES = {
    "n": dict(w=0.50, l=0.45),
    "p": dict(w=0.49, l=0.40),
}

def _via1(cell, x, y):
    """Via1 with its Metal1 patch (the Metal2 above is the caller's)."""
    v = rule("V1.a")
    via1_m1(cell, x, y)
    rect(cell, "Via1", x - v / 2, y - v / 2, x + v / 2, y + v / 2)


def _snap_down(x):
    """x rounded down to the manufacturing grid."""
    return round(math.floor(x / GRID + 1e-6) * GRID, 6)


def _track(x):
    """The Metal2 track (x = 0.48 k) nearest x."""
    return snap(round(x / T.m2_pitch_x) * T.m2_pitch_x)


def build(sizes=None):
    sz = dict(SIZES, **(sizes or {}))
    layout, cell = new_cell(NAME, SITES, hv_well=False)
    w = snap(SITES * T.site_w)
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    a, m1b, v = rule("Cnt.a"), rule("M1.b"), rule("V1.a")
    # VSS bus under the nmos band: M1.e above the middle rail
    bus_y0 = snap(T.row_h + T.rail_w / 2 + rule("M1.e"))

    # --- pmos stack in the 3.3 V NWell: AN |MP0| VDDH |MP1| NM |MP2| X, the tie left of it
    p = sz["p"]
    if py0 + p["w"] > T.hv_p_y1 + 1e-9:
        raise ValueError(f"pmos w={p['w']} um exceeds the pmos band {T.hv_p_y1 - py0:.2f} um")
    sp = MosStack("hv", "p", p["w"], p["l"], 3)
    bx0, by0, bx1, by1 = hv_nwell_box(w)
    tie_w = ISLAND_TIE_W
    nx0 = bx0
    tie_x0 = snap(nx0 + rule("NW.e1.dig"))
    gap = TIE_TO_PMOS
    sp_min = snap(tie_x0 + tie_w + gap)
    # slide the stack right (inside the island's slack) until its X drain sits on a Metal2 track
    x_off = sp.diff_center(3)
    sp_x = snap(_track(sp_min + x_off + T.m2_pitch_x / 2 - 1e-6) - x_off)
    if sp_x < sp_min - 1e-9:
        sp_x = snap(sp_x + T.m2_pitch_x)
    nx1 = snap(sp_x + sp.length + rule("NW.c1.dig"))
    if nx1 > bx1 + 1e-9:
        raise ValueError(f"the 3.3 V NWell {nx0:.2f}..{nx1:.2f} um (tie and pmos stack) does not fit its "
                         f"box {bx0:.2f}..{bx1:.2f} um; widen the cell")
    rect(cell, "NWell", nx0, by0, nx1, by1)
    _place_stack(cell, sp, sp_x, py0)
    # pSD of the pmos band reaches up to the top-rail strip (pSD.b: no gap under 0.31)
    psd_x0 = sp_x - rule("pSD.c")
    psd_x1 = sp_x + max(sp.length + rule("pSD.c"), sp.gate_x(2)[1] + rule("pSD.i1"))
    rect(cell, "pSD", psd_x0, py0 + p["w"], psd_x1, T.height - T.psd_rail_half)
    tie_xc = island_tie(cell, tie_x0, py0, p["w"])

    # --- nmos stack in the nmos band: AN |MN0| VSS |MN1| X |MN2| VSS, left end under the pmos'
    n = sz["n"]
    if ny0 + n["w"] > T.hv_n_y1 + 1e-9:
        raise ValueError(f"nmos w={n['w']} um exceeds the nmos band {T.hv_n_y1 - ny0:.2f} um")
    sn = MosStack("hv", "n", n["w"], n["l"], 3)
    sn_x = sp_x
    if sn_x + sn.length > w - keepout("hv Activ") + 1e-9:
        raise ValueError("nmos stack crosses the right hv Activ keep-out; widen the cell")
    _place_stack(cell, sn, sn_x, ny0)
    # poly joins each nmos gate to the pmos gate above it across the channel
    n_top = snap(ny0 + n["w"] + sn.gate_ext_top)
    p_bot = snap(py0 - sp.gate_ext_bot)
    gates = []
    for j in range(3):
        ng, pg = sn.gate_x(j), sp.gate_x(j)
        gx0, gx1 = min(sn_x + ng[0], sp_x + pg[0]), max(sn_x + ng[1], sp_x + pg[1])
        rect(cell, "GatPoly", gx0, n_top - GRID, gx1, p_bot + GRID)     # overlaps both gate ends
        # the span both gates share: a gate contact pad must sit inside it
        gates.append((max(sn_x + ng[0], sp_x + pg[0]), min(sn_x + ng[1], sp_x + pg[1])))

    # ================= routing =================
    pad = a / 2 + rule("Cnt.d")                 # half a gate-contact poly pad
    # channel row: the A and ISO gate contacts (Cnt.e above the nmos Activ, the Via1 patch
    # M1.b above the nmos straps) and the X jog
    n_strap_top = _strap(sn, sn_x, ny0, 0)[3]
    y_ch = snap(max(ny0 + n["w"] + rule("Cnt.e") + a / 2, n_strap_top + m1b + VIA_M1_HALF))
    p_strap_bot = _strap(sp, sp_x, py0, 0)[1]

    # A: gate contact on MN0/MP0 under its Metal2 track
    a_tr = _track(sum(gates[0]) / 2)
    if not (gates[0][0] <= a_tr - pad and a_tr + pad <= gates[0][1]):
        raise ValueError(f"A track x={a_tr} um: its gate-contact pad leaves the A gate {gates[0]}")
    gate_contact(cell, a_tr, y_ch)
    _via1(cell, a_tr, y_ch)
    # ISO: gate contact on MN1/MP1, Metal1 left to the next track (the one right of the gate
    # would crowd the X riser)
    iso_gc = snap(sum(gates[1]) / 2)
    iso_tr = snap(a_tr + T.m2_pitch_x)
    gate_contact(cell, iso_gc, y_ch)
    _via1(cell, iso_tr, y_ch)
    rect(cell, "Metal1", iso_tr, y_ch - a / 2, iso_gc, y_ch + a / 2)

    # VDDH: via stacks from the tie and from the VDDH diffusion up to the Metal3 track
    vy = snap(T.vddh_y - T.vddh_w / 2 + 0.005 + v / 2)          # Via2 inside the track
    tie_strap = _strap(sp, sp_x, py0, 1)          # the tie shares the pmos band's contact span
    rect(cell, "Metal1", tie_xc - a / 2, tie_strap[1], tie_xc + a / 2, tie_strap[3])
    vddh_x = [tie_xc, snap(sp_x + sp.diff_center(1))]
    for x in vddh_x:
        rect(cell, "Metal1", x - VIA_M1_HALF, vy - VIA_M1_HALF, x + VIA_M1_HALF, vy + VIA_M1_HALF)
        via_stack(cell, x, vy, "Metal3")
    pad_m2 = snap(rule("Mn.d") ** 0.5 + 0.0049)                 # via_stack's Metal2 landing pad
    vddh_m2_bot = snap(vy - pad_m2 / 2)

    # Metal2 pins A and ISO: on their tracks, below the VDDH landing pads (Mn.b)
    wire = rule("Mn.a") / 2
    m2_top = _snap_down(vddh_m2_bot - rule("Mn.b"))
    m2_bot = bus_y0                                 # as low as the VSS bus: room to land on
    for name, x in (("A", a_tr), ("ISO", iso_tr)):
        pin(cell, "Metal2", name, x - wire, m2_bot, x + wire, m2_top)

    # X: nmos X drain up to the channel row, right over the MN2/MP2 gate, up to the pmos X drain
    nx_s = _strap(sn, sn_x, ny0, 2)
    px_s = _strap(sp, sp_x, py0, 3)
    x_p = snap((px_s[0] + px_s[2]) / 2)
    rect(cell, "Metal1", nx_s[0], nx_s[1], nx_s[2], y_ch + a / 2)
    rect(cell, "Metal1", nx_s[0], y_ch - a / 2, px_s[2], y_ch + a / 2)
    rect(cell, "Metal1", px_s[0], y_ch - a / 2, px_s[2], px_s[3])
    x_tr = _track(x_p)
    if abs(x_tr - x_p) > 1e-6:
        raise ValueError(f"pmos X drain x={x_p} um is off the Metal2 track {x_tr}")
    xv = snap((p_strap_bot + px_s[3]) / 2)
    _via1(cell, x_p, xv)
    pin(cell, "Metal2", "X", x_p - wire, m2_bot, x_p + wire, snap(xv + v / 2 + rule("Mn.c1")))

    # NM: the shared MP1/MP2 diffusion needs no wire; its strap grows down to the M1.d area
    nm_s = _strap(sp, sp_x, py0, 2)
    nm_y0 = min(_snap_down(nm_s[3] - rule("M1.d") / a), nm_s[1])
    if nm_y0 < y_ch + a / 2 + m1b - 1e-9:
        raise ValueError("NM strap runs into the channel row")
    rect(cell, "Metal1", nm_s[0], nm_y0, nm_s[2], nm_s[3])

    # AN: the left column (nmos and pmos drains) up and right, above the pmos band, to the
    # MN2/MP2 gate contact (Cnt.e above the pmos Activ, M1.e under the top rail)
    an_n = _strap(sn, sn_x, ny0, 0)
    an_p = _strap(sp, sp_x, py0, 0)
    if abs(an_n[0] - an_p[0]) > 1e-6:
        raise ValueError("the AN columns of the nmos and pmos stacks are not aligned")
    top_y0 = snap(max(py0 + p["w"] + rule("Cnt.e"), vy + VIA_M1_HALF + m1b))
    top_y1 = snap(top_y0 + a)
    if top_y1 > T.height - T.rail_w / 2 - rule("M1.e") + 1e-9:
        raise ValueError("AN row above the pmos band runs into the top rail's M1.e space")
    an_gc = snap(sp_x + sum(sp.gate_x(2)) / 2)
    rect(cell, "Metal1", an_n[0], an_n[1], an_n[2], top_y1)
    rect(cell, "GatPoly", sp_x + sp.gate_x(2)[0], py0 + p["w"], sp_x + sp.gate_x(2)[1], top_y0 + a / 2)
    gate_contact(cell, an_gc, snap(top_y0 + a / 2))
    rect(cell, "Metal1", an_n[0], top_y0, an_gc, top_y1)

    # VSS: the bus under the nmos band from both nmos sources to a riser right of everything
    # else, up into the top rail
    bus_y1 = snap(bus_y0 + m1b)
    s0, s3 = _strap(sn, sn_x, ny0, 1), _strap(sn, sn_x, ny0, 3)
    riser_x0 = snap(max(px_s[2], x_p + VIA_M1_HALF, s3[2]) + m1b)
    riser_x1 = snap(riser_x0 + rule("M1.a"))
    for s in (s0, s3):
        rect(cell, "Metal1", s[0], bus_y0, s[2], s[3])
    rect(cell, "Metal1", s0[0], bus_y0, riser_x1, bus_y1)
    rect(cell, "Metal1", riser_x0, bus_y0, riser_x1, T.height)
    return layout, finish(layout, cell)
