# coral_tap_dh

[all cells](README.md)

Double-height well and substrate tap.

![coral_tap_dh layout](img/coral_tap_dh_layout.png)

## Pins and supplies

| pin | direction | swings on |
|---|---|---|
| VDD | supply | the middle Metal1 rail, 1.2 V |
| VDDH | supply | its own Metal3 track, 3.3 V |
| VSS | ground | both outer Metal1 rails |

## Circuit

The LVS reference, `cdl/coral_tap_dh.cdl`:

```
* coral_tap_dh: double-height well/substrate tap; no devices. Hand-written LVS reference.
.SUBCKT coral_tap_dh VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
```

