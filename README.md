# coral-lift

Double-height level shifters for IHP SG13G2 (130 nm, the open kit under `$PDK_ROOT/ihp-sg13g2`):
a 1.2 V core drives 3.3 V pad-side logic.  The kit has no standard-cell level shifter; these
cells sit in OpenROAD blocks beside the kit's own cells.

## Two commands

```
make          # the library: venv, cells (build/gds), views (LEF, Liberty, Verilog), pictures
make test     # every sign-off step as tests, then the figures and UNMET.md  (= .ci/run)
```

`make` needs the machine's tools on PATH (KLayout 0.30, Magic 8.3, ngspice 45, OpenROAD,
OpenSTA, Yosys, Icarus), the kit in `$PDK_ROOT/ihp-sg13g2` and `$PYTHON_EXE` (a Python with
klayout for the kit's `run_drc.py` / `run_lvs.py`).  Without the kit, set-up and tests stop
with `nokit` and fail.

The PCells also load into KLayout: `klayout -rm scripts/klayout_coral.py` puts the library
`coral` (DoubleHeightFrame, MosStack, TieRow, GateContact) in the GUI.

One step on one cell: `make drc CELL=coral_ls_up_xc_x1` (also `lvs`, `nwb1`, `qa`,
`originality`, `extract`, `sim CORNER=slow`); without `CELL` the step runs on every cell of
the cell table it applies to (`extract`: cells with devices, `sim`: characterised cells) and
fails at the end if one failed.  `make lib` (every characterised cell, extracted first),
`make lef`, `make verilog`, `make pictures`, `make block`.

## Cells

| cell | what | size | views |
|---|---|---|---|
| `coral_ls_up_xc_x1` | cross-coupled up-shifter A (1.2 V) -> X (3.3 V), tapless | 20 sites, 9.60 x 7.56 um = 72.6 um2 | GDS, LEF, Liberty typ/slow, Verilog, CDL |
| `coral_tap_dh` | double-height tap: ptap under both VSS rails, ntap under VDD, 3.3 V NWell tie to VDDH | 11 sites, 5.28 x 7.56 um = 39.9 um2 | GDS, LEF, Liberty (physical), Verilog, CDL |

Both are drawn to the template's edge keep-outs (below), so any kit stdcell may stand beside
them in either half.  Re-drawn to them, the shifter kept its 20 sites (its margin nmos moved
0.43 um inward and MP2 went from L 1.00 to 0.99 um so that the pmos stack still fits the
island); the tap grew from 10 to 11 sites (+3.6 um2): its island, 2.09 um clear of each edge,
must still hold a contacted tie (0.74 um).

![coral_ls_up_xc_x1](docs/coral_ls_up_xc_x1.png)

Circuit (`cdl/coral_ls_up_xc_x1.cdl`, the LVS reference, hand-written): an lv inverter
(A -> AN) on VDD; hv nmos MN1/MN2 (2.0/0.45) pull NB/N low; cross-coupled hv pmos MP1
(0.49/0.80) and MP2 (0.49/0.99) on VDDH, long so that the pull-downs win at 1.08 V; an hv
output inverter MN3/MP3 (0.80/0.45, 2 x 0.49/0.40) drives X.  It starts from the cross-coupled
converter of the reference report (`../shared/reference/`), re-sized for SG13G2 at the slow
corner.

Figures after Magic extraction, 5 fF load, 100 MHz pulse train; the kit's own
`sg13g2_LevelUp` is extracted and measured on the same bench at every run (CI prints both):

| cell | corner | area | tpLH / tpHL | I(VDDH) static A=0 / A=1 | P(VDD) / P(VDDH) |
|---|---|---|---|---|---|
| coral_ls_up_xc_x1 | typ (tt, 27 C, 1.20 / 3.30 V) | 72.6 um2 | 437 / 660 ps | 0.76 / 0.49 pA | 1.24 / 50.0 uW |
| coral_ls_up_xc_x1 | slow (ss, 125 C, 1.08 / 3.00 V) | | 1272 / 1294 ps | 49 / 31 pA | 0.98 / 50.0 uW |
| kit sg13g2_LevelUp | typ | 95 um2 | 636 / 758 ps | 1.3 / 0.7 pA | 2.48 / 94.3 uW |
| kit sg13g2_LevelUp | slow | | 1643 / 1575 ps | 92 / 41 pA | 2.06 / 89.9 uW |

## The cell table (`coral/cells/table.py`)

The one place a cell is declared: its layout module, kind (`LH` up-shifter, `HL`
down-shifter, `isolation`, `tap`, `fill`, `decap`), signal pins with direction and supply
(the Liberty `related_power_pin`), function, Verilog model body, the corners it is
characterised at, and the faults CI plants on it.  Every step loops over the table or takes
one cell: `make cells`, the views (LEF class and pin directions, Liberty, Verilog), DRC / LVS
/ NW.b1 / template QA, extraction and simulation, vectors against Verilog, the report
(up-shifters are compared with the kit's `sg13g2_LevelUp`), the block (its up-shifters and
the tap) and the faults.  `python -m coral.cells [--kind K] [--characterised] [--devices]`
lists the cells.

Adding a cell: its layout module (`coral/cells/<module>.py` with `build()`), its hand-written
CDL (`cdl/<cell>.cdl`) and one entry in the table; then `make cells views`.

## The double-height template (`coral/tech.py`)

Height 2 x 3.78 um, our SITE `coral_dh_site` (0.48 x 7.56), macros `SYMMETRY Y` so they land
with VSS at 0 and 7.56.  Metal1 rails 0.44 wide: VSS, VDD (1.2 V, middle), VSS.  The lower half
is a kit row (1.2 V NWell y 1.75..4.17, lv devices) and abuts kit cells as a kit row does.
The upper half holds `sg13_hv_*` devices under ThickGateOx (y 4.20..7.14): an nmos band
(y 4.58..5.51) and a pmos band (y 6.31..6.80) in a 3.3 V NWell island (y 6.00..7.17).  VDDH
arrives on its own Metal3 track (y 6.72, 0.40 wide) across the cell, never on a rail.  Signal
pins sit on Metal1/Metal2 over tracks of the OpenROAD tech LEF.  DigiBnd covers every cell
(relaxed thick-oxide NWell rules inside it).  Every number carries its kit rule name in
`tech.py`.

**Edge keep-outs.**  Any kit stdcell may abut any coral cell on either side, in either half:
R0 in the lower row, MX (flipped, its NWell at y 3.39..5.81 of our cell) in the upper row.
In the upper half four things stay clear of the left and right cell edges
(`tech.EDGE_KEEPOUTS`).  Each keep-out is the largest of its limits; a kit limit is the
smallest inset at which its rule holds against all 84 cells of `sg13g2_stdcell.gds` in all
four places, measured by `python -m coral.signoff.kit_neighbours` (a test measures again and
compares: not looser, not tighter); a coral limit holds against a coral neighbour drawn to the
same keep-out.  Template QA checks every cell against them.

| keep-out (upper half) | from each edge | set by | other limits (inset each needs; worst kit cell) |
|---|---|---|---|
| ThickGateOx | 0.43 um | TGO.e: a coral neighbour's ThickGateOx, mirrored (merge or 0.86 apart) | TGO.b vs kit Activ 0.16 (nand2b_2: Activ 0.11 inside its edge); TGO.d vs kit gates 0 |
| hv Activ | 0.70 um | TGO.a inside the ThickGateOx keep-out | NW.d1.dig vs kit NWell 0.61 (dlhq_1: NWell 0.30 past its edge); NW.e1.dig / pSD.g, Activ inside a kit NWell becomes a tie sliver, 0.30; pSD.d vs kit pSD 0.34 (buf_2); Act.b 0.10 |
| pSD (between the rail strips) | 0.47 um | pSD.b vs kit pSD off the VSS-rail strip (buf_2, slgcp_1: 0.16 past their edge) | pSD.d vs kit N+Activ 0.07 |
| 3.3 V NWell | 2.09 um | NW.b1 vs the kit's 1.2 V NWell (dlhq_1, flipped: it reaches y 5.97) | NW.b vs a coral neighbour's island 0.31 |

![the shifter between its worst kit neighbours](docs/abutment_coral_ls_up_xc_x1.png)

The shifter between `sg13g2_dlhq_1` (left) and `sg13g2_slgcp_1` (right), R0 below and MX
above; the keep-out zones are outlined.

## Flow (one folder per step)

```
coral/primitives  KLayout PCells, library "coral": DoubleHeightFrame, MosStack, TieRow, GateContact
coral/cells       the cell table; one module per cell, drawn from the PCells and flattened
coral/build.py    make cells -> build/gds/<cell>.gds
coral/views       LEF (from the layout), Liberty (coral/char: our two-rail ngspice characterisation), Verilog, pictures
coral/signoff     kit DRC, kit LVS, NW.b1, template QA, Magic extraction, Liberty checks, originality, faults
coral/sim         ngspice runner (kit .spiceinit, one thread) and the cell bench
block/            the OpenROAD block: counter + four shifters, DRC / NW.b1 / LVS on the merged GDS
tests/            pytest, nproc workers, one run folder per worker (build/run/<worker>)
```

How the sign-off is done, and why:
- **DRC**: the kit's `run_drc.py --no_density` (extra rules on), verdict from the result
  databases.  A tapless cell alone breaks the latch-up rules by design, so every cell is
  checked as placed: tap | cell | tap, and every tapless cell in an abutment array (tap, three
  copies R0/MY/R0, tap) with kit rows above and below.
- **Abutment** (`coral/signoff/abutment.py`): one layout holds every cell of the table, R0
  and MY, between every one of the kit's 84 stdcells (fill, decap, tie and antenna cells
  included; R0 below, MX above, on the left and on the right), plus every ordered pair of
  coral cells in both orientations (tap | a | b | tap); one kit DRC run and our NW.b1 check
  must find nothing.  Today: 5 rows, 1727 x 38 um, 336 kit groups and 16 coral pairs; its DRC
  takes about 3 minutes on one thread.  Each keep-out cut by one grid step on a copy
  (faults `keepout_*`) fails it with the rule that sets the keep-out.
