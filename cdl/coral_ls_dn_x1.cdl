* coral_ls_dn_x1: level shifter down, 3.3 V (VDDH) -> 1.2 V (VDD); X = A.  Hand-written LVS reference.
* Only thick-oxide gates see A: an hv inverter on VDD (its pmos in an NWell tied to VDD, so the
* 1.2 V domain never forward-biases into VDDH, and VDDH may be off) and an lv inverter on VDD.
.SUBCKT coral_ls_dn_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* hv input inverter on VDD: A -> AN.  The pmos only has VDD of overdrive and pulls AN up for
* tpHL: three fingers of the whole pmos band (0.49 um each), so tpHL beats the kit's LevelDown
* core at both corners after extraction.  The nmos (3.3 V of overdrive) sets tpLH: 0.70 um,
* between 0.50 (slower tpLH) and the band's 0.93 (tpHL too close to the kit's at slow).
MP0 AN A VDD VDD sg13_hv_pmos m=1 w=1.47u l=400.00n ng=3
MN0 AN A VSS VSS sg13_hv_nmos m=1 w=700.00n l=450.00n ng=1
* lv output inverter on VDD: AN -> X
MN1 X AN VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MP1 X AN VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
.ENDS
