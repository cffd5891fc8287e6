"""coral_ls_dn_x1: 3.3 V (VDDH) -> 1.2 V (VDD) down-shifter, tapless, double height.

Circuit (cdl/coral_ls_dn_x1.cdl): hv inverter A -> AN on VDD (MP0 three fingers, MN0), then
an lv inverter AN -> X on VDD (MN1, MP1).  Only thick-oxide gates see A.  MP0's body is VDD,
not VDDH: its NWell island is tied to VDD, so the 1.2 V domain never forward-biases into
VDDH (and VDDH may be off).  Nothing in the cell touches VDDH: it only passes on its Metal3
track.

Why these sizes: tpHL (A falls, X falls) is AN rising through MP0, a thick-oxide pmos with
only VDD of gate drive, into AN's capacitance; MP0 fills the pmos band (0.49 um) per finger,
so only more fingers make it stronger.  Three fingers beat the kit's LevelDown core at both
corners after extraction; the island then needs 17 sites (a fourth finger needs 18).  tpLH
(A rises) is MN0 pulling AN down, then MP1: MN0 at 0.70 (the band allows 0.93) buys tpLH and
keeps tpHL about 6 % under the kit's at slow; a larger lv inverter costs more tpHL than it
gives tpLH (extracted, 5 fF: MP1 1.2 um -3 ps tpLH, +15 ps tpHL).

Floor plan of the upper half (x grows to the right):
  island      : the template's NWell box (2.09 um from both edges) holds a VDD tie and the
                stack VDD |MP0| AN |MP0| VDD |MP0| AN; tie + stack + enclosures need 3.63 um,
                so the cell is 17 sites (16 leave 3.50 um)
  VDD         : one Metal1 line from the middle rail up the tie, a bar above the pmos band
                joins the tie and MP0's two sources
  AN          : a short Metal1 bar just under the pmos band joins MP0's two drains (under
                the VDD source between them, M1.b from its strap); from the left drain one
                straight line down over MN0's drain to the lv gate contact just above the rail
  nmos band   : MN0 right under MP0 (AN |A| VSS), its drain under MP0's left AN diffusion;
                VSS jogs right, VSS_CLEAR past MP0's right drain, and goes up to the top rail
  A           : one GatPoly bar between the bands joins the MP0 gates and MN0's gate; the pin
                is Metal1 over its contact left of the AN line (the AN bar takes the space
                right of it), on the Metal1 track y=5.88 and the Metal2 track x=3.36
Lower half: the lv inverter AN -> X; its gate poly runs up under the VDD rail to AN's contact
just above the rail; X on the Metal2 track x=2.88 so a via lands on the pin.
"""
import math

from coral.cells.common import (ISLAND_TIE_W, LV_N_Y0, LV_P_Y0, TIE_TO_PMOS, finish, island_tie,
                                lv_pmos_fits, new_cell, place_stack as _place_stack, strap as _strap)
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import rect, pin
from coral.primitives.frame import hv_nwell_box
from coral.primitives.mos_stack import MosStack
from coral.tech import TEMPLATE as T, rule, snap

NAME = "coral_ls_dn_x1"
SITES = 17

# Device sizes (um), as in cdl/coral_ls_dn_x1.cdl
SIZES = {
    "in_p": dict(w=0.49, l=0.40, nf=3),   # MP0, hv pmos 1.47/0.40 as three fingers of the whole pmos band
    "in_n": dict(w=0.70, l=0.45),         # MN0, hv nmos: wider than 0.50 for tpLH, narrower than
                                          # the band (0.93) to keep tpHL's margin at slow
    "out_n": dict(w=0.50, l=0.13),        # MN1, lv
    "out_p": dict(w=1.00, l=0.13),        # MP1, lv
}

A_TRACK_Y = 5.88     # Metal1 track (14 x 0.42) the A pin lies on
A_PIN_H = 0.24       # A pin height: covers the track's 0.16 um wire with margin
X_TRACK_X = 2.88     # Metal2 track (6 x 0.48) over the X pin
VSS_CLEAR = 0.58     # VSS line to MP0's last (AN) strap: M1.b would allow 0.18, but there
                     # AN's coupling to VSS cost 7 ps of tpHL at slow (extracted); past 0.58 no more gain


