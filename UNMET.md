# Unmet

One list of everything the library does not hold yet: `.ci/run` prints it, and no release (tag,
version bump) is cut while it holds a row.  It is empty only when the whole brief
(`../shared/spec/library.yaml`) is built and every figure is met.

## Figures not met

Kept by hand: each figure measured and missed, with its number.  The bench's test fails when a
missed goal has no row here.

| what | goal | now | why / next |
|---|---|---|---|
| coral_ls_dn_x1 typ tplh | tpLH below the kit's sg13g2_LevelDown core on the same bench: 47 ps | 69 ps (x1, 17 sites, 61.7 um2) | The kit's core drives with 5x wider devices (hv nmos 2.65 um, lv inverter 2.75 / 4.75 um) and is benched from its CDL without wiring; our x1 beats it on tpHL and area. Next: a down-shifter x2 / x4 (the drives issue). |
| coral_ls_dn_x1 slow tplh | tpLH below the kit's sg13g2_LevelDown core on the same bench: 70 ps | 103 ps | as above |
| coral_ls_up_mirror_x1 typ e_vddh | VDDH energy per cycle below the kit's sg13g2_LevelUp on the same bench: 0.943 pJ | 1.347 pJ (at slow 0.568 against 0.898: met) | The report's baseline (LC.FIG3): its diode branch conducts 75.7 uA all the half period A is high. Kept as the baseline the feedback variants are measured against; the variants remove it (0.30-0.60 pJ). |
| coral_ls_up_fb_x1 typ i_vddh_a0 vs coral_ls_up_mirror_x1 | static VDDH current with A = 0 below the mirror's: 0.384 pA | 0.632 pA (A = 1: 0.70 pA against 75.7 uA, met) | LC.FIG5 keeps the mirror's diode branch and its mirrored leakage with A = 0 (MN11 off, MP31 on: the same devices, the same sizes) and adds an output buffer whose off devices (MN21, MP22) leak; nothing it adds cuts a path in that state. Pre-layout the same (0.63 against 0.36 pA): the circuit, not the layout. Next: none within the report's circuit at the family's sizes. |
| coral_ls_up_fb_x1 slow i_vddh_a0 vs coral_ls_up_mirror_x1 | as above: 33.6 pA | 53.5 pA | as above |
| coral_ls_up_kp_x1 typ i_vddh_a0 vs coral_ls_up_mirror_x1 | static VDDH current with A = 0 below the mirror's: 0.384 pA | 0.588 pA (A = 1: 0.42 pA, met) | LC.FIG7: MP42 shuts the mirror with A = 0, which saves its mirrored leakage, but the keeper MP41 and the output buffer's off devices leak more than that; the diode branch (MN11 off) is the mirror's. Pre-layout the same (0.59 pA). Next: none within the report's circuit at the family's sizes. |
| coral_ls_up_kp_x1 slow i_vddh_a0 vs coral_ls_up_mirror_x1 | as above: 33.6 pA | 46.9 pA | as above |
| coral_ls_up_fb_x1 typ tplh | tpLH below the kit's sg13g2_LevelUp on the same bench: 636 ps | 1085 ps (tpHL 322 ps: met) | Current mode: with A rising the mirror's small current (0.49 um pmos, 1.2 V on MN11's gate) charges N15 through the output buffer's two stages; 26 % of it is N15's and N17's wiring. The report's FIG5 is also its slow rising edge. Next: a wider mirror costs static current and area; an x2 of the family is the way. |
| coral_ls_up_fb_x1 slow tplh | as above: 1642 ps | 1859 ps | as above |
| coral_ls_up_kp_x1 area | area below the kit's sg13g2_LevelUp: 95.2 um2 | 105.2 um2 (29 sites) | LC.FIG7 has eight pmos in the 3.3 V NWell, which no single diffusion chain holds: two stacks, the tie and their enclosures need 9.40 um of NWell between the edge keep-outs. |
| coral_ls_up_kp_x1 typ tplh | tpLH below the kit's sg13g2_LevelUp on the same bench: 636 ps | 2160 ps (tpHL 574 ps: met) | As fb, and the mirror charges N5 against MP42 until the buffer flips; every fF on N5 costs 0.15-0.2 ns, and without any wiring on N5 it would still take 1.77 ns. Next: a stronger mirror (the family x2). |
| coral_ls_up_kp_x1 slow tplh | as above: 1642 ps | 3637 ps | as above |
| coral_ls_up_nfb_x1 typ tphl | tpHL below the kit's sg13g2_LevelUp on the same bench: 758 ps | 769 ps (tpLH 606 ps: met; at slow 1539 against 1575: met) | X's pmos at L 0.50 (the family's rule for the A = 0 leakage) and the mirror's current charging N5 through the series MN31; lp 742 ps. |

## Not built yet

Written by `make unmet` (`python -m coral.unmet`) from `../shared/spec/library.yaml` and the project; do not edit this part by hand (a test compares it with what the command writes).

29 rows: 20 cells, 5 rows, 0 faults, 4 corners.

| what | the brief | why not built |
|---|---|---|
| cell `coral_ls_up_xc_x2` | LH, use case 4: drive x2 | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_xc_x4` | LH, use case 4: drive x4 | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_lp_x2` | LH, use case 4: drive x2 | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_lp_x4` | LH, use case 4: drive x4 | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_dn_x2` | HL, use case 4: drive x2 | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_dn_x4` | HL, use case 4: drive x4 | not in the cell table (coral/cells/table.py) |
| cell `coral_iso_and_lo_x2` | isolation, use case 4: drive x2 | not in the cell table (coral/cells/table.py) |
| cell `coral_iso_and_lo_x4` | isolation, use case 4: drive x4 | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_en_lo_x1` | LH, use case 4: X = A & EN: clamps low | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_en_lo_x2` | LH, use case 4: X = A & EN: clamps low, drive x2 | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_en_hi_x1` | LH, use case 4: X = A \| !EN: clamps high | not in the cell table (coral/cells/table.py) |
| cell `coral_iso_or_hi_x1` | isolation, use case 4: X = A \| ISO, all on VDDH | not in the cell table (coral/cells/table.py) |
| cell `coral_iso_or_hi_x2` | isolation, use case 4: drive x2 | not in the cell table (coral/cells/table.py) |
| cell `coral_iso_latch_x1` | isolation, use case 4: Q follows D while ISO = 0, holds its last value while ISO = 1; on VDDH | not in the cell table (coral/cells/table.py) |
| cell `coral_fill_dh_1` | fill, use case 4: 1 site | not in the cell table (coral/cells/table.py) |
| cell `coral_fill_dh_2` | fill, use case 4: 2 sites | not in the cell table (coral/cells/table.py) |
| cell `coral_fill_dh_4` | fill, use case 4: 4 sites | not in the cell table (coral/cells/table.py) |
| cell `coral_fill_dh_8` | fill, use case 4: 8 sites | not in the cell table (coral/cells/table.py) |
| cell `coral_decap_dh_8` | decap, use case 4: VDD-VSS and VDDH-VSS decoupling, 8 sites | not in the cell table (coral/cells/table.py) |
| cell `coral_decap_dh_16` | decap, use case 4: VDD-VSS and VDDH-VSS decoupling, 16 sites | not in the cell table (coral/cells/table.py) |
| row `pcell_sweep` | use case 2: each PCell (hv and lv MOS stacks with shared diffusion, contact rows, NWell/substrate tie rows, the double-height frame with its VDDH track) passes run_drc.py --no_density across a parameter sweep written to tests/cases | no test proves it (tests/proofs.yaml) |
| row `shuttle_density` | use case 5: a make target runs the kit's full-density DRC | no test proves it (tests/proofs.yaml) |
| row `shuttle_antenna` | use case 5: the same target checks that a dantenna sits on every long hv gate input | no test proves it (tests/proofs.yaml) |
| row `shuttle_prefix` | use case 5: the same target checks that every cell name carries the coral_ prefix | no test proves it (tests/proofs.yaml) |
| row `shuttle_layers` | use case 5: the same target checks that no layer falls outside the kit's layer map | no test proves it (tests/proofs.yaml) |
| corner `typ` | tt, VDD 1.20 V, VDDH 3.30 V, 25 C | no Liberty file in views/ at these conditions (coral_sg13g2_typ_1p20V_3p30V_27C.lib is at tt, VDD 1.2 V, VDDH 3.3 V, 27 C) |
| corner `fast` | ff, VDD 1.32 V, VDDH 3.60 V, -40 C | no Liberty file in views/ at these conditions |
| corner `slow_xv` | ss, VDD 1.08 V, VDDH 3.60 V, 125 C, shifters | no Liberty file in views/ at these conditions (coral_sg13g2_slow_1p08V_3p00V_125C.lib is at ss, VDD 1.08 V, VDDH 3 V, 125 C) |
| corner `fast_xv` | ff, VDD 1.32 V, VDDH 3.00 V, -40 C, shifters | no Liberty file in views/ at these conditions |
