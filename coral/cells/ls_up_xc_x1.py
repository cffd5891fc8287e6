"""coral_ls_up_xc_x1: cross-coupled 1.2 V -> 3.3 V up-shifter, tapless, double height.

Circuit (cdl/coral_ls_up_xc_x1.cdl): lv inverter A -> AN on VDD (lower half); hv nmos
N1 (gate A) and N2 (gate AN) pull NB and N low; cross-coupled hv pmos P1 (gate N -> NB) and
P2 (gate NB -> N) on VDDH; hv output inverter NB -> X on VDDH.  X follows A.

Floor plan of the upper half (x grows to the right):
  left margin : N2, tall, VSS outside, drain N inside; its Activ right at the "hv Activ"
                edge keep-out (0.70 um), so the cell is no wider than the keep-outs force
  3.3 V NWell : NW.d1.dig past the margin drains (inside the "3.3 V NWell" keep-out box);
                NWell tie, then one stack N |P2| VDDH |PO| X |PO| VDDH |P1| NB
  under it    : NO in the nmos band, its gate the left PO gate, X on Metal2 up to PO
  right margin: N1, tall, drain NB inside, VSS outside
Lower half: the lv inverter; A runs right to N1's gate, AN left to N2's gate (poly of the
margin devices reaches down into the lower-half channel).
Three Metal1 channels route the upper half: a VSS bus under the nmos band, N between the
bands (to P1's gate), NB above the pmos band (to the P2/PO gates).
"""
from coral.cells.common import (LV_N_Y0, LV_P_Y0, VIA_M1_HALF, finish, lv_inverter, new_cell,
                                place_stack as _place_stack, pmos_island, strap as _strap,
                                via1_m1 as _via1_m1, vss_bus)
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import rect, via_stack, pin
from coral.primitives.frame import hv_nwell_box
from coral.primitives.mos_stack import MosStack
from coral.tech import TEMPLATE as T, keepout, rule, snap

NAME = "coral_ls_up_xc_x1"
SITES = 20

# Device sizes (um), re-sized for SG13G2 from the converter report's cross-coupled shifter;
# the CDL (cdl/coral_ls_up_xc_x1.cdl) states the same devices.
SIZES = {
    "inv_n": dict(w=0.50, l=0.13),     # MN0, lv
    "inv_p": dict(w=1.00, l=0.13),     # MP0, lv
    "pull": dict(w=2.00, l=0.45),      # MN1, MN2 (hv nmos), one tall finger in each margin
    "cross1_l": 0.80,                  # MP1: charges NB (the fall path) yet loses to MN1
    "cross2_l": 0.99,                  # MP2: long, so MN2 wins quickly at 1.08 V (0.99: the
                                       # stack then just fits the island inside the keep-outs)
    "out_p_l": 0.40,                   # MP3, two fingers
    "p_w": 0.49,                       # MP1, MP2, MP3 finger width: the whole pmos band
    "out_n": dict(w=0.80, l=0.45),     # MN3 (hv nmos)
}

Y_CH = 1.625        # centre of the lower-half Metal1 channel between the lv nmos and pmos


def _stack(flavor, pol, w, l, nf=1, **kw):
    return MosStack(flavor, pol, w, l, nf, **kw)


