# The converter family

[all cells](README.md)

The six up-shifters of the library that come from the converter report in `../shared/reference` (a 0.35 um design, 1.8 V to 3.3 V) or sit beside them, re-sized for SG13G2 by one rule per device role (`coral/cells/family.py`). Measured after extraction, 5 fF, on the library's bench.

## typ_1p20V_3p30V_27C

| cell | deck | area um2 | tpLH ps | tpHL ps | I(VDDH) A=0 | I(VDDH) A=1 | energy per cycle VDD / VDDH fJ |
|---|---|---|---|---|---|---|---|
| [coral_ls_up_xc_x1](coral_ls_up_xc_x1.md) | - | 72.6 | 437 | 660 | 757 fA | 494 fA | 12.35 / 499.6 |
| [coral_ls_up_lp_x1](coral_ls_up_lp_x1.md) | LC.FIX | 90.7 | 462 | 742 | 316 fA | 341 fA | 12.45 / 442.8 |
| [coral_ls_up_mirror_x1](coral_ls_up_mirror_x1.md) | LC.FIG3 | 54.4 | 306 | 233 | 384 fA | 75.7 uA | 13.31 / 1347.3 |
| [coral_ls_up_fb_x1](coral_ls_up_fb_x1.md) | LC.FIG5 | 83.5 | 1085 | 322 | 632 fA | 696 fA | 12.45 / 409.7 |
| [coral_ls_up_kp_x1](coral_ls_up_kp_x1.md) | LC.FIG7 | 105.2 | 2160 | 574 | 588 fA | 422 fA | 14.18 / 583.1 |
| [coral_ls_up_nfb_x1](coral_ls_up_nfb_x1.md) | LC.FIG9 | 90.7 | 606 | 769 | 316 fA | 350 fA | 32.44 / 453.6 |

## slow_1p08V_3p00V_125C

| cell | deck | area um2 | tpLH ps | tpHL ps | I(VDDH) A=0 | I(VDDH) A=1 | energy per cycle VDD / VDDH fJ |
|---|---|---|---|---|---|---|---|
| [coral_ls_up_xc_x1](coral_ls_up_xc_x1.md) | - | 72.6 | 1272 | 1293 | 49.4 pA | 30.8 pA | 9.85 / 500.0 |
| [coral_ls_up_lp_x1](coral_ls_up_lp_x1.md) | LC.FIX | 90.7 | 992 | 1502 | 28.5 pA | 28.1 pA | 9.87 / 370.9 |
| [coral_ls_up_mirror_x1](coral_ls_up_mirror_x1.md) | LC.FIG3 | 54.4 | 598 | 465 | 33.6 pA | 32.5 uA | 10.61 / 568.3 |
| [coral_ls_up_fb_x1](coral_ls_up_fb_x1.md) | LC.FIG5 | 83.5 | 1859 | 546 | 53.5 pA | 74.8 pA | 9.89 / 299.0 |
| [coral_ls_up_kp_x1](coral_ls_up_kp_x1.md) | LC.FIG7 | 105.2 | 3637 | 1160 | 46.9 pA | 33.8 pA | 11.32 / 485.8 |
| [coral_ls_up_nfb_x1](coral_ls_up_nfb_x1.md) | LC.FIG9 | 90.7 | 1269 | 1539 | 28.5 pA | 28.5 pA | 25.63 / 383.8 |

## The report's own bench

Its PULSE and .TRAN (10 ns period, 1 ns edges, 50 ns, no load), read from the report; its high level our VDD. Average power over the run from every source (HSPICE's `avg power`). The report's figures are for its 0.35 um process at 1.8 V in; ours at typ.

| cell | deck | report: power uW | ours: power uW | report: rise / fall delay ps | ours ps |
|---|---|---|---|---|---|
| coral_ls_up_lp_x1 | LC.FIX | 43.6 | 33.73 | - | 715 / 808 |
| coral_ls_up_mirror_x1 | LC.FIG3 | 203.3 | 112.69 | 241.6 / 393.8 | 459 / 250 |
| coral_ls_up_fb_x1 | LC.FIG5 | 44.6 | 36.55 | - | 1196 / 405 |
| coral_ls_up_kp_x1 | LC.FIG7 | 90.6 | 50.67 | - | 2297 / 669 |
| coral_ls_up_nfb_x1 | LC.FIG9 | 60.1 | 36.07 | - | 723 / 886 |

The report claims its final circuit (LC.FIX) saves 20% or more. Between the same circuits:

| LC.FIX against | report saving | our saving |
|---|---|---|
| LC.FIG3 (coral_ls_up_mirror_x1) | 79% | 70% |
| LC.FIG5 (coral_ls_up_fb_x1) | 2% | 8% |
| LC.FIG7 (coral_ls_up_kp_x1) | 52% | 33% |
| LC.FIG9 (coral_ls_up_nfb_x1) | 27% | 6% |
