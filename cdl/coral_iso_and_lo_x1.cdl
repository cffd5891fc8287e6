* coral_iso_and_lo_x1: isolation cell on the always-on 3.3 V side; X = A & !ISO (ISO = 1 holds X
* at 0).  A, ISO and X all swing on VDDH; hv devices only, nothing on VDD, so the 1.2 V core may be
* off or ramping.  Hand-written LVS reference.
.SUBCKT coral_iso_and_lo_x1 A ISO X VDD VDDH VSS
*.PININFO A:I ISO:I X:O VDD:B VDDH:B VSS:B
* hv inverter A -> AN
MN0 AN A VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP0 AN A VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
* hv NOR2 (AN, ISO) -> X: MN1 (gate ISO) clamps X low whatever A does
MN1 X ISO VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN2 X AN VSS VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MP1 NM ISO VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MP2 X AN NM VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
.ENDS