def build(sizes=None):
    sz = dict(SIZES, **(sizes or {}))
    layout, cell = new_cell(NAME, SITES, hv_well=False)
    w = snap(SITES * T.site_w)
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    m1b, a = rule("M1.b"), rule("Cnt.a")
    act_edge = keepout("hv Activ")           # the margin devices sit right at the edge keep-out

    # --- hv nmos pull-downs in the margins; their poly runs down to the lower-half channel
    pull = sz["pull"]
    if ny0 + pull["w"] > T.hv_p_y1 + 1e-9:
        raise ValueError(f"pull-down w={pull['w']} um exceeds the margin height {T.hv_p_y1 - ny0:.2f} um")
    ext_bot = snap(ny0 - (Y_CH - a / 2 - rule("Cnt.d")))
    n2 = _stack("hv", "n", pull["w"], pull["l"], gate_ext_bot=ext_bot)
    n2_x = act_edge
    n1_x = snap(w - act_edge - n2.length)
    _place_stack(cell, n2, n2_x, ny0)
    _place_stack(cell, n2, n1_x, ny0)

    # --- one pmos stack inside the 3.3 V NWell: N |P2| VDDH |PO| X |PO| VDDH |P1| NB,
    # the NWell tie left of it
    pw = sz["p_w"]
    if py0 + pw > T.hv_p_y1 + 1e-9:
        raise ValueError(f"pmos w={pw} um exceeds the pmos band {T.hv_p_y1 - py0:.2f} um")
    lens = (sz["cross2_l"], sz["out_p_l"], sz["out_p_l"], sz["cross1_l"])
    sp = _stack("hv", "p", pw, max(lens), 4, lengths=lens)
    # the 3.3 V NWell: inside the template's box, NW.d1.dig clear of the margin nmos drains
    bx0, by0, bx1, by1 = hv_nwell_box(w)
    nx0 = snap(max(bx0, n2_x + n2.length + rule("NW.d1.dig")))
    nx1 = snap(min(bx1, n1_x - rule("NW.d1.dig")))
    (sp_x,), tie_xc, _ = pmos_island(cell, (nx0, by0, nx1, by1), [sp])

    # --- output nmos NO under the left PO finger, gates joined between the bands
    on = sz["out_n"]
    if ny0 + on["w"] > T.hv_n_y1 + 1e-9:
        raise ValueError(f"output nmos w={on['w']} um exceeds the nmos band {T.hv_n_y1 - ny0:.2f} um")
    no = _stack("hv", "n", on["w"], on["l"], 1)
    po_g = sp.gate_x(1)
    po_c = sp_x + (po_g[0] + po_g[1]) / 2
    no_x = snap(po_c - (no.gate_x(0)[0] + no.gate_x(0)[1]) / 2)
    _place_stack(cell, no, no_x, ny0)
    gl = min(on["l"], sz["out_p_l"])
    rect(cell, "GatPoly", po_c - gl / 2, ny0 + on["w"], po_c + gl / 2, py0)

    # --- lv inverter in the lower half
    n_y0, p_y0 = LV_N_Y0, LV_P_Y0
    inv_x = 2.40
    inv_n, inv_p = lv_inverter(cell, sz["inv_n"], sz["inv_p"], inv_x)

    # ================= routing =================
    # VSS: outer straps of the margin devices up into the top rail; a bus under the nmos
    # band from the left strap to NO's source
    vss_bus(cell, _strap(n2, n2_x, ny0, 0), _strap(n2, n1_x, ny0, 1), _strap(no, no_x, ny0, 0))

    # N: N2 drain -> the stack's N diffusion -> P1 gate, in the channel between the bands
    ch_y1 = snap(py0 - rule("Cnt.e"))
    ch_y0 = snap(ch_y1 - a)
    n2_d = _strap(n2, n2_x, ny0, 1)
    sp_n = _strap(sp, sp_x, py0, 0)
    p1_g = sp.gate_x(3)
    p1_c = snap(sp_x + (p1_g[0] + p1_g[1]) / 2)
    gate_contact(cell, p1_c, snap((ch_y0 + ch_y1) / 2))
    rect(cell, "GatPoly", sp_x + p1_g[0], snap((ch_y0 + ch_y1) / 2), sp_x + p1_g[1], py0)
    rect(cell, "Metal1", n2_d[0], ch_y0, p1_c + a / 2 + rule("M1.c1"), ch_y1)
    rect(cell, "Metal1", sp_n[0], ch_y0, sp_n[2], sp_n[3])

    # VDDH: via stacks from the tie and from both pmos source diffusions to Metal3
    v = rule("V1.a")
    vy = snap(T.vddh_y - T.vddh_w / 2 + 0.005 + v / 2)
    tie_strap = _strap(sp, sp_x, py0, 1)            # same contact span as the pmos band
    rect(cell, "Metal1", tie_xc - a / 2, tie_strap[1], tie_xc + a / 2, tie_strap[3])
    vddh_x = [tie_xc, sp_x + sp.diff_center(1), sp_x + sp.diff_center(3)]
    for x in vddh_x:
        _via1_m1(cell, x, vy)
        via_stack(cell, x, vy, "Metal3")

    # NB: the stack's NB diffusion -> N1 drain along the pmos band; up to the P2/PO gates
    top_y1 = snap(T.height - T.rail_w / 2 - rule("M1.e"))
    top_y0 = snap(max(vy + VIA_M1_HALF + m1b, py0 + pw + rule("Cnt.e")))
    sp_nb = _strap(sp, sp_x, py0, 4)
    n1_d = _strap(n2, n1_x, ny0, 0)
    rect(cell, "Metal1", sp_nb[0], sp_nb[1], n1_d[2], sp_nb[3])
    rect(cell, "Metal1", sp_nb[0], sp_nb[1], sp_nb[2], top_y1)
    g0, g2 = sp.gate_x(0), sp.gate_x(2)
    rect(cell, "GatPoly", sp_x + g0[0], top_y0 - rule("Cnt.d"), sp_x + g2[1], top_y0 + a + rule("Cnt.d"))
    nb_gc = vddh_x[1]
    gate_contact(cell, nb_gc, snap(top_y0 + a / 2))
    rect(cell, "Metal1", nb_gc - a / 2 - rule("M1.c1"), top_y0, sp_nb[2], top_y1)

    # X: NO drain and the PO drain joined on Metal2, the output pin, widened over the
    # nearest Metal2 track so the router reaches it on the track grid
    x_c = sp_x + sp.diff_center(2)
    no_x_strap = _strap(no, no_x, ny0, 1)
    sp_x_strap = _strap(sp, sp_x, py0, 2)
    ya = snap((no_x_strap[1] + no_x_strap[3]) / 2)
    yb = snap((sp_x_strap[1] + sp_x_strap[3]) / 2)
    for y in (ya, yb):
        _via1_m1(cell, x_c, y)
        rect(cell, "Via1", x_c - v / 2, y - v / 2, x_c + v / 2, y + v / 2)
    half = snap(v / 2 + 0.045)
    track = snap(round(x_c / T.m2_pitch_x) * T.m2_pitch_x)
    wire = rule("Mn.a") / 2
    pin(cell, "Metal2", "X", min(x_c - half, track - wire), ya - v / 2 - rule("Mn.c1"),
        max(x_c + half, track + wire), yb + v / 2 + rule("Mn.c1"))

    # lower half: AN and A in the channel between the lv nmos and pmos
    an_n = _strap(inv_n, inv_x, n_y0, 0)
    an_p = _strap(inv_p, inv_x, p_y0, 0)
    rect(cell, "Metal1", an_n[0], an_n[1], an_n[2], an_p[3])
    vss_n = _strap(inv_n, inv_x, n_y0, 1)
    rect(cell, "Metal1", vss_n[0], 0, vss_n[2], vss_n[3])
    vdd_p = _strap(inv_p, inv_x, p_y0, 1)
    rect(cell, "Metal1", vdd_p[0], vdd_p[1], vdd_p[2], T.row_h)
    ch0 = snap(an_n[3] + m1b + 0.1)
    ch1 = snap(an_p[1] - m1b - 0.1)
    n2_gc = snap(n2_x + sum(n2.gate_x(0)) / 2)
    n1_gc = snap(n1_x + sum(n2.gate_x(0)) / 2)
    gate_contact(cell, n2_gc, Y_CH)
    gate_contact(cell, n1_gc, Y_CH)
    rect(cell, "Metal1", n2_gc - a / 2 - rule("M1.c1"), ch0, an_n[2], ch1)          # AN
    ig = inv_n.gate_x(0)
    a_c = snap(inv_x + ig[1] + rule("Cnt.f") + a / 2 + 0.15)
    rect(cell, "GatPoly", inv_x + ig[0], Y_CH - a / 2 - rule("Cnt.d"), a_c, Y_CH + a / 2 + rule("Cnt.d"))
    gate_contact(cell, a_c, Y_CH)
    pin(cell, "Metal1", "A", a_c - a / 2 - rule("M1.c1"), ch0, n1_gc + a / 2 + rule("M1.c1"), ch1)
    return layout, finish(layout, cell)
