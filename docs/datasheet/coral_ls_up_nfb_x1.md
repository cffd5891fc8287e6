# coral_ls_up_nfb_x1

[all cells](README.md)

Level shifter up, VDD (1.2 V) to VDDH (3.3 V); circuit of the converter report's deck LC.FIG9.

Function: `X = A`.

![coral_ls_up_nfb_x1 layout](img/coral_ls_up_nfb_x1_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| A | input | VDD |
| X | output | VDDH |
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_ls_up_nfb_x1.cdl`:

```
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
```

## Waveform

![coral_ls_up_nfb_x1 at typ](img/coral_ls_up_nfb_x1_wave.png)

## Figures per corner

After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on A.

| figure | typ | slow |
|---|---|---|
| area (um2) | 90.7 | 90.7 |
| tpLH (ps) | 606 | 1269 |
| tpHL (ps) | 769 | 1539 |
| rise transition 10-90 % (ps) | 295 | 576 |
| fall transition 90-10 % (ps) | 235 | 403 |
| input capacitance A (fF) | 4.04 | 3.89 |
| static I(VDD), a0 | 85 pA | 466 pA |
| static I(VDDH), a0 | 316 fA | 28.5 pA |
| X level, a0 (V) | 0.000 | 0.000 |
| static I(VDD), a1 | 72 pA | 463 pA |
| static I(VDDH), a1 | 350 fA | 28.5 pA |
| X level, a1 (V) | 3.300 | 3.000 |
| energy per cycle from VDD (fJ) | 32.4 | 25.6 |
| average power from VDD at 100 MHz (uW) | 3.24 | 2.56 |
| energy per cycle from VDDH (fJ) | 454 | 384 |
| average power from VDDH at 100 MHz (uW) | 45.4 | 38.4 |

## Static current over the kit's process sections

At VDD 1.2 V, VDDH 3.3 V, after extraction: each input state's static VDDH current and the level of X.

| process, temperature | I(VDDH) a0 | X a0 | I(VDDH) a1 | X a1 |
|---|---|---|---|---|
| tt -40C | 32.2 fA | 0.00 V | 35 fA | 3.30 V |
| tt 25C | 283 fA | 0.00 V | 314 fA | 3.30 V |
| tt 125C | 92.5 pA | 0.00 V | 97.1 pA | 3.30 V |
| ss -40C | 14.6 fA | 0.00 V | 13.8 fA | 3.30 V |
| ss 25C | 55.7 fA | 0.00 V | 52.6 fA | 3.30 V |
| ss 125C | 30.6 pA | 0.00 V | 30.5 pA | 3.30 V |
| ff -40C | 685 fA | 0.00 V | 819 fA | 3.30 V |
| ff 25C | 2.66 pA | 0.00 V | 3.21 pA | 3.30 V |
| ff 125C | 311 pA | 0.00 V | 357 pA | 3.30 V |
| sf -40C | 128 fA | 0.00 V | 150 fA | 3.30 V |
| sf 25C | 721 fA | 0.00 V | 863 fA | 3.30 V |
| sf 125C | 121 pA | 0.00 V | 135 pA | 3.30 V |
| fs -40C | 15 fA | 0.00 V | 14.7 fA | 3.30 V |
| fs 25C | 213 fA | 0.00 V | 214 fA | 3.30 V |
| fs 125C | 99.8 pA | 0.00 V | 102 pA | 3.30 V |