- **NW.b1**: our own check (`coral/signoff/nwb1.py`): NWells are given their supply by tracing
  ties up through the metals to the labels; two supplies closer than 1.80 um, or a floating
  NWell, fail.
- **LVS**: the kit's `run_lvs.py --run_mode=deep` against `cdl/`; it exits 0 on a mismatch,
  so a pass needs "Netlists match" in the log and the right pins.  The shifter is tapless, so
  its substrate and 1.2 V NWell only get their ties from the taps beside it: LVS runs on the
  flattened tap | cell | tap with the cell's pins, and every device is compared with
  `cdl/coral_ls_up_xc_x1.cdl`.  The tap (no devices: the deck extracts nothing) is checked
  beside the first cell of the table that has devices.
- **Extraction + simulation**: Magic C extraction (the tapless bodies tied as the tap ties
  them), ngspice 45 at typ and slow; a fixed 32-vector sequence gives the same samples as the
  Verilog model in Icarus.
- **Liberty**: characterised on the extracted netlist (5 slews x 5 loads, two-rail internal
  power, leakage per state, level-shifter attributes); OpenSTA reads it without a warning;
  the committed file must match a fresh characterisation within 1 % or 0.5 ps.
- **Faults**: CI plants each fault the cell table lists for a cell (registry in
  `coral/signoff/faults.py`: fault -> plant function, catching steps) on a copy and checks
  that the named steps catch it.  Each fault finds its target in the cell's own geometry and
  connectivity (e.g. the input label moves onto the nearest unlabelled net), never at fixed
  coordinates, and fails loudly when it finds none.

