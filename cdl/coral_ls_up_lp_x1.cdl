* coral_ls_up_lp_x1: low-power current-mirror level shifter up, 1.2 V (VDD) -> 3.3 V (VDDH); X = A.
* Hand-written LVS reference.  Circuit: the converter report's final circuit (deck LC.FIX), device
* names as the report gives them; its N0 is A and its output N8 is X.  Re-sized for SG13G2 (lv
* devices on VDD, hv wherever VDDH reaches): the diode branch MN31/MN11 pulls N3 only while X is
* high (the mirror MP11/MP12 then lifts N5); MP42 shuts the mirror once N5 is low; the narrow
* long keeper MP41 holds N5 high while X is low.  No static path in either state.
* Sizes by the family's rules (coral/cells/family.py).
.SUBCKT coral_ls_up_lp_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* lv input inverter on VDD: A -> N1
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP1 N1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* diode branch: MN11 (gate N1) in series with MN31 (gate X)
MN11 N4 N1 VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
MN31 N3 X N4 VSS sg13_hv_nmos m=1 w=600.00n l=550.00n ng=1
* MN12 (gate A) pulls N5 low against the keeper MP41
MN12 N5 A VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
* current mirror: diode MP11, mirror MP12; MP42 shuts it off (gate N5)
MP42 N3 N5 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=1.00u ng=1
MP11 N3 N3 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MP12 N5 N3 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
* narrow long keeper on N5 (gate X)
MP41 N5 X VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=1.00u ng=1
* hv output inverter on VDDH: N5 -> X
MN21 X N5 VSS VSS sg13_hv_nmos m=1 w=500.00n l=500.00n ng=1
MP21 X N5 VDDH VDDH sg13_hv_pmos m=1 w=700.00n l=500.00n ng=2
.ENDS
