"""coral_ls_up_lp_x1: low-power current-mirror 1.2 V -> 3.3 V up-shifter, tapless, double height.

Circuit (cdl/coral_ls_up_lp_x1.cdl): lv inverter A -> N1 on VDD (lower half); the diode branch
MN11 (gate N1) + MN31 (gate X) pulls N3 while X is high, the mirror MP11 (diode) / MP12 lifts
N5; MN12 (gate A) pulls N5 low against the narrow long keeper MP41 (gate X); MP42 (gate N5)
shuts the mirror once N5 is low; hv output inverter N5 -> X on VDDH.  X follows A.

Floor plan of the upper half (x grows to the right):
  left margin : one nmos stack VSS |MN11| N4 |MN31| N3: MN11 tall (2.0) right at the "hv Activ"
                edge keep-out, MN31 (0.6) steps down to the nmos band and shares N4 with it
                (no metal on N4); its N3 end sits under the island
  3.3 V NWell : NW.d1.dig past MN11's tall Activ; NWell tie, then one pmos stack sharing every
                diffusion: VDDH |MP21| X |MP21| VDDH |MP42| N3 |MP11| VDDH |MP12| N5 |MP41| VDDH
                (per-gate widths: the 0.30 shut-off and keeper devices step down from 0.49).
                The order keeps N5, the node whose capacitance costs most (the diode branch
                conducts until N5 has risen and X fallen), short: its three gates side by
                side under one poly bar, its column next to MN12's margin
  under it    : MN21 in the nmos band under MP21's right finger, gates joined between the bands
  right margin: MN12, tall (1.5), drain N5 inside, VSS outside
Lower half: the lv inverter; A runs right to MN12's gate, N1 left to MN11's gate (poly of the
margin devices reaches down into the lower-half channel).
Metal1 channels of the upper half: a VSS bus under the nmos band (MN21 -> MN11's VSS strap);
X just above the short band devices (MN31's gate, MN21's drain, MP41's gate), Metal2 up to
MP21's drain (the pin); above it, as far from X as the pmos band allows, N3 on the left (MN31
drain, MP42/MP11 drain, the MP11/MP12 gates) and N5 on the right (MP12/MP41 drain, MN12
drain); N5 again above the pmos band (the MP21/MP42 gate bar to MP12/MP41's drain).
"""
from coral.cells.common import (ISLAND_TIE_W, island_tie, LV_N_Y0, LV_P_Y0, VIA_M1_HALF, finish,
                                lv_inverter, new_cell, place_stack as _place_stack, strap as _strap,
                                via1_m1 as _via1_m1, vss_bus)
from coral.primitives.contacts import gate_contact
from coral.primitives.draw import rect, via_stack, pin
from coral.primitives.frame import hv_nwell_box
from coral.primitives.mos_stack import MosStack
from coral.tech import TEMPLATE as T, keepout, rule, snap

NAME = "coral_ls_up_lp_x1"
SITES = 24

# Device sizes (um) as in the CDL (cdl/coral_ls_up_lp_x1.cdl); w is per finger.
SIZES = {
    "inv_n": dict(w=0.50, l=0.13),     # MN1, lv
    "inv_p": dict(w=1.00, l=0.13),     # MP1, lv
    "diode_n": dict(w=2.00, l=0.55),   # MN11 (gate N1): wide for the 1.2 V drive, L 0.55 halves
                                       # its leakage with X high; tall, in the left margin
    "casc_n": dict(w=0.60, l=0.45),    # MN31 (gate X), in series with MN11
    "pull_n": dict(w=1.50, l=0.45),    # MN12 (gate A): pulls N5 against MP41; right margin
    "shut_p": dict(w=0.30, l=1.00),    # MP42 (gate N5): narrow and long (speed, energy)
    "mirror_p": dict(w=0.49, l=0.40),  # MP11 diode, MP12 mirror
    "keep_p": dict(w=0.30, l=1.00),    # MP41 keeper (gate X): narrow and long
    "out_p": dict(w=0.49, l=0.40),     # MP21, two fingers (0.98 in all)
    "out_n": dict(w=0.50, l=0.50),     # MN21 (hv nmos)
}

Y_CH = 1.625        # centre of the lower-half Metal1 channel between the lv nmos and pmos
def _gate(s: MosStack, x0, j):
    g0, g1 = s.gate_x(j)
    return snap(x0 + g0), snap(x0 + g1)


def _mid(a, b):
    return snap((a + b) / 2)


def _fits(what, top, limit):
    if top > limit + 1e-9:
        raise ValueError(f"{what} reaches {top:.2f} um, above {limit:.2f} um")


