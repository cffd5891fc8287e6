"""coral_ls_up_kp_x1: current-mirror 1.2 V -> 3.3 V up-shifter with feedback, mirror shut-off and
keeper (the converter report's LC.FIG7), tapless, double height.

Circuit (cdl/coral_ls_up_kp_x1.cdl): lv inverter A -> N2 on VDD (lower half).  Diode branch:
MN11 (gate A) pulls N4; the feedback pmos MP31 (gate X, bulk VDDH) joins N4 to N3, the diode
node of MP11, only while X is low; MP42 (gate N5) shuts the mirror (N3 to VDDH) once N5 is low.
The mirror MP12 (gate N3) and the keeper MP41 (gate N7) lift N5 against MN12 (gate N2).  Output
buffer on VDDH: N5 -> N7 (MN21/MP21) -> X (MN22/MP22).  X follows A.

MN11 and MN12 are one tall finger each (in_n's 2.00 / 0.55), one in each margin, as in
coral_ls_up_fb_x1: a narrow hv nmos finger loses much of its drive at ss/sf -40 C (narrow-width
Vth), and in four 0.50 fingers MN12 no longer beat the keeper MP41 at ss -40 C, VDD 1.08 V,
VDDH 3.60 V (X stuck at 1); one 2.00 finger does (with the keeper at 0.45 um it failed again at
VDD 1.06 V there; the family's keeper is 0.35 um since, which moves that to 1.00 V: see
coral/cells/family.py).  A tall margin device keeps the 3.3 V NWell
NW.d1.dig away, so each margin costs keep-out 0.70 + MN 1.19 + NW.d1.dig 0.31 = 2.20 um.

The 3.3 V NWell between the margins holds the tie and the eight pmos gates.  Their diffusion
graph has four odd nodes (N4, N3, VDDH, N7), so they need two stacks: NW.e1.dig + tie + gap
0.72, stack P 3.58, Act.b 0.21, stack Q 4.58, NW.c1.dig 0.31 = 9.40 um.  With the margins:
13.80 um, 29 sites (13.92 um; 28 are 13.44).

N5 decides tpLH: the mirror charges it with a few uA against MP42 until MN21 / MP21 flip, and
every fF on it costs about 0.15-0.2 ns at typ, more when the node beside it swings the other
way (N3 falls and N7 rises while N5 rises).  The stacks are split so that N5's column sits
between its two pmos gates (MP21, MP42) and one Metal1 line reaches MN12 in the right margin;
N3 and N7 keep off that line.

Floor plan of the upper half (x grows to the right):
  left margin : MN11, tall, its Activ at the "hv Activ" edge keep-out, VSS outside, drain N4
                inside
  3.3 V NWell : NW.d1.dig past both margin devices; NWell tie, pmos stack
                P  N4 |MP31| N3 |MP11| VDDH |MP22| X |MP22| VDDH, and Act.b after it stack
                Q  N7 |MP21| VDDH |MP41| N5 |MP12| VDDH |MP42| N3  (per-gate widths and
                lengths).  N3: one Metal1 line above the pmos band from P's N3 column to Q's
                (the island's right end), gate contacts of MP11 and MP12 on it.
  nmos band   : VSS |MN22| X under MP22's left finger (drain under P's X column);
                N7 |MN21| VSS, drain under Q's N7 column, gate under MP21's and joined to it
                by a straight poly; under the band the VSS bus from MN11's outer strap to
                MN21's source (MN22's source down to it)
  right margin: MN12, tall, drain N5 inside, VSS outside; both margins' VSS straps run up into
                the top rail
Between the bands (poly crosses Metal1; contacts only where they join), from the pmos band down:
  y5  : N5 contacted on the MN21 / MP21 joint, Metal1 right to Q's N5 column.  X: MP31's gate
        contacted, Metal2 (the output pin) to P's X column.  N4: P's N4 column left to MN11's
        drain, under the tie (whose Metal1 stays in the pmos band).  N7: Q's N7 column jogs
        left, clear of the joint, and runs down from there.
  y7  : N5 on from Q's N5 column past a contact on MP42's gate (a strip down its middle), under
        Q's VDDH and N3 columns, to MN12's drain.  N7: a poly bar from a contact on N7's column
        left to the MP22 gates (poly down) and MN22's (poly up).
  ylo : N7's column to MN21's drain and on over the joint to a contact on MP41's gate (a strip
        down its middle); P's X column meets MN22's drain.
Lower half: the lv inverter midway between the margin gates, which reach down into the lower-half
channel; the inverter's gate joins MN11's in poly there (A, the input pin on Metal1), its drain
N2 runs right to MN12's gate.
"""
from coral.cells import family
from coral.cells.common import (LV_N_Y0, LV_P_Y0, VIA_M1_HALF, finish, fits, gate_span, lv_inverter,
                                mid, new_cell, place_stack, pmos_island, strap, via1_m1, vss_bus)
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import pin, rect, via_stack
from coral.primitives.frame import hv_nwell_box
from coral.primitives.mos_stack import MosStack
from coral.tech import TEMPLATE as T, keepout, rule, snap

