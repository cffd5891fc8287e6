"""coral_ls_up_lp_x1: low-power current-mirror 1.2 V -> 3.3 V up-shifter, tapless, double height.

Circuit (cdl/coral_ls_up_lp_x1.cdl, the converter report's final circuit, deck LC.FIX): lv
inverter A -> N1 on VDD (lower half); the diode branch MN11 (gate N1) + MN31 (gate X) pulls N3
while X is high, the mirror MP11 (diode) / MP12 lifts N5; MN12 (gate A) pulls N5 low against the
narrow long keeper MP41 (gate X); MP42 (gate N5) shuts the mirror once N5 is low; hv output
inverter N5 -> X on VDDH.  X follows A.  Sizes: one per role, from coral.cells.family.

draw() draws this circuit and its variant coral_ls_up_nfb_x1 (deck LC.FIG9, module
coral/cells/ls_up_nfb_x1.py): a second lv inverter N1 -> N2 drives MN12 instead of A, and the
keeper takes another role's size.  The upper half is the same drawing for both.

Floor plan of the upper half (x grows to the right):
  left margin : one nmos stack VSS |MN11| N4 |MN31| N3: MN11 tall (2.0) right at the "hv Activ"
                edge keep-out, MN31 (0.6) steps down to the nmos band and shares N4 with it
                (no metal on N4); its N3 end sits under the island
  3.3 V NWell : NW.d1.dig past MN11's tall Activ; NWell tie, then one pmos stack sharing every
                diffusion: VDDH |MP21| X |MP21| VDDH |MP42| N3 |MP11| VDDH |MP12| N5 |MP41| VDDH
                (per-gate widths: MP21 is out_p's 0.70 in two fingers of 0.35, since one finger
                of 0.70 does not fit the 0.49 um pmos band; the 0.30 shut-off and keeper devices
                step down from the mirror's 0.49).
                The order keeps N5, the node whose capacitance costs most (the diode branch
                conducts until N5 has risen and X fallen), short: its three gates side by
                side under one poly bar, its column next to MN12's margin
  under it    : MN21 in the nmos band under MP21's right finger, gates joined between the bands
  right margin: MN12, tall (2.0), drain N5 inside, VSS outside
Lower half: the lv inverter; A runs right to MN12's gate, N1 left to MN11's gate (poly of the
margin devices reaches down into the lower-half channel).  With the second inverter (nfb) the
channel holds two tracks: N1 low, from MN11's gate past the first inverter to the second
inverter's gate (drawn mirrored, its supply column on the left, N2 on the right); A high, the
pin, between the two inverters; N2 fills the channel from there to MN12's gate.
Metal1 channels of the upper half: a VSS bus under the nmos band (MN21 -> MN11's VSS strap);
X just above the short band devices (MN31's gate, MN21's drain, MP41's gate), Metal2 up to
MP21's drain (the pin); above it, as far from X as the pmos band allows, N3 on the left (MN31
drain, MP42/MP11 drain, the MP11/MP12 gates) and N5 on the right (MP12/MP41 drain, MN12
drain); N5 again above the pmos band (the MP21/MP42 gate bar to MP12/MP41's drain).
"""
from coral.cells import family
from coral.cells.common import (LV_N_Y0, LV_P_Y0, VIA_M1_HALF, finish, fits, gate_span, lv_inverter,
                                mid, new_cell, place_stack as _place_stack, pmos_island,
                                strap as _strap, via1_m1 as _via1_m1, vss_bus)
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import rect, via_stack, pin
from coral.primitives.frame import hv_nwell_box
from coral.primitives.mos_stack import MosStack
from coral.tech import TEMPLATE as T, keepout, rule, snap

NAME = "coral_ls_up_lp_x1"
SITES = 25          # the pmos stack with MP21 at L 0.50 (family out_p) needs the 25th site

# Device sizes (um, w the total over the fingers) by role, from the family's rules
# (coral/cells/family.py); the CDL (cdl/coral_ls_up_lp_x1.cdl) states the same devices:
#   inv_n / inv_p  MN1 / MP1, the lv input inverter
#   in_n           MN11 (gate N1, the diode branch) and MN12 (gate A, pulls N5 against MP41):
#                  tall devices, one in each margin
#   fb_n           MN31 (gate X), in series with MN11
#   mirror_p       MP11 diode, MP12 mirror
#   shut_p         MP42 (gate N5), the mirror's shut-off
#   keep_fix_p     MP41, the keeper of LC.FIX (narrower than FIG9's keep_p)
#   out_n / out_p  MN21 / MP21, the output inverter (MP21 in two fingers)
SIZES = family.sizes("inv_n", "inv_p", "in_n", "fb_n", "mirror_p", "shut_p", "keep_fix_p",
                     "out_n", "out_p")