def build(sizes=None):
    sz = dict(SIZES, **(sizes or {}))
    layout, cell = new_cell(NAME, SITES, hv_well=False)
    w = snap(SITES * T.site_w)
    ny0, py0 = T.hv_n_y0, T.hv_p_y0
    m1b, a, cd, ce = rule("M1.b"), rule("Cnt.a"), rule("Cnt.d"), rule("Cnt.e")
    e1 = a / 2 + rule("M1.c1")               # half width of a gate contact's Metal1 in x
    act_edge = keepout("hv Activ")           # the margin devices sit right at the edge keep-out
    ext_bot = snap(ny0 - (Y_CH - a / 2 - cd))  # margin poly down to the lower-half channel

    # --- left margin: VSS |MN11| N4 |MN31| N3, bottom-aligned on the nmos band
    dn, cn = sz["diode_n"], sz["casc_n"]
    _fits("MN11", ny0 + dn["w"], T.hv_p_y1)
    _fits("MN31", ny0 + cn["w"], T.hv_n_y1)
    sl = MosStack("hv", "n", dn["w"], dn["l"], 2, lengths=(dn["l"], cn["l"]), widths=(dn["w"], cn["w"]))
    sl_x = act_edge
    _place_stack(cell, sl, sl_x, ny0)

    # --- right margin: N5 |MN12| VSS
    pn = sz["pull_n"]
    _fits("MN12", ny0 + pn["w"], T.hv_p_y1)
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
    rect(cell, "NWell", nx0, by0, nx1, by1)

    # --- one pmos stack: VDDH |MP21| X |MP21| VDDH |MP42| N3 |MP11| VDDH |MP12| N5 |MP41| VDDH:
    # the three N5 gates side by side (one poly bar), the N5 column next to MN12's margin,
    # the N3 gates beside the N3 column
    sh, mi, kp, op = sz["shut_p"], sz["mirror_p"], sz["keep_p"], sz["out_p"]
    lens = (op["l"], op["l"], sh["l"], mi["l"], mi["l"], kp["l"])
    wids = (op["w"], op["w"], sh["w"], mi["w"], mi["w"], kp["w"])
    pw = max(wids)
    _fits("pmos", py0 + pw, T.hv_p_y1)
    sp = MosStack("hv", "p", pw, max(lens), 6, lengths=lens, widths=wids)
    cnt_c, enc = rule("Cnt.c.digibnd"), rule("NW.c1.dig")
    tie_w = ISLAND_TIE_W
    tie_x0 = snap(nx0 + rule("NW.e1.dig"))
    # tie -> pmos Activ: Act.b, and pSD (pSD.c before the pmos) Cnt.g1 past the tie's contact
    gap = max(rule("Act.b"), rule("pSD.c") + rule("Cnt.g1") - cnt_c, rule("pSD.c") + rule("pSD.d1"))
    sp_x = snap(tie_x0 + tie_w + gap)
    if sp_x + sp.length > nx1 - enc + 1e-9:
        raise ValueError(f"pmos stack {sp_x:.2f}..{sp_x + sp.length:.2f} um does not fit the 3.3 V NWell "
                         f"{nx0:.2f}..{nx1:.2f} um with its tie; widen the cell")
    _place_stack(cell, sp, sp_x, py0)
    # pSD of the pmos band reaches up to the top-rail strip (pSD.b: no gap under 0.31)
    psd_x1 = sp_x + max(sp.length + rule("pSD.c"), sp.gate_x(sp.nf - 1)[1] + rule("pSD.i1"))
    rect(cell, "pSD", sp_x - rule("pSD.c"), py0 + pw, psd_x1, T.height - T.psd_rail_half)
    tie_xc = island_tie(cell, tie_x0, py0, pw)
    g = [_gate(sp, sp_x, j) for j in range(sp.nf)]         # MP21 MP21 MP42 MP11 MP12 MP41
    col = [snap(sp_x + sp.diff_center(i)) for i in range(sp.nf + 1)]   # VDDH X VDDH N3 VDDH N5 VDDH

    # --- MN21 under MP21's right finger, drain X on the left (under the X column), gates
    # joined between the bands
    on = sz["out_n"]
    _fits("MN21", ny0 + on["w"], T.hv_n_y1)
    sn = MosStack("hv", "n", on["w"], on["l"], 1)
    out_c = _mid(*g[1])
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
    mn31 = _gate(sl, sl_x, 1)
    x_gc = snap(n3_n[2] + m1b + e1)
    rect(cell, "GatPoly", mn31[0], ny0 + cn["w"], mn31[1], x_y)
    rect(cell, "GatPoly", mn31[0], x_y - a / 2 - cd, x_gc, x_y + a / 2 + cd)
    gate_contact(cell, x_gc, x_y)
    kp_c = _mid(*g[5])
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
    vddh_x = [_mid(tie_xc, col[0]), col[2], col[4], col[6]]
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
    rect(cell, "GatPoly", g[2][0], py0, g[2][1], top_y0)          # the narrow MP42 up to the bar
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
    vss_n = _strap(inv_n, inv_x, n_y0, 1)
    rect(cell, "Metal1", vss_n[0], 0, vss_n[2], vss_n[3])
    vdd_p = _strap(inv_p, inv_x, p_y0, 1)
    rect(cell, "Metal1", vdd_p[0], vdd_p[1], vdd_p[2], T.row_h)
    ch0 = snap(n1_n[3] + m1b + 0.1)
    ch1 = snap(n1_p[1] - m1b - 0.1)
    mn11 = _gate(sl, sl_x, 0)
    mn11_gc = _mid(*mn11)
    mn12_gc = _mid(*_gate(sr, sr_x, 0))
    rect(cell, "GatPoly", mn11[0], Y_CH - a / 2 - cd, mn11[1], ny0)   # MN11's poly down to the channel
    gate_contact(cell, mn11_gc, Y_CH)
    gate_contact(cell, mn12_gc, Y_CH)
    rect(cell, "Metal1", mn11_gc - e1, ch0, n1_n[2], ch1)                        # N1
    ig = inv_n.gate_x(0)
    a_c = snap(inv_x + ig[1] + rule("Cnt.f") + a / 2 + 0.15)
    rect(cell, "GatPoly", inv_x + ig[0], Y_CH - a / 2 - cd, a_c, Y_CH + a / 2 + cd)
    gate_contact(cell, a_c, Y_CH)
    pin(cell, "Metal1", "A", a_c - e1, ch0, mn12_gc + e1, ch1)
    return layout, finish(layout, cell)
