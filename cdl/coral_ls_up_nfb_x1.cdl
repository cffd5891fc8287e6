* coral_ls_up_nfb_x1: current-mirror level shifter up with series NMOS feedback, 1.2 V (VDD) ->
* 3.3 V (VDDH); X = A.  Hand-written LVS reference.  Circuit: the converter report's deck
* LC.FIG9, device and net names as the report gives them; its N0 is A, its N8 is X (one output
* inverter, as in the deck: X = A), VDD1 is VDD, VDD2 is VDDH.  The report's final circuit
* (LC.FIX, coral_ls_up_lp_x1) is this one without the second input inverter MN2/MP2 and with a
* narrower keeper.  Re-sized for SG13G2 by the family's rules (coral/cells/family.py).
.SUBCKT coral_ls_up_nfb_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* lv input inverters on VDD: A -> N1 -> N2
MN1 N1 A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP1 N1 A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MN2 N2 N1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP2 N2 N1 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* diode branch: MN11 (gate N1) in series with MN31 (gate X); the diode MP11; MP42 shuts it
MN11 N4 N1 VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
MN31 N3 X N4 VSS sg13_hv_nmos m=1 w=600.00n l=550.00n ng=1
MP11 N3 N3 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MP42 N3 N5 VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=1.00u ng=1
* mirror MP12 and keeper MP41 (gate X) against MN12 (gate N2) on N5
MP12 N5 N3 VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MP41 N5 X VDDH VDDH sg13_hv_pmos m=1 w=350.00n l=1.00u ng=1
MN12 N5 N2 VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
* hv output inverter on VDDH: N5 -> X
MN21 X N5 VSS VSS sg13_hv_nmos m=1 w=500.00n l=500.00n ng=1
MP21 X N5 VDDH VDDH sg13_hv_pmos m=1 w=700.00n l=500.00n ng=2
.ENDS
