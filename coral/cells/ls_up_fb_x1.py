"""coral_ls_up_fb_x1: current-mirror 1.2 V -> 3.3 V up-shifter with a feedback pmos, tapless,
double height.

Circuit (cdl/coral_ls_up_fb_x1.cdl, the converter report's deck LC.FIG5): lv inverter A -> N12
on VDD (lower half); MN11 (gate A) pulls N14; the feedback pmos MP31 (gate X) joins N14 to the
diode node N13 of MP11, so the diode branch conducts only while X is still low; the mirror
MP12 (gate N13) lifts N15 against MN12 (gate N12); a two-inverter buffer N15 -> N17 (MN21 /
MP21) -> X (MN22 / MP22) on VDDH.  X follows A.  MP31's source is N13, not VDDH: it sits in
the 3.3 V NWell with the others, its bulk on VDDH.

Floor plan of the upper half (x grows to the right):
  left margin : MN12, tall (2.0), VSS outside, drain N15 inside, its Activ right at the "hv
                Activ" edge keep-out
  3.3 V NWell : NW.d1.dig past the margin Activ; the NWell tie, then the six pmos gates in
                two stacks, Act.b apart (N14, N15, N17 and VDDH each end an odd number of
                them: two diffusion chains at least):
                  N15 |MP12| VDDH |MP21| N17
                  VDDH |MP22| X |MP22| VDDH |MP11| N13 |MP31| N14
                (MP22's 0.70 in two 0.35 fingers: the pmos band is 0.49 tall; MP31 0.30).
                The order keeps N15 short -- its wiring decides tpLH and the VDDH energy (the
                diode branch conducts until N15 has risen and X with it): MN12's drain, MP12's
                drain and the MP21/MN21 gate sit side by side at the left; N14 faces MN11
  under it    : MN21 under MP21 (drain N17 under MP21's), MN22 under the second MP22 finger
                (drain X under MP22's), gates joined between the bands
  right margin: MN11, tall (2.0), drain N14 inside, VSS outside
Width (23 sites, 11.04 um, no slack left with the family's sizes): each margin takes the
keep-out 0.70 + MN 1.19 + NW.d1.dig 0.31 = 2.20 um; the island holds NW.e1.dig + tie + gap
0.72, the first stack 1.82, Act.b 0.21, the second 3.58 and NW.c1.dig 0.31 = 6.64 um.  The two
stacks cannot be one (four odd nodes), and the tie costs least at an end of the island.
Lower half: the lv inverter at the left; N12 runs left to MN12's gate, A right to MN11's gate
(poly of the margin devices reaches down into the lower-half channel).
Routing: a VSS bus under the nmos band (MN21's and MN22's sources -> MN12's VSS strap).  Just
under the pmos band one Metal1 track carries N15 (MN12's drain -> MP12's -> a contact on the
MP21/MN21 gate), X to MP31 (below) and N14 (MP31's drain -> MN11's); half-way down to the nmos
band, N17 (MN21/MP21's drains -> a contact on the MP22 gates, joined by a poly bar to the
MN22 joint).  Above the pmos band, N13: contacts on the MP12 and MP11 gates and MP11's drain.
X: Metal2 from MN22's drain up to MP22's (the pin).
MP31's gate node (the fault fb_gate_cut): the Metal1 segment of the track under the pmos band
from the X column (MP22's drain, x 5.96 with today's family sizes) right to the contact on
MP31's gate poly (x 7.96), y 5.99..6.15, with that one contact.  It carries MP31's gate alone:
a cut anywhere along it, or the contact removed, opens the feedback and leaves X, its pin and
both MP22/MN22 drains joined (through the Metal2 pin).
"""
from coral.cells import family
from coral.cells.common import (LV_N_Y0, LV_P_Y0, VIA_M1_HALF, finish, fits, gate_span, lv_inverter,
                                mid, new_cell, place_stack, pmos_island, strap, via1_m1, vss_bus)
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import pin, rect, via_stack
from coral.primitives.frame import hv_nwell_box
from coral.primitives.mos_stack import MosStack
from coral.tech import TEMPLATE as T, keepout, rule, snap

