"""coral_ls_up_xc_x1: cross-coupled 1.2 V -> 3.3 V up-shifter, tapless, double height.

Circuit (cdl/coral_ls_up_xc_x1.cdl): lv inverter A -> AN on VDD (lower half); hv nmos
N1 (gate A) and N2 (gate AN) pull NB and N low; cross-coupled hv pmos P1 (gate N -> NB) and
P2 (gate NB -> N) on VDDH; hv output inverter NB -> X on VDDH.  X follows A.

Floor plan of the upper half (x grows to the right):
  left margin : N2, tall, VSS outside, drain N inside    (no NWell within 2.03 um of an edge)
  3.3 V NWell : stack A = N |P2| VDDH |PO| X, NWell tie, stack B = VDDH |P1| NB
  under it    : NO in the nmos band, its gate the PO gate, X on Metal2 up to PO
  right margin: N1, tall, drain NB inside, VSS outside
Lower half: the lv inverter; A runs right to N1's gate, AN left to N2's gate (poly of the
margin devices reaches down into the lower-half channel).
Three Metal1 channels route the upper half: a VSS bus under the nmos band, N between the
bands (to P1's gate), NB above the pmos band (to the P2/PO gates).
"""
from coral.cells.common import new_cell, finish
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import rect, via_stack, pin
from coral.primitives.frame import hv_nwell_box
from coral.primitives.library import place
from coral.primitives.mos_stack import MosStack
from coral.tech import TEMPLATE as T, rule, snap

NAME = "coral_ls_up_xc_x1"
SITES = 18

# Device sizes (um), re-sized for SG13G2 from the converter report's cross-coupled shifter;
# the CDL (cdl/coral_ls_up_xc_x1.cdl) states the same devices.
SIZES = {
    "inv_n": dict(w=0.74, l=0.13),     # MN0, lv
    "inv_p": dict(w=1.12, l=0.13),     # MP0, lv
    "pull": dict(w=2.00, l=0.45),      # N1, N2 (hv nmos)
    "cross_l": 0.40,                   # P1, P2 gate length
    "out_p_l": 0.40,                   # PO gate length
    "p_w": 0.49,                       # P1, P2, PO width (the pmos band)
    "out_n": dict(w=0.93, l=0.45),     # NO (hv nmos)
}

Y_CH = 1.625        # centre of the lower-half Metal1 channel between the lv nmos and pmos
X_PIN_X = 4.32      # X on the Metal2 track 9 x 0.48


def _stack(flavor, pol, w, l, nf=1, **kw):
    return MosStack(flavor, pol, w, l, nf, **kw)


def _place_stack(cell, s: MosStack, x0, y0):
    place(cell, "MosStack", {"flavor": s.flavor, "polarity": s.polarity, "w": s.w, "l": s.l, "nf": s.nf,
                             "gate_ext_bot": s.gate_ext_bot, "gate_ext_top": s.gate_ext_top,
                             "lengths": ",".join(str(x) for x in s.lengths)}, x0, y0)


def _strap(s: MosStack, x0, y0, i):
    sx0, sy0, sx1, sy1 = s.m1_strap(i)
    return x0 + sx0, y0 + sy0, x0 + sx1, y0 + sy1


VIA_M1_HALF = 0.15   # Metal1 patch of 0.30 x 0.30 under a Via1: V1.c1 endcaps and M1.d area


def _via1_m1(cell, x, y):
    h = VIA_M1_HALF
    rect(cell, "Metal1", x - h, y - h, x + h, y + h)


