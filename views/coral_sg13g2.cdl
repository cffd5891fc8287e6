* coral_sg13g2: every cell's hand-written CDL (cdl/<cell>.cdl), from the cell table.
* Written by `python -m coral.views.library`; edit cdl/, not this file.

* coral_tap_dh: double-height well/substrate tap; no devices. Hand-written LVS reference.
.SUBCKT coral_tap_dh VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS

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

* coral_ls_up_mirror_x1: current-mirror level shifter up, 1.2 V (VDD) -> 3.3 V (VDDH); X = A.
* Hand-written LVS reference.  Circuit: the converter report's baseline (deck LC.FIG3), device
* and net names as the report gives them; its IN is A, its OUT is X (no output inverter: the
* mirror drives X, as in the deck), VDDL is VDD and GND is VSS.  Re-sized for SG13G2 by the
* family's rules (coral/cells/family.py): a device shares its size with the device of the same
* role in the other five up-shifters.  With A high the diode branch MN1/MP1 conducts all the
* time (tens of uA): the baseline the feedback variants improve on.
.SUBCKT coral_ls_up_mirror_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
* lv input inverter on VDD: A -> NOTL
MM1 NOTL A VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MM2 NOTL A VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
* diode branch: MN1 (gate A) pulls NET through the diode MP1; two fingers in the layout
* (0.93 + 1.07 um: the inner one stays in the nmos band under the pmos pSD)
MN1 NET A VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=2
* output: MN2 (gate NOTL) pulls X low; the mirror MP2 lifts it
MN2 X NOTL VSS VSS sg13_hv_nmos m=1 w=2.00u l=550.00n ng=1
MP1 NET NET VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
MP2 X NET VDDH VDDH sg13_hv_pmos m=1 w=490.00n l=400.00n ng=1
.ENDS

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