NAME = "coral_ls_up_kp_x1"
SITES = 29          # two margins of 2.20 and the island's 9.40 um (build() raises if they do not fit)

# Device sizes (um) by the family's roles (coral/cells/family.py); w is the total width.
# MN2/MP2 inv_n/inv_p, MN11 and MN12 in_n, MP11/MP12 mirror_p, MP42 shut_p, MP41 keep_p,
# MP31 fb_p, MN21/MP21 buf_n/buf_p, MN22/MP22 out_n/out_p.
SIZES = family.sizes("inv_n", "inv_p", "in_n", "mirror_p", "shut_p", "keep_p", "fb_p",
                     "buf_n", "buf_p", "out_n", "out_p")
# Fingers (layout choices; the CDL states the same ng): MN11 and MN12 in one tall finger each
# (narrow hv nmos fingers are weak at ss/sf -40 C), in the margins; MP22 in two, each within
# the 0.49 pmos band.
OUT_P_FINGERS = 2

Y_CH = 1.625        # centre of the lower-half Metal1 channel between the lv nmos and pmos


def _finger(total, n, what):
    """Width of one of n equal fingers of a device `total` um wide (on the grid)."""
    f = snap(total / n)
    if abs(f * n - total) > 1e-9:
        raise ValueError(f"{what}: w={total} um does not split into {n} fingers on the grid")
    return f


def _hv_stack(polarity, lengths, widths):
    """An hv stack with per-gate lengths and widths (bottom-aligned)."""
    return MosStack("hv", polarity, max(widths), max(lengths), len(lengths), lengths=tuple(lengths),
                    widths=tuple(widths) if len(set(widths)) > 1 else ())


