"""coral_ls_up_mirror_x1: current-mirror 1.2 V -> 3.3 V up-shifter (the family's baseline),
tapless, double height.

Circuit (cdl/coral_ls_up_mirror_x1.cdl, the converter report's deck LC.FIG3): lv inverter
A -> NOTL on VDD (MM1/MM2, lower half); hv MN1 (gate A) pulls NET through the diode MP1; hv MN2
(gate NOTL) pulls X low while the mirror MP2 (gate NET) lifts it.  X is the mirror's own
output (no output inverter) and follows A.  With A high MN1 and the diode conduct all the
time: the static VDDH current the feedback variants of the family remove.

Floor plan of the upper half (x grows to the right), 15 sites, the fewest the template allows:
the 3.3 V NWell must hold its tie and the two-gate pmos stack (2.85 um) between the two
"3.3 V NWell" edge keep-outs, and 14 sites leave 2.54 um there.
  left margin : MN2, one tall finger, VSS outside, drain X inside; its Activ right at the
                "hv Activ" edge keep-out
  3.3 V NWell : NW.d1.dig past MN2's tall Activ; NWell tie, then one pmos stack
                X |MP2| VDDH |MP1| NET, both gates (NET) joined by a poly bar above the band
                and contacted over the VDDH column; Metal1 from there to the NET column is the
                diode
  right       : MN1 in two fingers NET |MN1| VSS |MN1| NET ending at the right "hv Activ"
                keep-out.  One tall finger like MN2's would need 0.05 um more than 15 sites
                give (NW.d1.dig from the NWell), so the inner finger stays in the nmos band
                (pSD.j1 under the pmos pSD) and the outer one, beside the NWell, takes the
                rest of the width, low enough to need no NW.d1.dig sideways.  Its inner NET
                column sits under the stack's NET column
Lower half: the lv inverter; A runs right to both MN1 gates, NOTL left to MN2's gate (poly of
the hv nmos reaches down into the lower-half channel).
Metal1 of the upper half: a VSS bus under the nmos band (MN2's outer strap, which also runs
up into the top rail, to MN1's middle column); one channel between the bands carries X on the
left (MN2's drain to MP2's) and NET on the right (MN1's outer drain to the NET column); NET
again above the pmos band (the gate contact).  The X pin is Metal2 over MN2's drain strap.
"""
from coral.cells.common import (LV_N_Y0, LV_P_Y0, VIA_M1_HALF, finish, fits, pmos_island,
                                lv_inverter, new_cell, place_stack, strap, via1_m1, vss_bus)
from coral.cells.family import sizes as family_sizes
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import pin, rect, via_stack
from coral.primitives.frame import hv_nwell_box
from coral.primitives.mos_stack import MosStack
from coral.tech import TEMPLATE as T, keepout, rule, snap

NAME = "coral_ls_up_mirror_x1"
SITES = 15

# Device sizes (um) by family role (coral/cells/family.py); w is the total over all fingers.
#   inv_n / inv_p : MM2 / MM1, the lv input inverter
#   in_n          : MN1 (gate A) and MN2 (gate NOTL): wide for a 1.08 V gate at the slow corner
#   mirror_p      : MP1 (diode) and MP2 (mirror)
SIZES = family_sizes("inv_n", "inv_p", "in_n", "mirror_p")

Y_CH = 1.625        # centre of the lower-half Metal1 channel between the lv nmos and pmos
INV_X = 2.40        # left edge of the lv inverter
# centre of the upper-half channel between the hv nmos and pmos bands
Y_MID = snap((T.hv_n_y1 + T.hv_p_y0) / 2)


def _gate_mid(s: MosStack, x0, j):
    g0, g1 = s.gate_x(j)
    return snap(x0 + (g0 + g1) / 2)


def _m2_pin(cell, net, x_c, ys):
    """A Metal2 pin over a vertical Metal1 wire at x_c, with a Via1 (and its Metal1 patch) at
    each y of `ys`, widened over the nearest Metal2 track so the router reaches it on the grid."""
    v, c1 = rule("V1.a"), rule("Mn.c1")
    for y in ys:
        via1_m1(cell, x_c, y)
        rect(cell, "Via1", x_c - v / 2, y - v / 2, x_c + v / 2, y + v / 2)
    track = snap(round(x_c / T.m2_pitch_x) * T.m2_pitch_x)
    half, wire = snap(v / 2 + 0.045), rule("Mn.a") / 2
    pin(cell, "Metal2", net, min(x_c - half, track - wire), min(ys) - v / 2 - c1,
        max(x_c + half, track + wire), max(ys) + v / 2 + c1)