NAME = "coral_ls_up_fb_x1"
SITES = 23

# Device sizes (um) by role, as coral/cells/family.py states them (w: total width over all
# fingers); the CDL states the same devices.  MN2/MP2 inv_n/inv_p; MN11 and MN12 in_n; MP11 and
# MP12 mirror_p; MP31 fb_half_p; MN21/MP21 buf_n/buf_p; MN22/MP22 out_n/out_p.
SIZES = family.sizes("inv_n", "inv_p", "in_n", "mirror_p", "fb_half_p", "buf_n", "buf_p", "out_n", "out_p")
OUT_P_FINGERS = 2   # MP22: its 0.70 do not fit the 0.49 pmos band in one finger

Y_CH = 1.625        # centre of the lower-half Metal1 channel between the lv nmos and pmos
INV_X = 2.40        # left end of the lv inverter


def _under(s: MosStack, j, gate):
    """x at which to place stack s so that its gate j is centred under `gate` (x0, x1)."""
    return snap(mid(*gate) - sum(s.gate_x(j)) / 2)


def _joint(lower, upper):
    """The x span common to two gates (x0, x1) that one vertical poly strip joins."""
    lo, hi = max(lower[0], upper[0]), min(lower[1], upper[1])
    if hi - lo < 2 * (rule("Cnt.a") / 2 + rule("Cnt.d")) - 1e-9:
        raise ValueError(f"gates {lower} and {upper} overlap by {hi - lo:.3f} um: too little for a contact")
    return lo, hi


def _output_pin(cell, net, low, high):
    """A Metal2 pin joining two Metal1 straps through a Via1 each: low and high are the
    (x, y) of the vias; the pin covers both and the Metal2 track nearest the upper via, so a
    router reaches it on the track grid."""
    v, end = rule("V1.a"), rule("Mn.c1")
    half = snap(v / 2 + 0.045)
    for x, y in (low, high):
        via1_m1(cell, x, y)
        rect(cell, "Via1", x - v / 2, y - v / 2, x + v / 2, y + v / 2)
    track = snap(round(high[0] / T.m2_pitch_x) * T.m2_pitch_x)
    xs = (low[0] - half, low[0] + half, high[0] - half, high[0] + half,
          track - rule("Mn.a") / 2, track + rule("Mn.a") / 2)
    pin(cell, "Metal2", net, min(xs), low[1] - v / 2 - end, max(xs), high[1] + v / 2 + end)


def _lower_half(cell, sz, inv_x, out_gate_x, a_gate_x):
    """The lv inverter at inv_x: its output column on the side of out_gate_x joins its nmos
    and pmos drains and runs in the channel at Y_CH to the gate contact there; its input poly
    is contacted beyond the other (VSS / VDD) column and the A pin runs to the gate contact
    at a_gate_x.  Draws the three gate contacts in the channel (both margin gates and A's)."""
    a, cd, m1b = rule("Cnt.a"), rule("Cnt.d"), rule("M1.b")
    e1 = a / 2 + rule("M1.c1")
    inv_n, inv_p = lv_inverter(cell, sz["inv_n"], sz["inv_p"], inv_x)
    out = 0 if out_gate_x < inv_x else 1
    supply = 1 - out
    vss = strap(inv_n, inv_x, LV_N_Y0, supply)
    vdd = strap(inv_p, inv_x, LV_P_Y0, supply)
    rect(cell, "Metal1", vss[0], 0, vss[2], vss[3])
    rect(cell, "Metal1", vdd[0], vdd[1], vdd[2], T.row_h)
    on = strap(inv_n, inv_x, LV_N_Y0, out)
    op = strap(inv_p, inv_x, LV_P_Y0, out)
    rect(cell, "Metal1", on[0], on[1], on[2], op[3])
    # the channel's Metal1 keeps M1.b (and a little more) from the straps above and below
    lo, hi = snap(on[3] + m1b + 0.1), snap(op[1] - m1b - 0.1)
    rect(cell, "Metal1", min(on[0], out_gate_x - e1), lo, max(on[2], out_gate_x + e1), hi)
    # A: the gate poly out past the supply column into the channel, contacted there
    g = inv_n.gate_x(0)
    step = rule("Cnt.f") + a / 2 + 0.15      # contact centre from the gate: clear of the column
    a_c = snap(inv_x + (g[1] + step if supply == 1 else g[0] - step))
    rect(cell, "GatPoly", min(a_c, inv_x + g[0]), Y_CH - a / 2 - cd, max(a_c, inv_x + g[1]), Y_CH + a / 2 + cd)
    for x in (out_gate_x, a_gate_x, a_c):
        gate_contact(cell, x, Y_CH)
    pin(cell, "Metal1", "A", min(a_c, a_gate_x) - e1, lo, max(a_c, a_gate_x) + e1, hi)


