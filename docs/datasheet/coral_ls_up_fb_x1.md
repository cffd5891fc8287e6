# coral_ls_up_fb_x1

[all cells](README.md)

Level shifter up, VDD (1.2 V) to VDDH (3.3 V); circuit of the converter report's deck LC.FIG5.

Function: `X = A`.

![coral_ls_up_fb_x1 layout](img/coral_ls_up_fb_x1_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| A | input | VDD |
| X | output | VDDH |
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_ls_up_fb_x1.cdl`:

```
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
```

## Waveform

![coral_ls_up_fb_x1 at typ](img/coral_ls_up_fb_x1_wave.png)

## Figures per corner

After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on A.

| figure | typ | slow |
|---|---|---|
| area (um2) | 83.5 | 83.5 |
| tpLH (ps) | 1085 | 1859 |
| tpHL (ps) | 322 | 546 |
| rise transition 10-90 % (ps) | 200 | 332 |
| fall transition 90-10 % (ps) | 118 | 185 |
| input capacitance A (fF) | 10.8 | 10.4 |
| static I(VDD), a0 | 26.6 pA | 73.6 pA |
| static I(VDDH), a0 | 632 fA | 53.5 pA |
| X level, a0 (V) | 0.000 | 0.000 |
| static I(VDD), a1 | 45.4 pA | 390 pA |
| static I(VDDH), a1 | 696 fA | 74.8 pA |
| X level, a1 (V) | 3.300 | 3.000 |
| energy per cycle from VDD (fJ) | 12.4 | 9.89 |
| average power from VDD at 100 MHz (uW) | 1.24 | 0.989 |
| energy per cycle from VDDH (fJ) | 410 | 299 |
| average power from VDDH at 100 MHz (uW) | 41 | 29.9 |

## Static current over the kit's process sections

At VDD 1.2 V, VDDH 3.3 V, after extraction: each input state's static VDDH current and the level of X.

| process, temperature | I(VDDH) a0 | X a0 | I(VDDH) a1 | X a1 |
|---|---|---|---|---|
| tt -40C | 55.2 fA | 0.00 V | 930 fA | 3.30 V |
| tt 25C | 567 fA | 0.00 V | 645 fA | 3.30 V |
| tt 125C | 186 pA | 0.00 V | 173 pA | 3.30 V |
| ss -40C | 29 fA | 0.00 V | 3.12 pA | 3.30 V |
| ss 25C | 119 fA | 0.00 V | 657 nA | 3.30 V |
| ss 125C | 58.6 pA | 0.00 V | 135 pA | 3.30 V |
| ff -40C | 1.12 pA | 0.00 V | 2.22 pA | 3.30 V |
| ff 25C | 5.07 pA | 0.00 V | 3.77 pA | 3.30 V |
| ff 125C | 663 pA | 0.00 V | 575 pA | 3.30 V |
| sf -40C | 207 fA | 0.00 V | 1.53 pA | 3.30 V |
| sf 25C | 1.34 pA | 0.00 V | 962 fA | 3.30 V |
| sf 125C | 244 pA | 0.00 V | 191 pA | 3.30 V |
| fs -40C | 29.7 fA | 0.00 V | 1.66 pA | 3.30 V |
| fs 25C | 543 fA | 0.00 V | 40.1 uA | 3.27 V |
| fs 125C | 218 pA | 0.00 V | 29.9 uA | 3.29 V |

