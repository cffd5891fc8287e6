# coral_iso_and_lo_x1

[all cells](README.md)

Isolation cell on VDDH.

Function: `X = (A & !ISO)`.

![coral_iso_and_lo_x1 layout](img/coral_iso_and_lo_x1_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| A | input | VDDH |
| ISO | input (enable) | VDDH |
| X | output | VDDH |
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_iso_and_lo_x1.cdl`:

```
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
```

## Waveform

![coral_iso_and_lo_x1 at typ](img/coral_iso_and_lo_x1_wave.png)

## Figures per corner

After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on A.

| figure | typ | slow |
|---|---|---|
| area (um2) | 61.7 | 61.7 |
| tpLH (ps) | 256 | 405 |
| tpHL (ps) | 158 | 242 |
| rise transition 10-90 % (ps) | 373 | 616 |
| fall transition 90-10 % (ps) | 103 | 156 |
| input capacitance A (fF) | 3.49 | 3.38 |
| input capacitance ISO (fF) | 3.58 | 3.47 |
| static I(VDD), a0_iso0 | -0 fA | -0 fA |
| static I(VDDH), a0_iso0 | 261 fA | 18.7 pA |
| X level, a0_iso0 (V) | 0.000 | 0.000 |
| static I(VDD), a0_iso1 | -0 fA | -0 fA |
| static I(VDDH), a0_iso1 | 188 fA | 12.1 pA |
| X level, a0_iso1 (V) | 0.000 | 0.000 |
| static I(VDD), a1_iso0 | -0 fA | -0 fA |
| static I(VDDH), a1_iso0 | 329 fA | 23.8 pA |
| X level, a1_iso0 (V) | 3.300 | 3.000 |
| static I(VDD), a1_iso1 | -0 fA | -0 fA |
| static I(VDDH), a1_iso1 | 274 fA | 29.6 pA |
| X level, a1_iso1 (V) | 0.000 | 0.000 |
| energy per cycle from VDD (fJ) | -0.000108 | 6.05e-06 |
| average power from VDD at 100 MHz (uW) | -1.08e-05 | 6.05e-07 |
| energy per cycle from VDDH (fJ) | 136 | 112 |
| average power from VDDH at 100 MHz (uW) | 13.6 | 11.2 |