def build(sizes=None):
    sz = dict(SIZES, **(sizes or {}))
    layout, cell = new_cell(NAME, SITES)
    w = snap(SITES * T.site_w)
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    m1b, a = rule("M1.b"), rule("Cnt.a")
    act_edge = rule("TGO.a")                 # hv Activ to the ThickGateOx edge at the cell edge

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

    # --- pmos stacks inside the 3.3 V NWell
    pw = sz["p_w"]
    if py0 + pw > T.hv_p_y1 + 1e-9:
        raise ValueError(f"pmos w={pw} um exceeds the pmos band {T.hv_p_y1 - py0:.2f} um")
    sa = _stack("hv", "p", pw, sz["cross_l"], 2, lengths=(sz["cross_l"], sz["out_p_l"]))
    sa_x = snap(X_PIN_X - sa.diff_center(2))                      # X diffusion on the M2 track
    sa_psd_end = sa_x + max(sa.length + rule("pSD.c"), sa.gate_x(1)[1] + rule("pSD.i1"))
    cnt_c = rule("Cnt.c.digibnd")
    tie_x0 = snap(max(sa_x + sa.length + rule("Act.b"), sa_psd_end + rule("pSD.d1"),
                      sa_psd_end + rule("Cnt.g1") - cnt_c))
    tie_w = snap(a + 2 * rule("Cnt.c.digibnd"))
    sb = _stack("hv", "p", pw, sz["cross_l"], 1)
    sb_x = snap(tie_x0 + tie_w + max(rule("Act.b"), rule("pSD.d1") + rule("pSD.c"),
                                     rule("Cnt.g1") - cnt_c + rule("pSD.c")))
    nx0, _, nx1, _ = hv_nwell_box(w)
    enc = rule("NW.c1.dig")
    if sa_x < nx0 + enc - 1e-9 or sb_x + sb.length > nx1 - enc + 1e-9:
        raise ValueError(f"pmos stacks {sa_x:.2f}..{sb_x + sb.length:.2f} um leave the 3.3 V NWell "
                         f"{nx0:.2f}..{nx1:.2f} um less NW.c1.dig; widen the cell")
    _place_stack(cell, sa, sa_x, py0)
    _place_stack(cell, sb, sb_x, py0)
    # pSD of the pmos band reaches up to the top-rail strip (pSD.b: no gap under 0.31)
    rect(cell, "pSD", sa_x - rule("pSD.c"), py0 + pw, sa_psd_end, T.height - T.psd_rail_half)
    sb_psd = (sb_x - rule("pSD.c"), sb_x + max(sb.length + rule("pSD.c"), sb.gate_x(0)[1] + rule("pSD.i1")))
    rect(cell, "pSD", sb_psd[0], py0 + pw, sb_psd[1], T.height - T.psd_rail_half)
    # NWell tie between the stacks
    place(cell, "TieRow", {"kind": "ntap", "length": pw, "height": tie_w, "pitch": a + rule("Cnt.b"),
                           "first": snap(pw / 2), "psd": False, "vertical": True}, tie_x0, py0)
    tie_xc = snap(tie_x0 + tie_w / 2)

    # --- output nmos NO under PO, gates joined between the bands
    on = sz["out_n"]
    if ny0 + on["w"] > T.hv_n_y1 + 1e-9:
        raise ValueError(f"output nmos w={on['w']} um exceeds the nmos band {T.hv_n_y1 - ny0:.2f} um")
    no = _stack("hv", "n", on["w"], on["l"], 1)
    po_g = sa.gate_x(1)
    po_c = sa_x + (po_g[0] + po_g[1]) / 2
    no_x = snap(po_c - (no.gate_x(0)[0] + no.gate_x(0)[1]) / 2)
    _place_stack(cell, no, no_x, ny0)
    gl = min(on["l"], sz["out_p_l"])
    rect(cell, "GatPoly", po_c - gl / 2, ny0 + on["w"], po_c + gl / 2, py0)

    # --- lv inverter in the lower half
    inv_n = _stack("lv", "n", sz["inv_n"]["w"], sz["inv_n"]["l"], 1)
    n_y0 = snap(T.psd_rail_half + rule("pSD.j"))                     # pSD.j from the VSS-rail strip
    p_y0 = snap(T.nw_lv_y0 + rule("NW.c"))                           # NW.c inside the 1.2 V NWell
    inv_n = _stack("lv", "n", sz["inv_n"]["w"], sz["inv_n"]["l"], 1,
                   gate_ext_top=snap(p_y0 - n_y0 - sz["inv_n"]["w"]))
    inv_p = _stack("lv", "p", sz["inv_p"]["w"], sz["inv_p"]["l"], 1)
    if p_y0 + inv_p.w > T.psd_lv_y1 - rule("pSD.i") + 1e-9:
        raise ValueError(f"lv pmos w={inv_p.w} um does not fit under the VDD rail")
    inv_x = 2.40
    _place_stack(cell, inv_n, inv_x, n_y0)
    _place_stack(cell, inv_p, inv_x, p_y0)

    # ================= routing =================
    # VSS: outer straps of the margin devices up into the top rail; a bus under the nmos
    # band from the left strap to NO's source
    bus_y0 = snap(T.row_h + T.rail_w / 2 + rule("M1.e"))
    bus_y1 = snap(bus_y0 + m1b)
    l_vss = _strap(n2, n2_x, ny0, 0)
    r_vss = _strap(n2, n1_x, ny0, 1)
    no_vss = _strap(no, no_x, ny0, 0)
    rect(cell, "Metal1", l_vss[0], bus_y0, l_vss[2], T.height)
    rect(cell, "Metal1", r_vss[0], r_vss[1], r_vss[2], T.height)
    rect(cell, "Metal1", l_vss[0], bus_y0, no_vss[2], bus_y1)
    rect(cell, "Metal1", no_vss[0], bus_y0, no_vss[2], no_vss[3])

    # N: N2 drain -> stack A's N diffusion -> P1 gate, in the channel between the bands
    ch_y1 = snap(py0 - rule("Cnt.e"))
    ch_y0 = snap(ch_y1 - a)
    n2_d = _strap(n2, n2_x, ny0, 1)
    sa_n = _strap(sa, sa_x, py0, 0)
    p1_g = sb.gate_x(0)
    p1_c = snap(sb_x + (p1_g[0] + p1_g[1]) / 2)
    gate_contact(cell, p1_c, snap((ch_y0 + ch_y1) / 2))
    rect(cell, "GatPoly", sb_x + p1_g[0], snap((ch_y0 + ch_y1) / 2), sb_x + p1_g[1], py0)
    rect(cell, "Metal1", n2_d[0], ch_y0, p1_c + a / 2 + rule("M1.c1"), ch_y1)
    rect(cell, "Metal1", sa_n[0], ch_y0, sa_n[2], sa_n[3])

    # VDDH: via stacks from stack A's source and from the tie + stack B's source to Metal3
    v = rule("V1.a")
    vy = snap(T.vddh_y - T.vddh_w / 2 + 0.005 + v / 2)
    sa_vddh = sa_x + sa.diff_center(1)
    _via1_m1(cell, sa_vddh, vy)
    via_stack(cell, sa_vddh, vy, "Metal3")
    sb_vddh = _strap(sb, sb_x, py0, 0)
    tie_m1 = (tie_xc - a / 2, sb_vddh[1], tie_xc + a / 2, sb_vddh[3])
    rect(cell, "Metal1", *tie_m1)
    bridge_x = snap((tie_xc + sb_vddh[0] + a / 2) / 2)
    rect(cell, "Metal1", tie_m1[0], sb_vddh[1], sb_vddh[2], sb_vddh[3])
    _via1_m1(cell, bridge_x, vy)
    via_stack(cell, bridge_x, vy, "Metal3")

    # NB: stack B drain -> N1 drain along the pmos band; up to the P2/PO gates above it
    top_y1 = snap(T.height - T.rail_w / 2 - rule("M1.e"))
    top_y0 = snap(max(vy + VIA_M1_HALF + m1b, py0 + pw + rule("Cnt.e")))
    sb_nb = _strap(sb, sb_x, py0, 1)
    n1_d = _strap(n2, n1_x, ny0, 0)
    rect(cell, "Metal1", sb_nb[0], sb_nb[1], n1_d[2], sb_nb[3])
    rect(cell, "Metal1", sb_nb[0], sb_nb[1], sb_nb[2], top_y1)
    g0, g1 = sa.gate_x(0), sa.gate_x(1)
    rect(cell, "GatPoly", sa_x + g0[0], top_y0 - rule("Cnt.d"), sa_x + g1[1], top_y0 + a + rule("Cnt.d"))
    gate_contact(cell, sa_vddh, snap(top_y0 + a / 2))
    rect(cell, "Metal1", sa_vddh - a / 2 - rule("M1.c1"), top_y0, sb_nb[2], top_y1)

    # X: NO drain and PO drain joined on Metal2, the output pin
    no_x_strap = _strap(no, no_x, ny0, 1)
    sa_x_strap = _strap(sa, sa_x, py0, 2)
    ya = snap((no_x_strap[1] + no_x_strap[3]) / 2)
    yb = snap((sa_x_strap[1] + sa_x_strap[3]) / 2)
    for y in (ya, yb):
        _via1_m1(cell, X_PIN_X, y)
        rect(cell, "Via1", X_PIN_X - v / 2, y - v / 2, X_PIN_X + v / 2, y + v / 2)
    half = snap(v / 2 + 0.045)
    pin(cell, "Metal2", "X", X_PIN_X - half, ya - v / 2 - rule("Mn.c1"), X_PIN_X + half, yb + v / 2 + rule("Mn.c1"))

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