def build(sizes=None):
    sz = dict(SIZES, **(sizes or {}))
    w = snap(SITES * T.site_w)
    layout, cell = new_cell(NAME, SITES, hv_well=False)   # the island is drawn below
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    m1b, a, cd, ce = rule("M1.b"), rule("Cnt.a"), rule("Cnt.d"), rule("Cnt.e")
    pad = a / 2 + cd                         # half size of a gate contact's poly pad
    e1 = a / 2 + rule("M1.c1")               # half width of a gate contact's Metal1 in x
    act_edge = keepout("hv Activ")           # the margin devices sit right at the edge keep-out
    ext_bot = snap(ny0 - (Y_CH - pad))       # margin poly down to the lower-half channel

    # --- the margins: MN12 (left: VSS | N12 | N15) and MN11 (right: N14 | A | VSS), one tall
    # finger each (the nmos band is 0.93 tall); their gates reach down to the lower half
    inn = sz["in_n"]
    fits("MN11 / MN12", ny0 + inn["w"], T.hv_p_y1)
    sm = MosStack("hv", "n", inn["w"], inn["l"], 1, gate_ext_bot=ext_bot)
    l_x = act_edge
    r_x = snap(w - act_edge - sm.length)
    place_stack(cell, sm, l_x, ny0)
    place_stack(cell, sm, r_x, ny0)

    # --- the 3.3 V NWell: inside the template's box, NW.d1.dig clear of both margin devices
    # (each reaches the island's height)
    bx0, by0, bx1, by1 = hv_nwell_box(w)
    nx0 = snap(max(bx0, l_x + sm.length + rule("NW.d1.dig")))
    nx1 = snap(min(bx1, r_x - rule("NW.d1.dig")))

    # --- the pmos stacks, bottom-aligned on the pmos band
    fb, mi, bp, op = sz["fb_half_p"], sz["mirror_p"], sz["buf_p"], sz["out_p"]
    opf = snap(op["w"] / OUT_P_FINGERS)
    wa, la = (mi["w"], bp["w"]), (mi["l"], bp["l"])                                  # MP12 MP21
    wb = (opf,) * OUT_P_FINGERS + (mi["w"], fb["w"])                                 # MP22.. MP11 MP31
    lb = (op["l"],) * OUT_P_FINGERS + (mi["l"], fb["l"])
    pw = max(wa + wb)
    sa = MosStack("hv", "p", max(wa), max(la), len(wa), lengths=la, widths=wa)
    sb = MosStack("hv", "p", max(wb), max(lb), len(wb), lengths=lb, widths=wb)
    (a_x, b_x), tie_xc, _ = pmos_island(cell, (nx0, by0, nx1, by1), [sa, sb])
    ga = [gate_span(sa, a_x, j) for j in range(sa.nf)]                 # MP12 MP21
    gb = [gate_span(sb, b_x, j) for j in range(sb.nf)]                 # MP22 MP22 MP11 MP31
    ca = [strap(sa, a_x, py0, i) for i in range(sa.nf + 1)]        # N15 VDDH N17
    cb = [strap(sb, b_x, py0, i) for i in range(sb.nf + 1)]        # VDDH X VDDH N13 N14
    mp21, mp22, mp11, mp31 = ga[1], gb[OUT_P_FINGERS - 1], gb[-2], gb[-1]

    # --- the nmos band: VSS |MN21| N17 under MP21 and X |MN22| VSS under the second MP22
    # finger, each centred under its pmos; the joint is the overlap of the two gates
    bn, on = sz["buf_n"], sz["out_n"]
    for what, d in (("MN21", bn), ("MN22", on)):
        fits(what, ny0 + d["w"], T.hv_n_y1)
    s21 = MosStack("hv", "n", bn["w"], bn["l"], 1)
    s22 = MosStack("hv", "n", on["w"], on["l"], 1)
    x21, x22 = _under(s21, 0, mp21), _under(s22, 0, mp22)
    if x22 - (x21 + s21.length) < rule("Act.b") - 1e-9:
        raise ValueError("MN21 and MN22 come closer than Act.b")
    place_stack(cell, s21, x21, ny0)
    place_stack(cell, s22, x22, ny0)
    j21 = _joint(gate_span(s21, x21, 0), mp21)                         # N15
    j22 = _joint(gate_span(s22, x22, 0), mp22)                         # N17
    for (x0, x1), d in ((j21, bn), (j22, on)):
        rect(cell, "GatPoly", x0, ny0 + d["w"], x1, py0)

    # ================= routing =================
    vss_bus(cell, strap(sm, l_x, ny0, 0), strap(sm, r_x, ny0, 1), strap(s22, x22, ny0, 1))
    vss21 = strap(s21, x21, ny0, 0)
    bus_y0 = snap(T.row_h + T.rail_w / 2 + rule("M1.e"))          # vss_bus's bus
    rect(cell, "Metal1", vss21[0], bus_y0, vss21[2], vss21[3])

    # Metal1 tracks between the bands: the upper as close under the pmos band as its contacts,
    # the poly it meets and the straps it passes allow; the lower (N17) half-way down to
    # Cnt.e / Gat.d above the nmos band
    band_top = ny0 + max(bn["w"], on["w"])
    y_lo = snap(band_top + max(ce, rule("Gat.d") + cd) + a / 2)
    strap_lo = min(s[1] for s in ca + cb)
    y_hi = snap(min(py0 - ce, py0 - rule("Gat.d") - cd, strap_lo - m1b) - a / 2)
    y_md = mid(y_lo, y_hi)
    if y_hi - y_md < a + m1b - 1e-9:
        raise ValueError(f"no room for two Metal1 tracks between y {y_lo:.2f} and {y_hi:.2f} um")

    # N15: MN12's drain -> MP12's (under the tie, whose Metal1 stays in the pmos band) -> a
    # contact on the MP21/MN21 joint, at its left so that N17's column keeps clear of it
    n15 = strap(sm, l_x, ny0, 1)
    n15_c = snap(j21[0] + pad)
    gate_contact(cell, n15_c, y_hi)
    rect(cell, "Metal1", n15[0], y_hi - a / 2, n15_c + e1, y_hi + a / 2)
    rect(cell, "Metal1", ca[0][0], y_hi - a / 2, ca[0][2], ca[0][3])

    # N17: MN21's and MP21's drains (one column), along the lower track to a contact on the
    # first MP22 gate; the MP22 gates drawn down to a poly bar that joins them to the MN22 joint
    n17 = strap(s21, x21, ny0, 1)
    n17_x0, n17_x1 = min(n17[0], ca[2][0]), max(n17[2], ca[2][2])
    if n17_x0 - (n15_c + e1) < m1b - 1e-9:
        raise ValueError("N15's contact comes closer than M1.b to N17's column")
    rect(cell, "Metal1", n17_x0, n17[1], n17_x1, ca[2][3])
    n17_c = mid(*gb[0])
    rect(cell, "GatPoly", gb[0][0], y_md - pad, j22[1], y_md + pad)
    for g in gb[:OUT_P_FINGERS - 1]:
        rect(cell, "GatPoly", g[0], y_md, g[1], py0)
    gate_contact(cell, n17_c, y_md)
    rect(cell, "Metal1", n17_x0, y_md - a / 2, n17_c + e1, y_md + a / 2)

    # X: MN22's drain and MP22's on Metal2 (the pin); MP22's column down to the upper track,
    # right along it to a contact on MP31's gate, drawn down to it (MP31's gate node alone)
    xn = strap(s22, x22, ny0, 0)
    xp = cb[OUT_P_FINGERS - 1]
    _output_pin(cell, "X", (mid(xn[0], xn[2]), mid(xn[1], xn[3])),
                (mid(xp[0], xp[2]), mid(xp[1], xp[3])))
    fb_c = snap(mp31[0] + pad)               # at the gate's left: N14's column keeps clear
    rect(cell, "GatPoly", mp31[0], y_hi - pad, mp31[1], py0)
    gate_contact(cell, fb_c, y_hi)
    rect(cell, "Metal1", xp[0], y_hi - a / 2, xp[2], xp[3])
    rect(cell, "Metal1", xp[0], y_hi - a / 2, fb_c + e1, y_hi + a / 2)

    # N14: MP31's drain -> MN11's, on the upper track
    n14 = cb[-1]
    if n14[0] - (fb_c + e1) < m1b - 1e-9:
        raise ValueError("MP31's gate contact comes closer than M1.b to N14's column")
    rect(cell, "Metal1", n14[0], y_hi - a / 2, n14[2], n14[3])
    rect(cell, "Metal1", n14[0], y_hi - a / 2, strap(sm, r_x, ny0, 0)[2], y_hi + a / 2)

    # VDDH: a via stack to Metal3 on the tie and on each pmos source column
    v = rule("V1.a")
    vy = snap(T.vddh_y - T.vddh_w / 2 + 0.005 + v / 2)
    tie_c = snap(py0 + pw / 2)              # the tie's one contact (island_tie: from its middle)
    rect(cell, "Metal1", tie_xc - a / 2, tie_c - a / 2 - rule("M1.c1"), tie_xc + a / 2, vy)
    for x in [tie_xc] + [mid(c[0], c[2]) for c in (ca[1], cb[0], cb[OUT_P_FINGERS])]:
        via1_m1(cell, x, vy)
        via_stack(cell, x, vy, "Metal3")

    # N13, on the track above the pmos band: contacts on MP12's and MP11's gates (drawn up
    # past their Activ) and MP11's drain (the diode), the column next to it
    top_y1 = snap(T.height - T.rail_w / 2 - rule("M1.e"))
    top_y0 = snap(max(vy + VIA_M1_HALF + m1b, py0 + pw + ce))
    top_c = snap(top_y0 + a / 2)
    for g in (ga[0], mp11):
        rect(cell, "GatPoly", g[0], py0, g[1], top_c)
        gate_contact(cell, mid(*g), top_c)
    n13 = cb[-2]
    rect(cell, "Metal1", n13[0], n13[1], n13[2], top_y1)
    rect(cell, "Metal1", mid(*ga[0]) - e1, top_y0, n13[2], top_y1)

    # --- lower half: the lv inverter; N12 left to MN12's gate, A right to MN11's
    _lower_half(cell, sz, INV_X, mid(*gate_span(sm, l_x, 0)), mid(*gate_span(sm, r_x, 0)))
    return layout, finish(layout, cell)
