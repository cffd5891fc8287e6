"""coral_ls_up_nfb_x1: current-mirror 1.2 V -> 3.3 V up-shifter with series nmos feedback,
tapless, double height.

Circuit (cdl/coral_ls_up_nfb_x1.cdl, the converter report's deck LC.FIG9): lv inverters
A -> N1 -> N2 on VDD (lower half); the diode branch MN11 (gate N1) + MN31 (gate X) pulls N3
while X is high, the mirror MP11 (diode) / MP12 lifts N5; MN12 (gate N2, the second inverter's
output, in phase with A) pulls N5 low against the narrow long keeper MP41 (gate X); MP42 (gate
N5) shuts the mirror once N5 is low; hv output inverter N5 -> X on VDDH.  X follows A.

It is the report's final circuit (LC.FIX, coral_ls_up_lp_x1) with the second input inverter
and FIG9's wider keeper, so it is drawn by that module's draw() with second_inverter=True: the
same floor plan (see coral/cells/ls_up_lp_x1.py).  Upper half: MN11 / MN31 in the left margin,
the 3.3 V NWell with its tie and the pmos stack VDDH |MP21| X |MP21| VDDH |MP42| N3 |MP11| VDDH
|MP12| N5 |MP41| VDDH (MP41 here 0.35 wide), MN21 under MP21,
MN12 in the right margin.  Lower half: the first inverter (N1 on its left), then the second,
mirrored (its VSS / VDD column on the left, N2 on the right); the channel between the lv nmos
and pmos carries N1 low (MN11's gate, the first inverter's drain, the second's gate), the A pin
high between the inverters, and N2 to MN12's gate.  The second inverter fits in the lower half
the first leaves empty, so the cell is as wide as coral_ls_up_lp_x1.
"""
from coral.cells import family
from coral.cells.ls_up_lp_x1 import SITES as LP_SITES, draw

NAME = "coral_ls_up_nfb_x1"
# the upper half is lp's drawing with a keeper that still fits the pmos band: the same width
SITES = LP_SITES

# Device sizes (um, w the total over the fingers) by role, from the family's rules
# (coral/cells/family.py); the CDL (cdl/coral_ls_up_nfb_x1.cdl) states the same devices:
#   inv_n / inv_p  MN1 / MP1 and MN2 / MP2, the two lv input inverters
#   in_n           MN11 (gate N1) and MN12 (gate N2), one tall device in each margin
#   fb_n           MN31 (gate X), the series feedback in the diode branch
#   mirror_p       MP11 diode, MP12 mirror
#   shut_p         MP42 (gate N5), the mirror's shut-off
#   keep_p         MP41, FIG9's keeper (FIX narrows it to keep_fix_p)
#   out_n / out_p  MN21 / MP21, the output inverter (MP21 in two fingers)
SIZES = family.sizes("inv_n", "inv_p", "in_n", "fb_n", "mirror_p", "shut_p", "keep_p",
                     "out_n", "out_p")
KEEPER = "keep_p"           # the role that sizes MP41


def build(sizes=None):
    """coral_ls_up_nfb_x1 with the family's sizes (or `sizes` overriding some roles)."""
    return draw(NAME, SITES, dict(SIZES, **(sizes or {})), second_inverter=True, keeper=KEEPER)
