# coral_ls_up_mirror_x1

[all cells](README.md)

Level shifter up, VDD (1.2 V) to VDDH (3.3 V); circuit of the converter report's deck LC.FIG3.

Function: `X = A`.

![coral_ls_up_mirror_x1 layout](img/coral_ls_up_mirror_x1_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| A | input | VDD |
| X | output | VDDH |
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_ls_up_mirror_x1.cdl`:

```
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
```

## Waveform

![coral_ls_up_mirror_x1 at typ](img/coral_ls_up_mirror_x1_wave.png)

## Figures per corner

After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on A.

| figure | typ | slow |
|---|---|---|
| area (um2) | 54.4 | 54.4 |
| tpLH (ps) | 306 | 598 |
| tpHL (ps) | 233 | 465 |
| rise transition 10-90 % (ps) | 313 | 630 |
| fall transition 90-10 % (ps) | 266 | 583 |
| input capacitance A (fF) | 10.1 | 9.52 |
| static I(VDD), a0 | 26.6 pA | 73.6 pA |
| static I(VDDH), a0 | 384 fA | 33.6 pA |
| X level, a0 (V) | 0.000 | 0.000 |
| static I(VDD), a1 | 45.4 pA | 390 pA |
| static I(VDDH), a1 | 75.7 uA | 32.5 uA |
| X level, a1 (V) | 3.300 | 3.000 |
| energy per cycle from VDD (fJ) | 13.3 | 10.6 |
| average power from VDD at 100 MHz (uW) | 1.33 | 1.06 |
| energy per cycle from VDDH (fJ) | 1347 | 568 |
| average power from VDDH at 100 MHz (uW) | 135 | 56.8 |

## Static current over the kit's process sections

At VDD 1.2 V, VDDH 3.3 V, after extraction: each input state's static VDDH current and the level of X.

| process, temperature | I(VDDH) a0 | X a0 | I(VDDH) a1 | X a1 |
|---|---|---|---|---|
| tt -40C | 39.6 fA | 0.00 V | 95.1 uA | 3.30 V |
| tt 25C | 341 fA | 0.00 V | 76.2 uA | 3.30 V |
| tt 125C | 122 pA | 0.00 V | 60.2 uA | 3.30 V |
| ss -40C | 31.3 fA | 0.00 V | 74.7 uA | 3.30 V |
| ss 25C | 98.6 fA | 0.00 V | 60.3 uA | 3.30 V |
| ss 125C | 37.5 pA | 0.00 V | 48.7 uA | 3.30 V |
| ff -40C | 439 fA | 0.00 V | 118 uA | 3.30 V |
| ff 25C | 2.59 pA | 0.00 V | 94.4 uA | 3.30 V |
| ff 125C | 440 pA | 0.00 V | 73.4 uA | 3.30 V |
| sf -40C | 93.6 fA | 0.00 V | 87.1 uA | 3.30 V |
| sf 25C | 656 fA | 0.00 V | 69.6 uA | 3.30 V |
| sf 125C | 139 pA | 0.00 V | 55.5 uA | 3.30 V |
| fs -40C | 31.1 fA | 0.00 V | 99.5 uA | 3.30 V |
| fs 25C | 426 fA | 0.00 V | 81.2 uA | 3.30 V |
| fs 125C | 168 pA | 0.00 V | 64 uA | 3.30 V |