KEEPER = "keep_fix_p"       # the role that sizes MP41

Y_CH = 1.625        # centre of the lower-half Metal1 channel between the lv nmos and pmos


def draw(name, sites, sz, second_inverter=False, keeper=KEEPER):
    """Draw the cell `name`, `sites` wide, with the sizes `sz` (family roles): the LC.FIX
    circuit, or with `second_inverter` LC.FIG9's (an lv inverter N1 -> N2 drives MN12's gate
    instead of A).  `keeper` names the role in `sz` that sizes MP41."""
    layout, cell = new_cell(name, sites, hv_well=False)
    w = snap(sites * T.site_w)
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    m1b, a, cd, ce = rule("M1.b"), rule("Cnt.a"), rule("Cnt.d"), rule("Cnt.e")
    e1 = a / 2 + rule("M1.c1")               # half width of a gate contact's Metal1 in x
    act_edge = keepout("hv Activ")           # the margin devices sit right at the edge keep-out
    ext_bot = snap(ny0 - (Y_CH - a / 2 - cd))  # margin poly down to the lower-half channel

    # --- left margin: VSS |MN11| N4 |MN31| N3, bottom-aligned on the nmos band
    dn, cn = sz["in_n"], sz["fb_n"]        # MN11, MN31
    fits("MN11", ny0 + dn["w"], T.hv_p_y1)
    fits("MN31", ny0 + cn["w"], T.hv_n_y1)
    sl = MosStack("hv", "n", dn["w"], dn["l"], 2, lengths=(dn["l"], cn["l"]), widths=(dn["w"], cn["w"]))
    sl_x = act_edge
    _place_stack(cell, sl, sl_x, ny0)

    # --- right margin: N5 |MN12| VSS
    pn = sz["in_n"]                          # MN12: the same role as MN11
    fits("MN12", ny0 + pn["w"], T.hv_p_y1)
    sr = MosStack("hv", "n", pn["w"], pn["l"], 1, gate_ext_bot=ext_bot)
    sr_x = snap(w - act_edge - sr.length)
    _place_stack(cell, sr, sr_x, ny0)

    # --- the 3.3 V NWell: inside the template's box, NW.d1.dig clear of the margin Activ that
    # comes near its height (MN11's tall part, MN12)
    bx0, by0, bx1, by1 = hv_nwell_box(w)
    reach = T.nw_hv_y0 - rule("NW.d1.dig")
    left_act = max(sl_x + x1 for x0, y0, x1, y1 in sl.activ_boxes() if ny0 + y1 > reach)
    nx0 = snap(max(bx0, left_act + rule("NW.d1.dig")))
    nx1 = snap(min(bx1, sr_x - rule("NW.d1.dig")) if ny0 + sr.w > reach else bx1)

    # --- one pmos stack: VDDH |MP21| X |MP21| VDDH |MP42| N3 |MP11| VDDH |MP12| N5 |MP41| VDDH:
    # the three N5 gates side by side (one poly bar), the N5 column next to MN12's margin,
    # the N3 gates beside the N3 column
    sh, mi, kp, op = sz["shut_p"], sz["mirror_p"], sz[keeper], sz["out_p"]
    # MP21: out_p's width (the total) in two fingers that share the X column, because one
    # finger of it does not fit the pmos band (0.70 against 0.49 um); a width that did fit
    # would want the stack re-ordered around a single finger
    fw = snap(op["w"] / 2)
    if py0 + op["w"] <= T.hv_p_y1 + 1e-9:
        raise ValueError(f"out_p w={op['w']} um fits the pmos band in one finger; this drawing "
                         "splits MP21 in two")
    if abs(2 * fw - op["w"]) > 1e-9:
        raise ValueError(f"out_p w={op['w']} um does not split into two fingers on the grid")
    lens = (op["l"], op["l"], sh["l"], mi["l"], mi["l"], kp["l"])
    wids = (fw, fw, sh["w"], mi["w"], mi["w"], kp["w"])
    pw = max(wids)
    sp = MosStack("hv", "p", pw, max(lens), 6, lengths=lens, widths=wids)
    (sp_x,), tie_xc, _ = pmos_island(cell, (nx0, by0, nx1, by1), [sp])
    g = [gate_span(sp, sp_x, j) for j in range(sp.nf)]         # MP21 MP21 MP42 MP11 MP12 MP41
    col = [snap(sp_x + sp.diff_center(i)) for i in range(sp.nf + 1)]   # VDDH X VDDH N3 VDDH N5 VDDH

    # --- MN21 under MP21's right finger, drain X on the left (under the X column), gates
    # joined between the bands
    on = sz["out_n"]
    fits("MN21", ny0 + on["w"], T.hv_n_y1)
    sn = MosStack("hv", "n", on["w"], on["l"], 1)
    out_c = mid(*g[1])
    sn_x = snap(out_c - sum(sn.gate_x(0)) / 2)
    _place_stack(cell, sn, sn_x, ny0)
    gl = min(on["l"], op["l"])
    rect(cell, "GatPoly", out_c - gl / 2, ny0 + on["w"], out_c + gl / 2, py0)

    # --- lv inverter in the lower half
    n_y0, p_y0 = LV_N_Y0, LV_P_Y0
    inv_x = 2.40
    inv_n, inv_p = lv_inverter(cell, sz["inv_n"], sz["inv_p"], inv_x)

    # ================= routing =================
    # VSS: MN12's outer strap up into the top rail; MN11's from a bus under the nmos band
    # (which MN21's source joins) up into the top rail
    vss_bus(cell, _strap(sl, sl_x, ny0, 0), _strap(sr, sr_x, ny0, 1), _strap(sn, sn_x, ny0, 1))

    # X channel just above the short band devices (Cnt.e / Gat.d clear of their Activ)
    band_top = ny0 + max(cn["w"], on["w"])
    x_y = snap(band_top + max(ce, rule("Gat.d") + cd) + a / 2)
    # N3 (left) and N5 (right) channel above it, as high as the pmos band lets it (contacts
    # Cnt.e, the N3 poly bar Gat.d below its Activ, M1.b below the straps of the columns it
    # passes): far from X, which they run beside
    strap_lo = min(py0 + sp.m1_strap(i)[1] for i in range(sp.nf + 1))
    n3_y = snap(min(py0 - ce, py0 - rule("Gat.d") - cd, strap_lo - m1b) - a / 2)
    if n3_y < max(x_y + a + m1b, x_y + a / 2 + cd + rule("Gat.b") + cd + a / 2) - 1e-9:
        raise ValueError(f"no room for the N3 channel between X (y {x_y:.2f} um) and the pmos band")

    # N3: MN31's drain up to the channel; MP42/MP11's drain (col 3) down to it; the MP11/MP12
    # gates joined by a poly bar under the band, contacted under the VDDH column between them
    n3_n = _strap(sl, sl_x, ny0, 2)
    n3_p = _strap(sp, sp_x, py0, 3)
    rect(cell, "GatPoly", g[3][0], n3_y - a / 2 - cd, g[4][1], n3_y + a / 2 + cd)
    for j in (3, 4):
        rect(cell, "GatPoly", g[j][0], n3_y, g[j][1], py0)
    gate_contact(cell, col[4], n3_y)
    rect(cell, "Metal1", n3_n[0], n3_n[1], n3_n[2], n3_y + a / 2)
    rect(cell, "Metal1", n3_n[0], n3_y - a / 2, col[4] + e1, n3_y + a / 2)
    rect(cell, "Metal1", n3_p[0], n3_y - a / 2, n3_p[2], n3_p[3])

    # X: MN31's gate by a poly bar over its drain end (Gat.d above that Activ) to a contact
    # M1.b right of the N3 strap; MN21's drain; MP41's gate (col 5..6) contacted below the
    # band; MP21's drain (col 1) over the channels on Metal2, the output pin
    mn31 = gate_span(sl, sl_x, 1)
    x_gc = snap(n3_n[2] + m1b + e1)
    rect(cell, "GatPoly", mn31[0], ny0 + cn["w"], mn31[1], x_y)
    rect(cell, "GatPoly", mn31[0], x_y - a / 2 - cd, x_gc, x_y + a / 2 + cd)
    gate_contact(cell, x_gc, x_y)
    kp_c = mid(*g[5])
    strip = min(lens) / 2                    # poly strip from a long gate to its contact
    rect(cell, "GatPoly", kp_c - strip, x_y, kp_c + strip, py0)
    gate_contact(cell, kp_c, x_y)
    x_n = _strap(sn, sn_x, ny0, 0)
    x_p = _strap(sp, sp_x, py0, 1)
    rect(cell, "Metal1", x_n[0], x_n[1], x_n[2], x_y + a / 2)
    rect(cell, "Metal1", x_gc - e1, x_y - a / 2, kp_c + e1, x_y + a / 2)
    # the output pin: Metal2 from the channel up to MP21's drain, widened over the nearest
    # Metal2 track so the router reaches it on the track grid
    v = rule("V1.a")
    x_c = col[1]
    ya = x_y                                 # on the channel (no Metal1 notch under M1.b)
    yb = snap((x_p[1] + x_p[3]) / 2)
    for y in (ya, yb):
        _via1_m1(cell, x_c, y)
        rect(cell, "Via1", x_c - v / 2, y - v / 2, x_c + v / 2, y + v / 2)
    half = snap(v / 2 + 0.045)
    track = snap(round(x_c / T.m2_pitch_x) * T.m2_pitch_x)
    wire = rule("Mn.a") / 2
    pin(cell, "Metal2", "X", min(x_c - half, track - wire), ya - v / 2 - rule("Mn.c1"),
        max(x_c + half, track + wire), yb + v / 2 + rule("Mn.c1"))

    # VDDH: via stacks to Metal3 from the tie (joined to the end column beside it, too near
    # for a second Metal2 pad) and from the other source columns
    vy = snap(T.vddh_y - T.vddh_w / 2 + 0.005 + v / 2)
    tie_lo = snap(py0 + pw / 2 - a / 2 - rule("M1.c1"))
    rect(cell, "Metal1", tie_xc - a / 2, tie_lo, tie_xc + a / 2, snap(py0 + pw / 2 + a / 2 + rule("M1.c1")))
    c0 = _strap(sp, sp_x, py0, 0)
    rect(cell, "Metal1", tie_xc - a / 2, vy - VIA_M1_HALF, c0[2], vy + VIA_M1_HALF)
    vddh_x = [mid(tie_xc, col[0]), col[2], col[4], col[6]]
    for x in vddh_x:
        _via1_m1(cell, x, vy)
        via_stack(cell, x, vy, "Metal3")

    # N5: the MP21/MP42 gates joined by a poly bar above the band, contacted at its right end;
    # Metal1 above the band to MP12/MP41's drain (col 5), down to the channel and along it to
    # MN12's drain
    top_y1 = snap(T.height - T.rail_w / 2 - rule("M1.e"))
    top_y0 = snap(max(vy + VIA_M1_HALF + m1b, py0 + pw + ce))
    top_c = snap(top_y0 + a / 2)
    rect(cell, "GatPoly", g[0][0], top_y0 - cd, g[2][1], top_y0 + a + cd)
    for j in range(3):                                            # the narrower gates up to the bar
        if wids[j] < pw - 1e-9:
            rect(cell, "GatPoly", g[j][0], py0, g[j][1], top_y0)
    n5_gc = snap(g[2][1] - a / 2 - cd)
    gate_contact(cell, n5_gc, top_c)
    n5_p = _strap(sp, sp_x, py0, 5)
    n5_n = _strap(sr, sr_x, ny0, 0)
    rect(cell, "Metal1", n5_gc - e1, top_y0, n5_p[2], top_y1)
    rect(cell, "Metal1", n5_p[0], n3_y - a / 2, n5_p[2], top_y1)
    rect(cell, "Metal1", n5_p[0], n3_y - a / 2, n5_n[2], n3_y + a / 2)
    if n5_n[3] < n3_y + a / 2:
        rect(cell, "Metal1", n5_n[0], n5_n[1], n5_n[2], n3_y + a / 2)

    # lower half: N1 and A in the channel between the lv nmos and pmos
    n1_n = _strap(inv_n, inv_x, n_y0, 0)
    n1_p = _strap(inv_p, inv_x, p_y0, 0)
    rect(cell, "Metal1", n1_n[0], n1_n[1], n1_n[2], n1_p[3])
    _supplies(cell, inv_n, inv_p, inv_x, 1)
    ch0 = snap(n1_n[3] + m1b + 0.1)
    ch1 = snap(n1_p[1] - m1b - 0.1)
    mn11 = gate_span(sl, sl_x, 0)
    mn11_gc = mid(*mn11)
    mn12_gc = mid(*gate_span(sr, sr_x, 0))
    gate_contact(cell, mn12_gc, Y_CH)                      # MN12's gate: A, or N2 (nfb)
    ig = inv_n.gate_x(0)
    a_c = snap(inv_x + ig[1] + rule("Cnt.f") + a / 2 + 0.15)
    if not second_inverter:
        # N1 and A each fill the channel: N1 left to MN11's gate, A right to MN12's gate
        y_n1 = y_a = Y_CH
        rect(cell, "Metal1", mn11_gc - e1, ch0, n1_n[2], ch1)                    # N1
        pin(cell, "Metal1", "A", a_c - e1, ch0, mn12_gc + e1, ch1)
    else:
        # the second inverter, mirrored: its VSS / VDD column on the left, N2 on the right
        inv2_x = snap(inv_x + 4 * T.site_w)      # leaves the A pin three Metal2 tracks
        inv2_n, inv2_p = lv_inverter(cell, sz["inv_n"], sz["inv_p"], inv2_x)
        _supplies(cell, inv2_n, inv2_p, inv2_x, 0)
        n2_n = _strap(inv2_n, inv2_x, n_y0, 1)
        n2_p = _strap(inv2_p, inv2_x, p_y0, 1)
        rect(cell, "Metal1", n2_n[0], n2_n[1], n2_n[2], n2_p[3])
        # two tracks: N1 low (its gate pads Gat.d / Cnt.e above the lv nmos Activ); A high,
        # up to M1.b below the lv pmos straps, tall enough for a Via1: a wide line, so M1.e
        # above the N1 track, which runs beside it for over a micron
        y_n1 = snap(n_y0 + inv_n.w + max(rule("Gat.d") + cd, ce) + a / 2)
        lo0 = snap(n1_n[3] + m1b)
        if y_n1 - a / 2 < lo0 - 1e-9:
            raise ValueError("no room for the N1 track above the lv nmos straps")
        a_y0 = snap(y_n1 + a / 2 + rule("M1.e"))
        a_y1 = snap(n1_p[1] - m1b)
        y_a = snap((a_y0 + a_y1) / 2)
        i2g = inv2_n.gate_x(0)
        n1_gc = snap(inv2_x + i2g[0] - rule("Cnt.f") - a / 2 - 0.15)   # mirrors a_c
        rect(cell, "GatPoly", n1_gc, y_n1 - a / 2 - cd, inv2_x + i2g[1], y_n1 + a / 2 + cd)
        gate_contact(cell, n1_gc, y_n1)
        rect(cell, "Metal1", mn11_gc - e1, lo0, n1_gc + e1, y_n1 + a / 2)       # N1
        pin(cell, "Metal1", "A", a_c - e1, a_y0, n2_n[0] - m1b, a_y1)
        rect(cell, "Metal1", n2_n[0], ch0, mn12_gc + e1, ch1)                   # N2
    rect(cell, "GatPoly", mn11[0], y_n1 - a / 2 - cd, mn11[1], ny0)   # MN11's poly down to N1
    gate_contact(cell, mn11_gc, y_n1)
    rect(cell, "GatPoly", inv_x + ig[0], y_a - a / 2 - cd, a_c, y_a + a / 2 + cd)
    gate_contact(cell, a_c, y_a)
    return layout, finish(layout, cell)


def _supplies(cell, inv_n, inv_p, x, i):
    """The source straps (column i) of an lv inverter at x: VSS down, VDD up into the rails."""
    vss_n = _strap(inv_n, x, LV_N_Y0, i)
    rect(cell, "Metal1", vss_n[0], 0, vss_n[2], vss_n[3])
    vdd_p = _strap(inv_p, x, LV_P_Y0, i)
    rect(cell, "Metal1", vdd_p[0], vdd_p[1], vdd_p[2], T.row_h)


def build(sizes=None):
    """coral_ls_up_lp_x1 with the family's sizes (or `sizes` overriding some roles)."""
    return draw(NAME, SITES, dict(SIZES, **(sizes or {})), second_inverter=False, keeper=KEEPER)
