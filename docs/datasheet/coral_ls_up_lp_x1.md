# coral_ls_up_lp_x1

[all cells](README.md)

Level shifter up, VDD (1.2 V) to VDDH (3.3 V); circuit of the converter report's deck LC.FIX.

Function: `X = A`.

![coral_ls_up_lp_x1 layout](img/coral_ls_up_lp_x1_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| A | input | VDD |
| X | output | VDDH |
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_ls_up_lp_x1.cdl`:

```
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
```

## Waveform

![coral_ls_up_lp_x1 at typ](img/coral_ls_up_lp_x1_wave.png)

## Figures per corner

After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on A.

| figure | typ | slow |
|---|---|---|
| area (um2) | 90.7 | 90.7 |
| tpLH (ps) | 462 | 992 |
| tpHL (ps) | 742 | 1502 |
| rise transition 10-90 % (ps) | 282 | 543 |
| fall transition 90-10 % (ps) | 232 | 398 |
| input capacitance A (fF) | 11.1 | 10.7 |
| static I(VDD), a0 | 26.6 pA | 73.6 pA |
| static I(VDDH), a0 | 316 fA | 28.5 pA |
| X level, a0 (V) | 0.000 | 0.000 |
| static I(VDD), a1 | 45.4 pA | 390 pA |
| static I(VDDH), a1 | 341 fA | 28.1 pA |
| X level, a1 (V) | 3.300 | 3.000 |
| energy per cycle from VDD (fJ) | 12.5 | 9.87 |
| average power from VDD at 100 MHz (uW) | 1.25 | 0.987 |
| energy per cycle from VDDH (fJ) | 443 | 371 |
| average power from VDDH at 100 MHz (uW) | 44.3 | 37.1 |

## Static current over the kit's process sections

At VDD 1.2 V, VDDH 3.3 V, after extraction: each input state's static VDDH current and the level of X.

| process, temperature | I(VDDH) a0 | X a0 | I(VDDH) a1 | X a1 |
|---|---|---|---|---|
| tt -40C | 32.1 fA | 0.00 V | 33.8 fA | 3.30 V |
| tt 25C | 283 fA | 0.00 V | 306 fA | 3.30 V |
| tt 125C | 92.5 pA | 0.00 V | 96.4 pA | 3.30 V |
| ss -40C | 14.7 fA | 0.00 V | 13.9 fA | 3.30 V |
| ss 25C | 55.6 fA | 0.00 V | 52.5 fA | 3.30 V |
| ss 125C | 30.6 pA | 0.00 V | 30.1 pA | 3.30 V |
| ff -40C | 685 fA | 0.00 V | 771 fA | 3.30 V |
| ff 25C | 2.66 pA | 0.00 V | 3.08 pA | 3.30 V |
| ff 125C | 311 pA | 0.00 V | 356 pA | 3.30 V |
| sf -40C | 128 fA | 0.00 V | 142 fA | 3.30 V |
| sf 25C | 721 fA | 0.00 V | 830 fA | 3.30 V |
| sf 125C | 121 pA | 0.00 V | 135 pA | 3.30 V |
| fs -40C | 15.1 fA | 0.00 V | 14.7 fA | 3.30 V |
| fs 25C | 213 fA | 0.00 V | 213 fA | 3.30 V |
| fs 125C | 99.8 pA | 0.00 V | 102 pA | 3.30 V |