## Kit facts measured here that differ from `../shared/KIT-NOTES.md`

- Kit Activ comes as close as 0.11 um to a kit cell's edge (`sg13g2_nand2b_2`, `o21ai_1`,
  `xor2_1`), not 0.20.
- A kit NWell reaches up to 0.30 um past the cell edge (`sg13g2_dlhq_1`, `slgcp_1`), not
  0.24; flipped in the upper row, `dlhq_1`'s reaches down to y 5.97, not 5.81.
- Kit pSD reaches 0.16 um past the edge beside the devices (`buf_2`, `slgcp_1`) and 0.30 on
  the VSS-rail strip (`ebufn_2`, `slgcp_1`).
`python -m coral.signoff.kit_neighbours` prints each limit with the kit cell that sets it.

## Packages

All Python packages named in the stack were served by PyPI and are installed into `.venv`
by `make setup` (`requirements.txt`); `pytest-xdist` is added to run the tests on `nproc`
workers.  Replacements: **klayout-pex** installs only on Python 3.12, so parasitic
extraction uses **Magic 8.3** (C only); **lctime** is not served and **charlib** takes one
supply, so Liberty comes from our own ngspice characterisation (`coral/char`).

## Unmet

`UNMET.md` holds every figure not met yet, one row each; CI prints it.  No release while it
holds a row.