def build(sizes=None):
    sz = dict(SIZES, **(sizes or {}))
    layout, cell = new_cell(NAME, SITES, hv_well=False)
    w = snap(SITES * T.site_w)
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    m1b, a, cd, ce, v = rule("M1.b"), rule("Cnt.a"), rule("Cnt.d"), rule("Cnt.e"), rule("V1.a")
    pad = a + 2 * cd                         # a gate contact's poly pad; the poly bars are as tall
    e1 = a / 2 + rule("M1.c1")               # half width of a gate contact's Metal1 in x
    act_edge = keepout("hv Activ")           # the margin devices sit right at the edge keep-out

    # --- the margins: MN11 (left: VSS | A | N4) and MN12 (right: N5 | N2 | VSS), one tall
    # finger each (in_n's 2.00 does not fit the 0.93 nmos band); their gates reach down into
    # the lower-half channel
    inn = sz["in_n"]
    fits("MN11 / MN12", ny0 + inn["w"], T.hv_p_y1)
    sm = MosStack("hv", "n", inn["w"], inn["l"], 1, gate_ext_bot=snap(ny0 - (Y_CH - pad / 2)))
    l_x = act_edge
    r_x = snap(w - act_edge - sm.length)
    place_stack(cell, sm, l_x, ny0)
    place_stack(cell, sm, r_x, ny0)
    mn11, mn12 = gate_span(sm, l_x, 0), gate_span(sm, r_x, 0)

    # --- pmos: stack P  N4 |MP31| N3 |MP11| VDDH |MP22| X |MP22| VDDH,
    #     stack Q  N7 |MP21| VDDH |MP41| N5 |MP12| VDDH |MP42| N3
    fb, mi, sh, kp, bp, op = (sz[r] for r in ("fb_p", "mirror_p", "shut_p", "keep_p", "buf_p", "out_p"))
    op_w = _finger(op["w"], OUT_P_FINGERS, "MP22")
    sp = _hv_stack("p", (fb["l"], mi["l"], op["l"], op["l"]), (fb["w"], mi["w"], op_w, op_w))
    sq = _hv_stack("p", (bp["l"], kp["l"], mi["l"], sh["l"]), (bp["w"], kp["w"], mi["w"], sh["w"]))
    pw = max(sp.w, sq.w)
    # the island: the template's box, NW.d1.dig clear of both margin devices (each reaches its
    # height); the tie at its left edge, P beside it, Q Act.b after P
    bx0, by0, bx1, by1 = hv_nwell_box(w)
    nx0 = snap(max(bx0, l_x + sm.length + rule("NW.d1.dig")))
    nx1 = snap(min(bx1, r_x - rule("NW.d1.dig")))
    (p_x, q_x), tie_xc, _ = pmos_island(cell, (nx0, by0, nx1, by1), [sp, sq])
    mp31, mp11, mp22a, mp22b = (gate_span(sp, p_x, j) for j in range(4))
    mp21, mp41, mp12, mp42 = (gate_span(sq, q_x, j) for j in range(4))
    pc = [strap(sp, p_x, py0, i) for i in range(sp.nf + 1)]       # N4 N3 VDDH X VDDH
    qc = [strap(sq, q_x, py0, i) for i in range(sq.nf + 1)]       # N7 VDDH N5 VDDH N3

    # --- nmos band: VSS |MN22| X under MP22's left finger (its drain under P's X column);
    # N7 |MN21| VSS, its drain under Q's N7 column and its gate under MP21's, joined to it by
    # a straight poly
    bn, on = sz["buf_n"], sz["out_n"]
    s21 = MosStack("hv", "n", bn["w"], bn["l"], 1)
    s22 = MosStack("hv", "n", on["w"], on["l"], 1)
    band_w = max(s21.w, s22.w)
    fits("nmos", ny0 + band_w, T.hv_n_y1)
    x22 = snap(mid(*mp22a) - sum(s22.gate_x(0)) / 2)
    x21 = snap(mp21[0] - s21.gate_x(0)[0])
    for what, lo, hi in (("MN22 after MN11", l_x + sm.length, x22), ("MN21 after MN22", x22 + s22.length, x21),
                         ("MN12 after MN21", x21 + s21.length, r_x)):
        if hi - lo < rule("Act.b") - 1e-9:
            raise ValueError(f"{what}: Activ {hi - lo:.2f} um apart, below Act.b")
    place_stack(cell, s21, x21, ny0)
    place_stack(cell, s22, x22, ny0)
    mn21, mn22 = gate_span(s21, x21, 0), gate_span(s22, x22, 0)
    j21 = (max(mn21[0], mp21[0]), min(mn21[1], mp21[1]))          # the MN21 / MP21 joint (N5)
    fits("MN21 / MP21 joint (a gate contact)", pad, j21[1] - j21[0])

    # --- levels between the bands
    # y5 (N5's contact on the joint, X's, N4's, N7's jog): contacts Cnt.e / Gat.d below the
    # pmos band, Metal1 M1.b below the pmos straps it passes
    strap_lo = min(s[1] for s in pc + qc)
    y5 = snap(min(py0 - ce, py0 - rule("Gat.d") - cd, strap_lo - m1b) - a / 2)
    # y7 (the N7 bar, N5 on to MN12): poly Gat.b under the pads at y5
    y7 = snap(y5 - pad - rule("Gat.b"))
    # ylo (N7 to MN21 and MP41, X to MN22): M1.b under the Metal1 at y7
    ylo = snap(y7 - a - m1b)
    fits("nmos poly", ny0 + band_w + rule("Gat.c") + rule("Gat.b"), y7 - pad / 2)
    band_straps = [strap(s, x0, ny0, i) for s, x0 in ((s21, x21), (s22, x22)) for i in (0, 1)]
    fits("nmos straps", max(s[3] for s in band_straps) + m1b, ylo - a / 2)

    def down(st, y):
        """A pmos column's strap st down to y."""
        rect(cell, "Metal1", st[0], y, st[2], st[3])

    def strip(g, y):
        """A pad-wide poly strip from the middle of the pmos gate g down to y."""
        rect(cell, "GatPoly", mid(*g) - pad / 2, y, mid(*g) + pad / 2, py0)

    def join(top, bottom):
        """A pmos column's strap `top` down to an nmos strap `bottom` under it, met at ylo."""
        down(top, ylo - a / 2)
        rect(cell, "Metal1", bottom[0], bottom[1], bottom[2], ylo + a / 2)
        rect(cell, "Metal1", min(top[0], bottom[0]), ylo - a / 2, max(top[2], bottom[2]), ylo + a / 2)

    # ================= routing =================
    # VDDH: via stacks to Metal3 from the tie and from every VDDH column
    vy = snap(T.vddh_y - T.vddh_w / 2 + 0.005 + v / 2)
    rect(cell, "Metal1", tie_xc - a / 2, snap(py0 + pw / 2 - a / 2 - rule("M1.c1")),
         tie_xc + a / 2, snap(py0 + pw / 2 + a / 2 + rule("M1.c1")))
    for x in [tie_xc] + [mid(c[0], c[2]) for c in (pc[2], pc[4], qc[1], qc[3])]:
        via1_m1(cell, x, vy)
        via_stack(cell, x, vy, "Metal3")

    # N3: one Metal1 line above the pmos band from P's N3 column to Q's (the island's right
    # end) over the gate contacts of MP11 and MP12 (poly up from their gates)
    top_y1 = snap(T.height - T.rail_w / 2 - rule("M1.e"))
    top_y0 = snap(max(vy + VIA_M1_HALF + m1b, py0 + pw + ce))
    top_c = snap(top_y0 + a / 2)
    for c in (pc[1], qc[4]):
        rect(cell, "Metal1", c[0], c[1], c[2], top_y1)
    for g in (mp11, mp12):
        rect(cell, "GatPoly", g[0], py0, g[1], top_c)
        gate_contact(cell, mid(*g), top_c)
    rect(cell, "Metal1", pc[1][0], top_y0, qc[4][2], top_y1)

    # N5: a contact on the MN21 / MP21 joint (M1.b right of Q's N7 column), Metal1 at y5 to
    # Q's N5 column; the column down to y7 and a Metal1 line there past a contact on MP42's
    # gate (a strip down its middle), under Q's VDDH and N3 columns (far below them), to
    # MN12's drain (the right margin's inner strap)
    rect(cell, "GatPoly", j21[0], ny0 + bn["w"], j21[1], py0)
    n5_gc = max(mid(*j21), snap(qc[0][2] + m1b + e1))
    fits("N5 contact on the joint", n5_gc + pad / 2, j21[1])
    gate_contact(cell, n5_gc, y5)
    down(qc[2], y7 - a / 2)
    rect(cell, "Metal1", n5_gc - e1, y5 - a / 2, qc[2][2], y5 + a / 2)
    strip(mp42, y7)
    gate_contact(cell, mid(*mp42), y7)
    rect(cell, "Metal1", qc[2][0], y7 - a / 2, strap(sm, r_x, ny0, 0)[2], y7 + a / 2)

    # N7: Q's N7 column down to y5 and left to a column Gat.b + a pad clear of the joint (not
    # beside it: N5 and N7 swing against each other), down to ylo and right to MN21's drain;
    # on that column a contact onto a poly bar at y7 left to the MP22 gates (poly down) and
    # MN22's (poly up); Metal1 at ylo right over the joint to a contact on MP41's gate (a
    # strip down from its middle)
    n7_c = snap(j21[0] - rule("Gat.b") - pad / 2)
    down(qc[0], y5 - a / 2)
    rect(cell, "Metal1", n7_c - a / 2, y5 - a / 2, qc[0][2], y5 + a / 2)
    rect(cell, "Metal1", n7_c - a / 2, ylo - a / 2, n7_c + a / 2, y5 + a / 2)
    n21 = strap(s21, x21, ny0, 0)
    rect(cell, "Metal1", n21[0], n21[1], n21[2], ylo + a / 2)
    gate_contact(cell, n7_c, y7)
    rect(cell, "GatPoly", min(mp22a[0], mn22[0]), y7 - pad / 2, n7_c + pad / 2, y7 + pad / 2)
    for g in (mp22a, mp22b):
        rect(cell, "GatPoly", g[0], y7, g[1], py0)
    rect(cell, "GatPoly", mn22[0], ny0 + on["w"], mn22[1], y7)
    strip(mp41, ylo)
    gate_contact(cell, mid(*mp41), ylo)
    rect(cell, "Metal1", n7_c - a / 2, ylo - a / 2, mid(*mp41) + e1, ylo + a / 2)

    # X: P's X column down to MN22's drain; MP31's gate contacted at y5 (its Via1 patch M1.b
    # right of P's N4 column); Metal2, the output pin, from there to the X column
    x_gc = max(mid(*mp31), snap(pc[0][2] + m1b + VIA_M1_HALF))
    rect(cell, "GatPoly", mp31[0], y5, mp31[1], py0)
    gate_contact(cell, x_gc, y5)
    join(pc[3], strap(s22, x22, ny0, 1))
    x_c = mid(pc[3][0], pc[3][2])
    for x in (x_gc, x_c):
        via1_m1(cell, x, y5)
        rect(cell, "Via1", x - v / 2, y5 - v / 2, x + v / 2, y5 + v / 2)
    half = snap(v / 2 + 0.045)              # as ls_up_lp_x1's pin: Metal2 0.28 across
    pin(cell, "Metal2", "X", x_gc - v / 2 - rule("Mn.c1"), y5 - half,
        x_c + v / 2 + rule("Mn.c1"), y5 + half)

    # N4: P's N4 column down to y5 and left to MN11's drain (the left margin's inner strap),
    # under the tie
    mn11_d = strap(sm, l_x, ny0, 1)
    down(pc[0], y5 - a / 2)
    rect(cell, "Metal1", mn11_d[0], y5 - a / 2, pc[0][2], y5 + a / 2)

    # VSS: the margins' outer straps up into the top rail; the bus under the nmos band from
    # MN11's to MN21's source, MN22's source down to it
    vss_bus(cell, strap(sm, l_x, ny0, 0), strap(sm, r_x, ny0, 1), strap(s21, x21, ny0, 1))
    vss22 = strap(s22, x22, ny0, 0)
    rect(cell, "Metal1", vss22[0], T.row_h + T.rail_w / 2 + rule("M1.e"), vss22[2], vss22[3])

    # --- lower half: the lv inverter midway between the margin gates (which reach down into
    # the channel, contacted there); sources left (to the rails), drain N2 right
    a_x, n2_x = mid(*mn11), mid(*mn12)
    for x in (a_x, n2_x):
        gate_contact(cell, x, Y_CH)
    inv_len = MosStack("lv", "n", sz["inv_n"]["w"], sz["inv_n"]["l"], 1).length
    inv_x = snap((a_x + n2_x) / 2 - inv_len / 2)
    if inv_x < mn11[1] + rule("Gat.d") - 1e-9 or inv_x + inv_len > mn12[0] - rule("Gat.d") + 1e-9:
        raise ValueError(f"the lv inverter at {inv_x:.2f} um does not fit between the margin gates")
    inv_n, inv_p = lv_inverter(cell, sz["inv_n"], sz["inv_p"], inv_x)
    vss_n = strap(inv_n, inv_x, LV_N_Y0, 0)
    rect(cell, "Metal1", vss_n[0], 0, vss_n[2], vss_n[3])
    vdd_p = strap(inv_p, inv_x, LV_P_Y0, 0)
    rect(cell, "Metal1", vdd_p[0], vdd_p[1], vdd_p[2], T.row_h)
    n2_n = strap(inv_n, inv_x, LV_N_Y0, 1)
    n2_p = strap(inv_p, inv_x, LV_P_Y0, 1)
    rect(cell, "Metal1", n2_n[0], n2_n[1], n2_n[2], n2_p[3])
    ch0 = snap(n2_n[3] + m1b + 0.1)
    ch1 = snap(n2_p[1] - m1b - 0.1)
    rect(cell, "Metal1", n2_n[0], ch0, n2_x + e1, ch1)                         # N2
    ig = inv_n.gate_x(0)
    rect(cell, "GatPoly", a_x, Y_CH - pad / 2, inv_x + ig[1], Y_CH + pad / 2)    # A, in poly
    pin(cell, "Metal1", "A", a_x - e1, ch0, n2_n[0] - m1b, ch1)
    return layout, finish(layout, cell)
