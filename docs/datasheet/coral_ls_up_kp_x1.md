# coral_ls_up_kp_x1

[all cells](README.md)

Level shifter up, VDD (1.2 V) to VDDH (3.3 V); circuit of the converter report's deck LC.FIG7.

Function: `X = A`.

![coral_ls_up_kp_x1 layout](img/coral_ls_up_kp_x1_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| A | input | VDD |
| X | output | VDDH |
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_ls_up_kp_x1.cdl`:

```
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
```

## Waveform

![coral_ls_up_kp_x1 at typ](img/coral_ls_up_kp_x1_wave.png)

## Figures per corner

After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on A.

| figure | typ | slow |
|---|---|---|
| area (um2) | 105 | 105 |
| tpLH (ps) | 2160 | 3637 |
| tpHL (ps) | 574 | 1160 |
| rise transition 10-90 % (ps) | 216 | 356 |
| fall transition 90-10 % (ps) | 139 | 225 |
| input capacitance A (fF) | 11.6 | 11.2 |
| static I(VDD), a0 | 26.6 pA | 73.6 pA |
| static I(VDDH), a0 | 588 fA | 46.9 pA |
| X level, a0 (V) | 0.000 | 0.000 |
| static I(VDD), a1 | 45.4 pA | 390 pA |
| static I(VDDH), a1 | 422 fA | 33.8 pA |
| X level, a1 (V) | 3.300 | 3.000 |
| energy per cycle from VDD (fJ) | 14.2 | 11.3 |
| average power from VDD at 100 MHz (uW) | 1.42 | 1.13 |
| energy per cycle from VDDH (fJ) | 583 | 486 |
| average power from VDDH at 100 MHz (uW) | 58.3 | 48.6 |

## Static current over the kit's process sections

At VDD 1.2 V, VDDH 3.3 V, after extraction: each input state's static VDDH current and the level of X.

| process, temperature | I(VDDH) a0 | X a0 | I(VDDH) a1 | X a1 |
|---|---|---|---|---|
| tt -40C | 60.5 fA | 0.00 V | 39.3 fA | 3.30 V |
| tt 25C | 530 fA | 0.00 V | 377 fA | 3.30 V |
| tt 125C | 156 pA | 0.00 V | 120 pA | 3.30 V |
| ss -40C | 21.6 fA | 0.00 V | 14.8 fA | 3.30 V |
| ss 25C | 80 fA | 0.00 V | 59.5 fA | 3.30 V |
| ss 125C | 50.2 pA | 0.00 V | 35.6 pA | 3.30 V |
| ff -40C | 1.5 pA | 0.00 V | 953 fA | 3.30 V |
| ff 25C | 5.59 pA | 0.00 V | 3.88 pA | 3.30 V |
| ff 125C | 559 pA | 0.00 V | 454 pA | 3.30 V |
| sf -40C | 271 fA | 0.00 V | 173 fA | 3.30 V |
| sf 25C | 1.54 pA | 0.00 V | 1.05 pA | 3.30 V |
| sf 125C | 237 pA | 0.00 V | 176 pA | 3.30 V |
| fs -40C | 23.2 fA | 0.00 V | 15.5 fA | 3.30 V |
| fs 25C | 295 fA | 0.00 V | 252 fA | 3.30 V |
| fs 125C | 141 pA | 0.00 V | 120 pA | 3.30 V |

