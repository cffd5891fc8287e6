# Unmet figures

One row per figure not met yet. `.ci/run` prints this file; no release is cut while it holds a row.

| what | goal | now | why / next |
|---|---|---|---|
| coral_ls_dn_x1 typ tplh | tpLH below the kit's sg13g2_LevelDown core on the same bench: 47 ps | 69 ps (x1, 17 sites, 61.7 um2) | The kit's core drives with 5x wider devices (hv nmos 2.65 um, lv inverter 2.75 / 4.75 um) and is benched from its CDL without wiring; our x1 beats it on tpHL and area. Next: a down-shifter x2 / x4 (the drives issue). |
| coral_ls_dn_x1 slow tplh | tpLH below the kit's sg13g2_LevelDown core on the same bench: 70 ps | 103 ps | as above |