def build(sizes=None):
    sz = dict(SIZES, **(sizes or {}))
    layout, cell = new_cell(NAME, SITES, hv_well=False)
    w = snap(SITES * T.site_w)
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    m1b, a, c1 = rule("M1.b"), rule("Cnt.a"), rule("M1.c1")
    pad = a / 2 + rule("Cnt.d")               # half a gate-contact poly pad
    a_m1 = a / 2 + c1                          # half the gate contact's Metal1 (endcaps in x)

    # --- the NWell island (tied to VDD), the whole template box
    bx0, by0, bx1, by1 = hv_nwell_box(w)
    rect(cell, "NWell", bx0, by0, bx1, by1)

    # --- A poly bar under the pmos band, centred on the A pin's Metal1 track
    bar_y0, bar_y1 = snap(A_TRACK_Y - pad), snap(A_TRACK_Y + pad)

    # --- MP0: VDD tie, then VDD |A| AN |A| VDD |A| AN (even diffusions VDD, odd AN); gates
    # reach down into the A bar
    ip = sz["in_p"]
    if ip["nf"] < 2:
        raise ValueError(f"MP0 nf={ip['nf']}: the floor plan needs AN between two VDD sources")
    if py0 + ip["w"] > T.hv_p_y1 + 1e-9:
        raise ValueError(f"MP0 finger w={ip['w']} um exceeds the pmos band {T.hv_p_y1 - py0:.2f} um")
    sp = MosStack("hv", "p", ip["w"], ip["l"], ip["nf"], gate_ext_bot=snap(py0 - bar_y0))
    tie_w = ISLAND_TIE_W
    tie_x0 = snap(bx0 + rule("NW.e1.dig"))
    tie_xc = snap(tie_x0 + tie_w / 2)
    gap = TIE_TO_PMOS
    # the A contact sits between the tie's VDD line and MP0's first AN diffusion, on the first
    # Metal2 track past the VDD line that is not X's
    a_xc = snap(T.m2_pitch_x * math.ceil((tie_xc + a / 2 + m1b + a_m1) / T.m2_pitch_x - 1e-6))
    if abs(a_xc - X_TRACK_X) < 1e-6:
        a_xc = snap(a_xc + T.m2_pitch_x)
    sp_x = snap(max(tie_x0 + tie_w + gap, a_xc + a_m1 + m1b + a / 2 - sp.diff_center(1)))
    if sp_x + sp.length > bx1 - rule("NW.c1.dig") + 1e-9:
        raise ValueError(f"MP0 {sp_x:.2f}..{sp_x + sp.length:.2f} um does not fit the island "
                         f"{bx0:.2f}..{bx1:.2f} um with its tie; widen the cell")
    _place_stack(cell, sp, sp_x, py0)
    # pSD of the pmos band reaches up to the top-rail strip (pSD.b: no gap under 0.31)
    psd_x0 = sp_x - rule("pSD.c")
    psd_x1 = sp_x + max(sp.length + rule("pSD.c"), sp.gate_x(sp.nf - 1)[1] + rule("pSD.i1"))
    rect(cell, "pSD", psd_x0, py0 + ip["w"], psd_x1, T.height - T.psd_rail_half)
    island_tie(cell, tie_x0, py0, ip["w"])

    # --- MN0 in the nmos band under MP0: AN |A| VSS, its drain right under MP0's first AN
    # diffusion (AN is one straight Metal1 line), its gate up into the A bar
    inn = sz["in_n"]
    if ny0 + inn["w"] > T.hv_n_y1 + 1e-9:
        raise ValueError(f"MN0 w={inn['w']} um exceeds the nmos band {T.hv_n_y1 - ny0:.2f} um")
    mn = MosStack("hv", "n", inn["w"], inn["l"], 1, gate_ext_top=snap(bar_y1 - ny0 - inn["w"]))
    an_x = snap(sp_x + sp.diff_center(1))
    mn_x = snap(an_x - mn.diff_center(0))
    _place_stack(cell, mn, mn_x, ny0)
    rect(cell, "GatPoly", min(sp_x + sp.gate_x(0)[0], a_xc - pad), bar_y0,
         max(sp_x + sp.gate_x(sp.nf - 1)[1], mn_x + mn.gate_x(0)[1]), bar_y1)

    # --- lv inverter in the lower half: X |AN| supply, X on a Metal2 track; its gate poly
    # runs up under the VDD rail to AN's contact just above it (left of MN0, Gat.b)
    an_y = snap(T.row_h + T.rail_w / 2 + rule("M1.e") + a / 2)          # M1.e from the rail
    n_y0, p_y0 = LV_N_Y0, LV_P_Y0
    on, op = sz["out_n"], sz["out_p"]
    inv_n = MosStack("lv", "n", on["w"], on["l"], 1, gate_ext_top=snap(p_y0 - n_y0 - on["w"]))
    inv_p = MosStack("lv", "p", op["w"], op["l"], 1, gate_ext_top=snap(an_y - p_y0 - op["w"]))
    lv_pmos_fits(op["w"], "MP1")
    inv_x = snap(X_TRACK_X - inv_n.diff_center(0))
    _place_stack(cell, inv_n, inv_x, n_y0)
    _place_stack(cell, inv_p, inv_x, p_y0)
    an_gc = snap(inv_x + sum(inv_n.gate_x(0)) / 2)
    if an_gc + pad + rule("Gat.b1") > mn_x + mn.gate_x(0)[0] + 1e-9:
        raise ValueError(f"AN gate contact at x={an_gc} um too close to MN0's gate")
    gate_contact(cell, an_gc, an_y)

    # ================= routing =================
    straps = [_strap(sp, sp_x, py0, i) for i in range(sp.nf + 1)]
    vdd_cols, an_cols = straps[0::2], straps[1::2]
    # VDD: the middle rail up the tie to a bar above the pmos band over MP0's sources
    top_y1 = snap(T.height - T.rail_w / 2 - rule("M1.e"))
    top_y0 = snap(max(s[3] for s in an_cols) + m1b)
    rect(cell, "Metal1", tie_xc - a / 2, T.row_h, tie_xc + a / 2, top_y1)
    rect(cell, "Metal1", tie_xc - a / 2, top_y0, vdd_cols[-1][2], top_y1)
    for s in vdd_cols:
        rect(cell, "Metal1", s[0], s[1], s[2], top_y1)

    # AN: a bar under the pmos band joins MP0's drains, M1.b under the VDD straps between them
    an_bar_y1 = snap(min(s[1] for s in vdd_cols[1:]) - m1b) if len(an_cols) > 1 else an_cols[0][1]
    an_bar_y0 = snap(an_bar_y1 - rule("M1.a"))
    if an_bar_y0 < A_TRACK_Y + a / 2 - 1e-9:
        raise ValueError(f"AN bar {an_bar_y0:.3f}..{an_bar_y1:.3f} um reaches into the A track")
    for s in an_cols:
        rect(cell, "Metal1", s[0], an_bar_y0, s[2], s[3])
    rect(cell, "Metal1", an_cols[0][0], an_bar_y0, an_cols[-1][2], an_bar_y1)

    # VSS: MN0's source jogs right past MP0's last strap and goes up to the top rail
    src = _strap(mn, mn_x, ny0, 1)
    vss_x0 = snap(straps[-1][2] + max(m1b, VSS_CLEAR))
    jog_y1 = snap(src[3] + m1b)
    if jog_y1 > an_bar_y0 - m1b + 1e-9:
        raise ValueError(f"VSS jog up to {jog_y1:.3f} um meets the AN bar at {an_bar_y0:.3f} um")
    rect(cell, "Metal1", src[0], src[1], src[2], jog_y1)
    rect(cell, "Metal1", src[0], src[3], vss_x0 + a, jog_y1)
    rect(cell, "Metal1", vss_x0, src[3], vss_x0 + a, T.height)

    # AN: from MP0's first drain straight down over MN0's drain to the lv gate contact
    d1 = an_cols[0]
    an_lo = snap(an_y - a / 2)
    rect(cell, "Metal1", d1[0], an_lo, d1[2], an_bar_y1)
    rect(cell, "Metal1", an_gc - a / 2 - c1, an_lo, d1[2], snap(an_y + a / 2))

    # A: gate contact on the bar under its Metal2 track; the pin spans the Metal1 track
    # between the tie's VDD line and the AN line
    gate_contact(cell, a_xc, A_TRACK_Y)
    pin(cell, "Metal1", "A", snap(tie_xc + a / 2 + m1b), snap(A_TRACK_Y - A_PIN_H / 2), snap(d1[0] - m1b),
        snap(A_TRACK_Y + A_PIN_H / 2))

    # lower half: X joins the drains (the pin); VSS down, VDD up
    xn, xp = _strap(inv_n, inv_x, n_y0, 0), _strap(inv_p, inv_x, p_y0, 0)
    pin(cell, "Metal1", "X", xn[0], xn[1], xn[2], xp[3])
    sn, spp = _strap(inv_n, inv_x, n_y0, 1), _strap(inv_p, inv_x, p_y0, 1)
    rect(cell, "Metal1", sn[0], 0, sn[2], sn[3])
    rect(cell, "Metal1", spp[0], spp[1], spp[2], T.row_h)
    return layout, finish(layout, cell)