def _lv_input_stage(cell, n: dict, p: dict, x):
    """The lower half's lv inverter at x (common.lv_inverter) with the wiring every up-shifter
    gives it: its VSS and VDD straps into their rails, its output column joined from nmos to
    pmos, and its input gate led right to a contact in the channel at Y_CH.  Returns the
    output's Metal1 (x0, y0, x1, y1), the input contact's x and the channel (y0, y1) left
    for horizontal Metal1 between the nmos and pmos straps."""
    inv_n, inv_p = lv_inverter(cell, n, p, x)
    (on, op), (sn, sp) = ((strap(inv_n, x, LV_N_Y0, i), strap(inv_p, x, LV_P_Y0, i)) for i in (0, 1))
    rect(cell, "Metal1", sn[0], 0, sn[2], sn[3])                 # VSS down into the bottom rail
    rect(cell, "Metal1", sp[0], sp[1], sp[2], T.row_h)           # VDD up into the middle rail
    out = (on[0], on[1], on[2], op[3])
    rect(cell, "Metal1", *out)
    a, cd = rule("Cnt.a"), rule("Cnt.d")
    g0, g1 = inv_n.gate_x(0)
    in_x = snap(x + g1 + rule("Cnt.f") + a / 2 + 0.15)
    rect(cell, "GatPoly", x + g0, Y_CH - a / 2 - cd, in_x, Y_CH + a / 2 + cd)
    gate_contact(cell, in_x, Y_CH)
    m1b = rule("M1.b")
    return out, in_x, (snap(on[3] + m1b + 0.1), snap(op[1] - m1b - 0.1))


