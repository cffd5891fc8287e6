* coral_ls_up_kp_x1: current-mirror level shifter up with feedback, mirror shut-off and keeper,
* 1.2 V (VDD) -> 3.3 V (VDDH); X = A.  Hand-written LVS reference.  Circuit: the converter
* report's deck LC.FIG7, device and net names as the report gives them; its input is N1 (the
* deck's subcircuit header says N0, its devices and its instance use N1), its N6 is X (the
* two-inverter output buffer keeps X = A), VDD1 is VDD, VDD2 is VDDH.  MP42 (gate N5) shuts
* the mirror while N5 is low; the keeper MP41 (gate N7) holds N5 high while X is high.
* Re-sized for SG13G2 by the family's rules (coral/cells/family.py).
* Fingers as drawn (totals as the family states them): MN11 and MN12 one, MP22 two.
.SUBCKT coral_ls_up_kp_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* lv input inverter on VDD: A -> N2
MN2 N2 A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 N2 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* diode branch: MN11 (gate A), the feedback MP31 (gate X), the diode MP11; MP42 shuts it
MN11 N4 A VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
MP31 N4 X N3 VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MP11 N3 N3 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MP42 N3 N5 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=1.00u ng=1
* mirror MP12 and keeper MP41 against MN12 (gate N2) on N5
MP12 N5 N3 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MP41 N5 N7 VDDH VDDH sg13_hv_pmos m=1 w=350.00n l=1.00u ng=1
MN12 N5 N2 VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
* output buffer: N5 -> N7 -> X
MN21 N7 N5 VSS VSS sg13_hv_nmos m=1 w=500.00n l=500.00n ng=1
MP21 N7 N5 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MN22 X N7 VSS VSS sg13_hv_nmos m=1 w=500.00n l=500.00n ng=1
MP22 X N7 VDDH VDDH sg13_hv_pmos m=1 w=700.00n l=500.00n ng=2
.ENDS
