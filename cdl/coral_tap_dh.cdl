* coral_tap_dh: double-height well/substrate tap; no devices. Hand-written LVS reference.
.SUBCKT coral_tap_dh VDD VDDH VSS
*.PININFO VDD:B VDDH:B VSS:B
.ENDS
