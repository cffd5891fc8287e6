# coral_ls_up_xc_x1

[all cells](README.md)

Level shifter up, VDD (1.2 V) to VDDH (3.3 V).

Function: `X = A`.

![coral_ls_up_xc_x1 layout](img/coral_ls_up_xc_x1_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| A | input | VDD |
| X | output | VDDH |
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_ls_up_xc_x1.cdl`:

```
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
```

## Waveform

![coral_ls_up_xc_x1 at typ](img/coral_ls_up_xc_x1_wave.png)

## Figures per corner

After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on A.

| figure | typ | slow |
|---|---|---|
| area (um2) | 72.6 | 72.6 |
| tpLH (ps) | 437 | 1272 |
| tpHL (ps) | 660 | 1293 |
| rise transition 10-90 % (ps) | 219 | 522 |
| fall transition 90-10 % (ps) | 165 | 254 |
| input capacitance A (fF) | 10.2 | 9.8 |
| static I(VDD), a0 | 26.6 pA | 73.6 pA |
| static I(VDDH), a0 | 757 fA | 49.4 pA |
| X level, a0 (V) | 0.000 | 0.000 |
| static I(VDD), a1 | 45.4 pA | 390 pA |
| static I(VDDH), a1 | 494 fA | 30.8 pA |
| X level, a1 (V) | 3.300 | 3.000 |
| energy per cycle from VDD (fJ) | 12.3 | 9.85 |
| average power from VDD at 100 MHz (uW) | 1.23 | 0.985 |
| energy per cycle from VDDH (fJ) | 500 | 500 |
| average power from VDDH at 100 MHz (uW) | 50 | 50 |

## Static current over the kit's process sections

At VDD 1.2 V, VDDH 3.3 V, after extraction: each input state's static VDDH current and the level of X.

| process, temperature | I(VDDH) a0 | X a0 | I(VDDH) a1 | X a1 |
|---|---|---|---|---|
| tt -40C | 52.7 fA | 0.00 V | 24.5 fA | 3.30 V |
| tt 25C | 675 fA | 0.00 V | 436 fA | 3.30 V |
| tt 125C | 190 pA | 0.00 V | 128 pA | 3.30 V |
| ss -40C | 14.5 fA | 0.00 V | 11.8 fA | 3.30 V |
| ss 25C | 87.8 fA | 0.00 V | 75.1 fA | 3.30 V |
| ss 125C | 53.7 pA | 0.00 V | 34.2 pA | 3.30 V |
| ff -40C | 1.43 pA | 0.00 V | 492 fA | 3.30 V |
| ff 25C | 6.79 pA | 0.00 V | 3.65 pA | 3.30 V |
| ff 125C | 766 pA | 0.00 V | 522 pA | 3.30 V |
| sf -40C | 253 fA | 0.00 V | 90.8 fA | 3.30 V |
| sf 25C | 1.58 pA | 0.00 V | 501 fA | 3.30 V |
| sf 125C | 257 pA | 0.00 V | 77.3 pA | 3.30 V |
| fs -40C | 18.8 fA | 0.00 V | 15.2 fA | 3.30 V |
| fs 25C | 733 fA | 0.00 V | 894 fA | 3.30 V |
| fs 125C | 220 pA | 0.00 V | 244 pA | 3.30 V |

