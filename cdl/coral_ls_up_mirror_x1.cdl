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