def build(sizes=None):
    sz = dict(SIZES, **(sizes or {}))
    layout, cell = new_cell(NAME, SITES, hv_well=False)
    w = snap(SITES * T.site_w)
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    m1b, a, cd, ce = rule("M1.b"), rule("Cnt.a"), rule("Cnt.d"), rule("Cnt.e")
    e1 = a / 2 + rule("M1.c1")               # half width of a gate contact's Metal1 in x
    act_edge = keepout("hv Activ")           # MN2 and MN1 end right at the edge keep-out
    ext_bot = snap(ny0 - (Y_CH - a / 2 - cd))  # hv nmos poly down to the lower-half channel
    reach = T.nw_hv_y0 - rule("NW.d1.dig")   # nmos Activ above this keeps NW.d1.dig sideways

    # --- left margin: VSS |MN2| X, one finger as tall as the in_n width
    inn = sz["in_n"]
    fits("MN2", ny0 + inn["w"], T.hv_p_y1)
    s2 = MosStack("hv", "n", inn["w"], inn["l"], 1, gate_ext_bot=ext_bot)
    s2_x = act_edge
    place_stack(cell, s2, s2_x, ny0)

    # --- the 3.3 V NWell: inside the template's box, NW.d1.dig clear of MN2's tall Activ
    bx0, by0, bx1, by1 = hv_nwell_box(w)
    nx0 = snap(max(bx0, s2_x + s2.length + rule("NW.d1.dig")))
    nx1 = bx1

    # --- pmos stack X |MP2| VDDH |MP1| NET right of the NWell tie
    mp = sz["mirror_p"]
    sp = MosStack("hv", "p", mp["w"], mp["l"], 2)
    (sp_x,), tie_xc, psd_x1 = pmos_island(cell, (nx0, by0, nx1, by1), [sp])
    col = [snap(sp_x + sp.diff_center(i)) for i in range(3)]          # X VDDH NET

    # --- MN1: NET |MN1| VSS |MN1| NET ending at the right keep-out.  The inner finger lies
    # under the pmos pSD: the nmos band (pSD.j1); the outer one takes the rest of the in_n
    # width, below the height at which it would have to keep NW.d1.dig from the NWell
    band = snap(T.hv_n_y1 - ny0)
    w_out = snap(inn["w"] - band)
    fits("MN1's outer finger", ny0 + w_out, reach)
    s1 = MosStack("hv", "n", max(band, w_out), inn["l"], 2, widths=(band, w_out), gate_ext_bot=ext_bot)
    s1_x = snap(w - act_edge - s1.length)
    if s1_x < s2_x + s2.length + rule("Act.b") - 1e-9:
        raise ValueError("MN1 runs into MN2; widen the cell")
    outer_gate = s1_x + s1.gate_x(1)[0]
    if ny0 + w_out > T.hv_n_y1 + 1e-9 and outer_gate < psd_x1 + rule("pSD.j1") - 1e-9:
        raise ValueError(f"MN1's outer gate at x {outer_gate:.2f} um is within pSD.j1 of the pmos pSD")
    place_stack(cell, s1, s1_x, ny0)

    # --- lv inverter in the lower half: output NOTL, input A
    notl, a_c, (lo_y0, lo_y1) = _lv_input_stage(cell, sz["inv_n"], sz["inv_p"], INV_X)

    # ================= routing =================
    # VSS: MN2's outer strap up into the top rail and along a bus under the nmos band to
    # MN1's middle column
    vss_2 = strap(s2, s2_x, ny0, 0)
    vss_bus(cell, vss_2, vss_2, strap(s1, s1_x, ny0, 1))

    # the channel between the bands: X on the left, NET on the right
    ch0, ch1 = snap(Y_MID - a / 2), snap(Y_MID + a / 2)
    x_n = strap(s2, s2_x, ny0, 1)
    x_p = strap(sp, sp_x, py0, 0)
    rect(cell, "Metal1", x_n[0], ch0, x_p[2], ch1)
    rect(cell, "Metal1", x_p[0], ch0, x_p[2], x_p[3])

    # VDDH: via stacks to Metal3 from the tie and from the middle (source) column
    vy = snap(T.vddh_y - T.vddh_w / 2 + 0.005 + rule("V1.a") / 2)
    vddh_p = strap(sp, sp_x, py0, 1)
    rect(cell, "Metal1", tie_xc - a / 2, vddh_p[1], tie_xc + a / 2, vddh_p[3])
    for x in (tie_xc, col[1]):
        via1_m1(cell, x, vy)
        via_stack(cell, x, vy, "Metal3")

    # NET: the MP1/MP2 gates joined by a poly bar above the band, contacted over the VDDH
    # column (M1.b above its via patch, Cnt.e above the Activ); Metal1 from the contact to the
    # NET column, down it to MN1's inner drain below, along the channel to MN1's outer drain
    top_y1 = snap(T.height - T.rail_w / 2 - rule("M1.e"))
    top_y0 = snap(max(vy + VIA_M1_HALF + m1b, py0 + mp["w"] + ce))
    g0, g1 = sp.gate_x(0), sp.gate_x(1)
    rect(cell, "GatPoly", sp_x + g0[0], top_y0 - cd, sp_x + g1[1], top_y0 + a + cd)
    gate_contact(cell, col[1], snap(top_y0 + a / 2))
    net_p = strap(sp, sp_x, py0, 2)
    net_in = strap(s1, s1_x, ny0, 0)
    net_out = strap(s1, s1_x, ny0, 2)
    rect(cell, "Metal1", col[1] - e1, top_y0, net_p[2], top_y1)
    rect(cell, "Metal1", min(net_in[0], net_p[0]), net_in[1], max(net_in[2], net_p[2]), top_y1)
    rect(cell, "Metal1", net_in[0], ch0, net_out[2], ch1)
    rect(cell, "Metal1", net_out[0], net_out[1], net_out[2], ch1)

    # X: the output pin on Metal2 over MN2's drain strap, from the channel down
    x_c = snap((x_n[0] + x_n[2]) / 2)
    _m2_pin(cell, "X", x_c, (snap(x_n[1] + (Y_MID - x_n[1]) / 2), Y_MID))

    # lower half, in the channel between the lv nmos and pmos: NOTL (the inverter's left
    # column) left to MN2's gate; A from the inverter's input contact right over both MN1
    # gates (each contacted: one missing contact opens a finger, which LVS sees)
    hv_gc = [_gate_mid(s2, s2_x, 0)] + [_gate_mid(s1, s1_x, j) for j in range(s1.nf)]
    for x in hv_gc:
        gate_contact(cell, x, Y_CH)
    rect(cell, "Metal1", hv_gc[0] - e1, lo_y0, notl[2], lo_y1)                    # NOTL
    pin(cell, "Metal1", "A", a_c - e1, lo_y0, hv_gc[-1] + e1, lo_y1)
    return layout, finish(layout, cell)
