"""Device sizes of the report's converter family (six up-shifters): one size per role.

The converter report (../shared/reference, decks LC.FIG3, FIG5, FIG7, FIG9, FIX) sizes its
circuits for a 0.35 um process with a 1.8 V input.  coral re-sizes them for SG13G2 with a
1.08 V input at the slow corner, by one rule per role, so that a device shares its size with
the device of the same role in every other circuit of the family: a comparison between them
(tests/test_family.py) then measures the circuits, not their sizing.  The baseline
coral_ls_up_mirror_x1 follows the same rules; it is not made leaky on purpose.

Each layout module takes its sizes from here; its CDL states the same devices (a test
compares them).  w is the total width over all fingers, l the gate length, in um.

Why these sizes (measured pre-layout, hv off-state current per um of width at 3.3 V, tt 27 C /
ss 125 C: nmos L 0.45 137 fA / 9.9 pA, L 0.55 35 fA / 4.8 pA, L 1.0 19 fA / 3.7 pA; pmos L 0.40
298 fA / 68 pA, L 1.0 195 fA / 21 pA, with a floor of about 150 fA per device from the drain
junction): the static VDDH current with A low is won or lost on the devices that are off then.
"""

ROLES = {
    # lv input inverter(s) on VDD: as the central set's
    "inv_n": dict(w=0.50, l=0.13),
    "inv_p": dict(w=1.00, l=0.13),
    # hv nmos driven from the 1.2 V domain: the diode-branch input (MN11; FIG3's MN1) and the
    # pull-down of the mirror output (MN12; FIG3's MN2).  Wide for a 1.08 V gate at the slow
    # corner; L 0.55, where the hv nmos leakage has fallen four times from its L 0.45 value at
    # about the same drive per width
    "in_n": dict(w=2.00, l=0.55),
    # the current mirror: diode MP11 and mirror MP12 (FIG3's MP1, MP2)
    "mirror_p": dict(w=0.49, l=0.40),
    # mirror shut-off MP42 (gate N5): narrow and long, it only has to win slowly
    "shut_p": dict(w=0.30, l=1.00),
    # output keeper MP41: narrow and long so MN12 wins at 1.08 V; the report narrows it from
    # 0.6 (FIG7, FIG9) to 0.4 um (FIX).  FIG7's and FIG9's stay the wider here, but only by
    # 0.05 um: at ss -40 C, VDDH 3.6 V (a corner of the Liberty ranges), where a 1.08 V gate
    # barely turns the hv nmos on, the extracted kp and nfb at 0.45 um fail at VDD 1.04 V,
    # at 0.35 um work down to 1.04 V (0.30 um: the same)
    "keep_p": dict(w=0.35, l=1.00),          # LC.FIG7, LC.FIG9
    "keep_fix_p": dict(w=0.30, l=1.00),      # LC.FIX
    # series feedback in the diode branch, gate X: the nmos MN31 (FIG9, FIX) at the input nmos'
    # length; the pmos MP31 as the report sizes it against the diode: half of it in FIG5,
    # equal in FIG7
    "fb_n": dict(w=0.60, l=0.55),
    "fb_half_p": dict(w=0.30, l=0.40),       # LC.FIG5
    "fb_p": dict(w=0.49, l=0.40),            # LC.FIG7
    # the inverter that drives X (MN21/MP21 of FIG9 and FIX, MN22/MP22 of FIG5 and FIG7): its
    # pmos is the largest leak from VDDH while X is low.  Measured on the extracted
    # coral_ls_up_lp_x1 (A = 0, tt 27 C / ss 125 C): 0.98/0.40 in two fingers 0.67 / 45 pA;
    # 0.70/0.40 0.44 / 34.9 pA, above the mirror's 0.38 / 33.6; 0.70/0.50 0.32 / 28.5 pA for
    # 11 % more tpLH; 0.70/0.60 0.28 / 25.5 pA for 20 % more
    "out_n": dict(w=0.50, l=0.50),
    "out_p": dict(w=0.70, l=0.50),
    # the first inverter of FIG5's and FIG7's two-inverter output buffer: it drives only the
    # output inverter (and FIG7's keeper)
    "buf_n": dict(w=0.50, l=0.50),
    "buf_p": dict(w=0.49, l=0.40),
}


def sizes(*roles) -> dict:
    """The sizes of `roles` (names of ROLES), as a layout module's SIZES take them."""
    unknown = [r for r in roles if r not in ROLES]
    if unknown:
        raise KeyError(f"no family role {unknown}; roles: {', '.join(ROLES)}")
    return {r: dict(ROLES[r]) for r in roles}


# Each deck's devices by role (the report's device names): the CDL of the deck's cell states
# every device at its role's size (tests/test_family.py)
DEVICE_ROLES = {
    "LC.FIG3": {"MM1": "inv_p", "MM2": "inv_n", "MN1": "in_n", "MN2": "in_n",
                "MP1": "mirror_p", "MP2": "mirror_p"},
    "LC.FIG5": {"MP2": "inv_p", "MN2": "inv_n", "MN11": "in_n", "MN12": "in_n",
                "MP11": "mirror_p", "MP12": "mirror_p", "MP31": "fb_half_p",
                "MN21": "buf_n", "MP21": "buf_p", "MN22": "out_n", "MP22": "out_p"},
    "LC.FIG7": {"MP2": "inv_p", "MN2": "inv_n", "MN11": "in_n", "MN12": "in_n",
                "MP11": "mirror_p", "MP12": "mirror_p", "MP42": "shut_p", "MP41": "keep_p",
                "MP31": "fb_p", "MN21": "buf_n", "MP21": "buf_p", "MN22": "out_n", "MP22": "out_p"},
    "LC.FIG9": {"MP1": "inv_p", "MN1": "inv_n", "MP2": "inv_p", "MN2": "inv_n",
                "MN11": "in_n", "MN12": "in_n", "MN31": "fb_n", "MP11": "mirror_p",
                "MP12": "mirror_p", "MP42": "shut_p", "MP41": "keep_p", "MN21": "out_n", "MP21": "out_p"},
    "LC.FIX": {"MP1": "inv_p", "MN1": "inv_n", "MN11": "in_n", "MN12": "in_n", "MN31": "fb_n",
               "MP11": "mirror_p", "MP12": "mirror_p", "MP42": "shut_p", "MP41": "keep_fix_p",
               "MN21": "out_n", "MP21": "out_p"},
}
