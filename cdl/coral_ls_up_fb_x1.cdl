* coral_ls_up_fb_x1: current-mirror level shifter up with a feedback PMOS, 1.2 V (VDD) -> 3.3 V
* (VDDH); X = A.  Hand-written LVS reference.  Circuit: the converter report's deck LC.FIG5,
* device and net names as the report gives them; its N11 is A, its N16 is X (the deck's two-
* inverter output buffer keeps X = A), VDD1 is VDD, VDD2 is VDDH.  MP31 (gate X) cuts the diode
* branch once X is high; N15 is then held high only by MP12's leakage against MN12's.
* Re-sized for SG13G2 by the family's rules (coral/cells/family.py).
.SUBCKT coral_ls_up_fb_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* lv input inverter on VDD: A -> N12
MN2 N12 A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 N12 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* diode branch: MN11 (gate A), the feedback MP31 (gate X), the diode MP11
MN11 N14 A VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
MP31 N14 X N13 VDDH sg13_hv_pmos m=1 w=300.00n l=400.00n ng=1
MP11 N13 N13 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
* mirror MP12 against MN12 (gate N12) on N15
MP12 N15 N13 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MN12 N15 N12 VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
* output buffer: N15 -> N17 -> X (MP22's 0.70 um in two fingers: the 3.3 V pmos band holds
* 0.49 um; total W as the family states it)
MN21 N17 N15 VSS VSS sg13_hv_nmos m=1 w=500.00n l=500.00n ng=1
MP21 N17 N15 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MN22 X N17 VSS VSS sg13_hv_nmos m=1 w=500.00n l=500.00n ng=1
MP22 X N17 VDDH VDDH sg13_hv_pmos m=1 w=700.00n l=500.00n ng=2
.ENDS
