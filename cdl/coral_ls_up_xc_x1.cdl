* coral_ls_up_xc_x1: cross-coupled level shifter up, 1.2 V (VDD) -> 3.3 V (VDDH); X = A.
* Hand-written LVS reference (sizes: run/circuit/SIZING.md). w is the total width over ng fingers.
.SUBCKT coral_ls_up_xc_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* lv input inverter on VDD: A -> AN
MN0 AN A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP0 AN A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
* hv pull-downs: N1 (gate A) on NB, N2 (gate AN) on N
MN1 NB A VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
MN2 N AN VSS VSS sg13_hv_nmos m=1 w=2.00u l=450.00n ng=1
* cross-coupled hv pull-ups on VDDH, long L so the pull-downs win at 1.08 V
MP1 NB N VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=800.00n ng=1
MP2 N NB VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=990.00n ng=1
* hv output inverter on VDDH: NB -> X
MN3 X NB VSS VSS sg13_hv_nmos m=1 w=800.00n l=450.00n ng=1
MP3 X NB VDDH VDDH sg13_hv_pmos m=1 w=980.00n l=400.00n ng=2
.ENDS
