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

## Not built yet

Written by `make unmet` (`python -m coral.unmet`) from `../shared/spec/library.yaml` and the project; do not edit this part by hand (a test compares it with what the command writes).

37 rows: 24 cells, 8 rows, 1 fault, 4 corners.

| what | the brief | why not built |
|---|---|---|
| cell `coral_ls_up_mirror_x1` | LH, use case 1: deck LC.FIG3: diode-PMOS current mirror, complementary NMOS inputs | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_fb_x1` | LH, use case 1: deck LC.FIG5: mirror branch cut by a series PMOS fed back from the output | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_kp_x1` | LH, use case 1: deck LC.FIG7: plus mirror shut-off PMOS and output keeper PMOS | not in the cell table (coral/cells/table.py) |
| cell `coral_ls_up_nfb_x1` | LH, use case 1: deck LC.FIG9: series NMOS feedback in the diode branch | not in the cell table (coral/cells/table.py) |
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
| row `family_static` | use case 1: every feedback variant (fb, kp, nfb, lp) draws less static VDDH current than ls_up_mirror_x1 in both input states, after extraction, at typ and slow | no test proves it (tests/proofs.yaml) |
| row `family_figures` | use case 1: static VDDH current in both states, rise/fall delay and average power under a 1.2 V pulse train, for all six converters, after extraction, typ and slow | no test proves it (tests/proofs.yaml) |
| row `family_report` | use case 1: the datasheet compares the report's 0.35 um power figures and its claimed saving (>= 20 %) with ours, on the report's own bench | no test proves it (tests/proofs.yaml) |
| row `pcell_sweep` | use case 2: each PCell (hv and lv MOS stacks with shared diffusion, contact rows, NWell/substrate tie rows, the double-height frame with its VDDH track) passes run_drc.py --no_density across a parameter sweep written to tests/cases | no test proves it (tests/proofs.yaml) |
| row `shuttle_density` | use case 5: a make target runs the kit's full-density DRC | no test proves it (tests/proofs.yaml) |
| row `shuttle_antenna` | use case 5: the same target checks that a dantenna sits on every long hv gate input | no test proves it (tests/proofs.yaml) |
| row `shuttle_prefix` | use case 5: the same target checks that every cell name carries the coral_ prefix | no test proves it (tests/proofs.yaml) |
| row `shuttle_layers` | use case 5: the same target checks that no layer falls outside the kit's layer map | no test proves it (tests/proofs.yaml) |
| fault `fb_gate_cut` | on coral_ls_up_fb_x1, caught by static_current: the feedback gate node (MP31's gate) cut: the static-current test fails | not in the fault registry (coral/signoff/faults.py); coral_ls_up_fb_x1 is not in the cell table |
| corner `typ` | tt, VDD 1.20 V, VDDH 3.30 V, 25 C | no Liberty file in views/ at these conditions (coral_sg13g2_typ_1p20V_3p30V_27C.lib is at tt, VDD 1.2 V, VDDH 3.3 V, 27 C) |
| corner `fast` | ff, VDD 1.32 V, VDDH 3.60 V, -40 C | no Liberty file in views/ at these conditions |
| corner `slow_xv` | ss, VDD 1.08 V, VDDH 3.60 V, 125 C, shifters | no Liberty file in views/ at these conditions (coral_sg13g2_slow_1p08V_3p00V_125C.lib is at ss, VDD 1.08 V, VDDH 3 V, 125 C) |
| corner `fast_xv` | ff, VDD 1.32 V, VDDH 3.00 V, -40 C, shifters | no Liberty file in views/ at these conditions |
