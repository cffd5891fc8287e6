# coral_ls_dn_x1

[all cells](README.md)

Level shifter down, VDDH to VDD.

Function: `X = A`.

![coral_ls_dn_x1 layout](img/coral_ls_dn_x1_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| A | input | VDDH |
| X | output | VDD |
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_ls_dn_x1.cdl`:

```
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
```

## Waveform

![coral_ls_dn_x1 at typ](img/coral_ls_dn_x1_wave.png)

## Figures per corner

After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on A.

| figure | typ | slow |
|---|---|---|
| area (um2) | 61.7 | 61.7 |
| tpLH (ps) | 68.9 | 103 |
| tpHL (ps) | 318 | 547 |
| rise transition 10-90 % (ps) | 50.4 | 77.7 |
| fall transition 90-10 % (ps) | 97 | 163 |
| input capacitance A (fF) | 5.14 | 4.94 |
| static I(VDD), a0 | 58.4 pA | 396 pA |
| static I(VDDH), a0 | -0 fA | -0 fA |
| X level, a0 (V) | 0.000 | 0.000 |
| static I(VDD), a1 | 26.7 pA | 77.7 pA |
| static I(VDDH), a1 | -0 fA | -0 fA |
| X level, a1 (V) | 1.200 | 1.080 |
| energy per cycle from VDD (fJ) | 21.3 | 17.5 |
| average power from VDD at 100 MHz (uW) | 2.13 | 1.75 |
| energy per cycle from VDDH (fJ) | -3.86e-05 | -4.54e-05 |
| average power from VDDH at 100 MHz (uW) | -3.86e-06 | -4.54e-06 |

## Static current over the kit's process sections

At VDD 1.2 V, VDDH 3.3 V, after extraction: each input state's static VDDH current and the level of X.

| process, temperature | I(VDDH) a0 | X a0 | I(VDDH) a1 | X a1 |
|---|---|---|---|---|
| tt -40C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| tt 25C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| tt 125C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| ss -40C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| ss 25C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| ss 125C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| ff -40C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| ff 25C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| ff 125C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| sf -40C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| sf 25C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| sf 125C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| fs -40C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| fs 25C | -0 fA | 0.00 V | -0 fA | 1.20 V |
| fs 125C | -0 fA | 0.00 V | -0 fA | 1.20 V |

