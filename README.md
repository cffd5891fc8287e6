# coral-lift

Double-height level shifters for IHP SG13G2 (130 nm, the open kit under `$PDK_ROOT/ihp-sg13g2`):
a 1.2 V core drives 3.3 V pad-side logic.  The kit has no standard-cell level shifter; these
cells sit in OpenROAD blocks beside the kit's own cells.

## Two commands

```
make          # the library: venv, cells (build/gds), views (LEF, Liberty, Verilog), pictures
make test     # every sign-off step as tests, then the figures and UNMET.md  (= .ci/run)
```

`make test` runs in two stages: first the central set (the cell table's `central` cells) with
the routed block and every test that names no cell; the further cells only once that passed.
On this machine `.ci/run` on a fresh clone (nine cells) takes 6 minutes with 8 cores, 11 minutes
with 2 (`taskset -c 0,1`).

`make` needs the machine's tools on PATH (KLayout 0.30, Magic 8.3, ngspice 45, OpenROAD,
OpenSTA, Yosys, Icarus), the kit in `$PDK_ROOT/ihp-sg13g2` and `$PYTHON_EXE` (a Python with
klayout for the kit's `run_drc.py` / `run_lvs.py`).  Without the kit, set-up and tests stop
with `nokit` and fail.

The PCells also load into KLayout: `klayout -rm scripts/klayout_coral.py` puts the library
`coral` (DoubleHeightFrame, MosStack, TieRow, GateContact) in the GUI.

`make` redoes only what changed: cells (`build/gds`), extracted netlists (`build/extract`),
the Liberty files and the pictures are file targets that depend on their sources (the cell
table as make variables in `build/cells.mk`), so a second `make` with nothing changed takes
seconds.  A Liberty file depends on what its netlists are made from, not on the netlists'
dates: a fresh clone does not re-characterise the committed views.

One step on one cell: `make drc CELL=coral_ls_up_xc_x1` (also `lvs`, `nwb1`, `qa`,
`originality`, `abutment`, `extract`, `sim CORNER=slow`, `ranges`, `clamp`); without `CELL` the step runs
on every cell of the cell table it applies to (`extract`: cells with devices, `sim`:
characterised cells, `ranges`: shifters, `clamp`: isolation cells) and fails at the end if one
failed.  `make lib` (every characterised cell, extracted first),
`make lef`, `make verilog`, `make library` (the library CDL and the flow's cell table),
`make pictures`, `make datasheet` (docs/datasheet, measured after extraction; `CELL=` one
page), `make block` (the sign-off block through OpenROAD-flow-scripts), `make unmet`
(the "Not built yet" part of `UNMET.md`, from the brief: see Unmet), `make bench` (see Cost).

## Cells

The mission's central set, signed off first in CI (cell table `central`):

| cell | what | size | views |
|---|---|---|---|
| `coral_ls_up_xc_x1` | cross-coupled up-shifter A (1.2 V) -> X (3.3 V), tapless | 20 sites, 9.60 x 7.56 um = 72.6 um2 | GDS, LEF, Liberty typ/slow, Verilog, CDL |
| `coral_ls_up_lp_x1` | low-power current-mirror up-shifter (the reference report's final circuit) A (1.2 V) -> X (3.3 V), tapless | 25 sites, 12.00 x 7.56 um = 90.7 um2 | GDS, LEF, Liberty typ/slow, Verilog, CDL |
| `coral_ls_dn_x1` | down-shifter A (3.3 V) -> X (1.2 V), tapless | 17 sites, 8.16 x 7.56 um = 61.7 um2 | GDS, LEF, Liberty typ/slow, Verilog, CDL |
| `coral_iso_and_lo_x1` | isolation on the always-on 3.3 V side: X = A & !ISO, all on VDDH, tapless | 17 sites, 8.16 x 7.56 um = 61.7 um2 | GDS, LEF, Liberty typ/slow (isolation cell), Verilog, CDL |
| `coral_tap_dh` | double-height tap: ptap under both VSS rails, ntap under VDD, 3.3 V NWell tie to VDDH | 11 sites, 5.28 x 7.56 um = 39.9 um2 | GDS, LEF, Liberty (physical), Verilog, CDL |

The converter report's family (mission use case 1), every step of the sign-off as the central
set, signed off in CI's second stage:

| cell | what (the report's deck) | size | views |
|---|---|---|---|
| `coral_ls_up_mirror_x1` | the baseline: diode-PMOS current mirror, complementary NMOS inputs (`LC.FIG3`) | 15 sites, 7.20 x 7.56 um = 54.4 um2 | GDS, LEF, Liberty typ/slow, Verilog, CDL |
| `coral_ls_up_fb_x1` | the mirror branch cut by a series PMOS fed back from the output (`LC.FIG5`) | 23 sites, 11.04 x 7.56 um = 83.5 um2 | as above |
| `coral_ls_up_kp_x1` | plus a mirror shut-off PMOS and an output keeper PMOS (`LC.FIG7`) | 29 sites, 13.92 x 7.56 um = 105.2 um2 | as above |
| `coral_ls_up_nfb_x1` | series NMOS feedback in the diode branch (`LC.FIG9`) | 25 sites, 12.00 x 7.56 um = 90.7 um2 | as above |

The datasheet, [`docs/datasheet`](docs/datasheet/README.md), has a page per cell (layout,
circuit, pins, a waveform, figures per corner, static current over the kit's process
sections) and the family's page ([`family.md`](docs/datasheet/family.md)), made by `make
datasheet`; the tests compare its figures with their own runs.

Every cell is drawn to the template's edge keep-outs (below), so any kit stdcell may stand
beside it in either half.

![coral_ls_up_xc_x1](docs/coral_ls_up_xc_x1.png)

**`coral_ls_up_xc_x1`** (`cdl/coral_ls_up_xc_x1.cdl`, the LVS reference, hand-written): an lv
inverter (A -> AN) on VDD; hv nmos MN1/MN2 (2.0/0.45) pull NB/N low; cross-coupled hv pmos MP1
(0.49/0.80) and MP2 (0.49/0.99) on VDDH, long so that the pull-downs win at 1.08 V; an hv
output inverter MN3/MP3 (0.80/0.45, 2 x 0.49/0.40) drives X.  It starts from the
cross-coupled converter of the reference report (`../shared/reference/`), re-sized for SG13G2
at the slow corner.

![coral_ls_up_lp_x1](docs/coral_ls_up_lp_x1.png)

**`coral_ls_up_lp_x1`**: the report's final circuit (deck `LC.FIX`), device names as the
report gives them (its N0 is A, its output N8 is X): input inverter MN1/MP1 (lv, A -> N1);
the diode branch MP11 (diode) - MN31 (gate X) - MN11 (gate N1) pulls N3 only while X is
still high; the mirror MP12 then lifts N5 and the output inverter MN21/MP21 pulls X low,
which opens MN31: no static current.  MN12 (gate A) pulls N5 low against the narrow long
keeper MP41 (gate X); MP42 (gate N5) shuts the mirror off.  Sized by the family's rules
(below): the 1.2 V-driven hv nmos MN11 and MN12 2.0/0.55, MN31 0.60/0.55, the devices that
fight them narrow and long (MP41, MP42 0.30/1.0), MP21 2 x 0.35/0.50.  One pmos stack shares
every diffusion (`MosStack` per-gate widths keep the 0.30 devices narrow), ordered so the
three N5 gates sit under one poly bar: N5's wire capacitance costs the most energy.  Goals
(cell table `below`): static VDDH current in both input states and VDDH energy per cycle
below `coral_ls_up_xc_x1`'s, and static VDDH current below `coral_ls_up_mirror_x1`'s, on the
same bench at typ and slow: met (figures below).

**The converter family** (`coral_ls_up_mirror_x1`, `_fb_x1`, `_kp_x1`, `_nfb_x1`, with
`_lp_x1`): each CDL names its devices and nets as the report's deck does, and a test reads
the decks from the report (`coral/reference.py`, `python -m coral.reference`) and compares
every device's terminals and polarity.  X = A in every cell: each deck's polarity already
gives it (FIG3's mirror drives X itself; FIG5 and FIG7 end in two inverters, FIG9 and FIX in
one), so no inverter is added or dropped.  The text's faults are mended and named by the
reader: FIG5's subcircuit header runs two ports together (`N11N16`), FIG7's names its input
N0 where its devices and instance use N1 (the input is N1), FIX splits a source's name.
Sizes (`coral/cells/family.py`): one size per device role across the six up-shifters, so the
baseline mirror is sized by the same rules as the variants (a test checks every CDL against
its roles): 1.2 V-driven hv nmos 2.0/0.55 (L 0.55: the hv nmos leaks four times less than at
0.45 for about the same drive), mirror pmos 0.49/0.40, shut-off 0.30/1.0, keeper 0.35/1.0
(FIX 0.30: the report narrows FIX's too), series feedback nmos 0.60/0.55, pmos
0.30/0.40 (FIG5, half the diode, as the report) or 0.49/0.40 (FIG7), X's inverter 0.50/0.50
and 0.70/0.50.  That last length is chosen for the A = 0 state, which is decided by the
devices that are off then: X's pmos leaks from VDDH into X, and at L 0.40 lp's static
current with A low (0.44 pA typ) was above the mirror's (0.38 pA); at 0.50 it is 0.32 pA
(-18 %), for 11 % more tpLH and one site.  The keeper of FIG7 and FIG9 stays only 0.05 um
wider than FIX's: at ss -40 C, VDDH 3.6 V (a corner of the Liberty ranges) a 1.08 V gate
barely turns MN12 on; with a 0.45 um keeper kp and nfb fail 40 mV below the range (VDD 1.04
V), with 0.35 um they work there and fail at 1.00 V.  Hv nmos fingers are drawn tall (2.0 um,
in the margins): in four 0.5 um fingers kp's MN12 failed at 1.08 V there already (narrow-width
threshold).  The feedback variants' goal (cell table `below`):
static VDDH current below the mirror's in both input states at typ and slow.  Met by lp and
nfb; fb and kp draw less with A high (pA against the mirror's 75.7 uA) but more with A low
(0.63 and 0.59 pA against 0.38 at typ): they keep the mirror's diode branch and its mirrored
leakage with A low (MN11 off, MP31 on) and add an output buffer whose off devices leak; nothing
they add cuts a path in that state (pre-layout the same).  Those misses, and the family's
delays against the kit's LevelUp, are rows of `UNMET.md` with their numbers.  LC.FIG5's N15 is
held high only by MP12's leakage against MN12's: at fs 25 C and 125 C the datasheet shows fb
drawing 30-40 uA from VDDH with A high (X still at 3.27-3.29 V).

![coral_ls_dn_x1](docs/coral_ls_dn_x1.png)

**`coral_ls_dn_x1`**: only thick-oxide gates see A: an hv inverter on VDD (MP0 3 x 0.49/0.40,
MN0 0.70/0.45) and an lv inverter (MN1 0.50/0.13, MP1 1.00/0.13) drive X.  MP0, which pulls AN
up with only VDD of overdrive, takes three fingers of the whole pmos band so that tpHL beats
the kit's LevelDown core at both corners (17 sites; 15 with two fingers could not).  MP0's body is VDD, not VDDH, as
in the kit's LevelDown: its upper NWell island is tied to VDD (a Metal1 riser from the middle
rail), so the 1.2 V domain never forward-biases into VDDH and VDDH may be off.  Nothing of the
cell touches VDDH but its Metal3 track.  Liberty `level_shifter_type : HL`, A's
`related_power_pin` VDDH, input range 3.0..3.6 V, output 1.08..1.32 V.

![coral_iso_and_lo_x1](docs/coral_iso_and_lo_x1.png)

**`coral_iso_and_lo_x1`**: the 1.2 V core may be off or ramping while VDDH is on, so the clamp
lives in the always-on 3.3 V domain: A, ISO and X all swing on VDDH, hv devices only, nothing
on VDD.  An hv inverter (A -> AN) and an hv NOR2 (AN, ISO) -> X: ISO = 1 turns MN1 on and MP1
off, so X = 0 whatever A does.  Liberty `is_isolation_cell`, `isolation_cell_enable_pin` on
ISO, `isolation_cell_data_pin` on A, function `(A & !ISO)`, `power_down_function` on X.  With
ISO = 1 and A swept 0..VDDH (DC), X stays below 10 % of VDDH (test; figures below).  The x1
output rise goes through two series pmos: slow into large loads (at slow, 50 fF, the
characterisation waits up to 32 ns for it to settle).

Figures after Magic extraction (CI prints them at every run), 5 fF load, 100 MHz pulse train,
data arc (the isolation cell: A -> X with ISO = 0); static current into the cell per supply
(VDD / VDDH) and input state; energy per cycle per supply.  typ: tt, 27 C, 1.20 / 3.30 V;
slow: ss, 125 C, 1.08 / 3.00 V.  The kit's shifters are measured on the same bench: its
`sg13g2_LevelUp` extracted, its `sg13g2_LevelDown` core from the kit CDL (no wiring, see
Flow).

| cell | corner | area um2 | tpLH / tpHL ps | static pA, VDD / VDDH: A=0; A=1 | energy per cycle pJ, VDD / VDDH |
|---|---|---|---|---|---|
| coral_ls_up_xc_x1 | typ | 72.6 | 437 / 660 | 26.6 / 0.76; 45.4 / 0.49 | 0.012 / 0.500 |
| coral_ls_up_xc_x1 | slow | | 1272 / 1294 | 73.6 / 49.4; 390 / 30.8 | 0.010 / 0.500 |
| coral_ls_up_lp_x1 | typ | 90.7 | 462 / 742 | 26.6 / 0.32; 45.4 / 0.34 | 0.012 / 0.443 |
| coral_ls_up_lp_x1 | slow | | 992 / 1502 | 73.6 / 28.5; 390 / 28.1 | 0.010 / 0.371 |
| coral_ls_up_mirror_x1 | typ | 54.4 | 306 / 233 | 26.6 / 0.38; 45.4 / 75.7 uA | 0.013 / 1.347 |
| coral_ls_up_mirror_x1 | slow | | 598 / 465 | 73.6 / 33.6; 390 / 32.5 uA | 0.011 / 0.568 |
| coral_ls_up_fb_x1 | typ | 83.5 | 1085 / 322 | 26.6 / 0.63; 45.4 / 0.70 | 0.012 / 0.410 |
| coral_ls_up_fb_x1 | slow | | 1859 / 546 | 73.6 / 53.5; 390 / 74.8 | 0.010 / 0.299 |
| coral_ls_up_kp_x1 | typ | 105.2 | 2160 / 574 | 26.6 / 0.59; 45.4 / 0.42 | 0.014 / 0.583 |
| coral_ls_up_kp_x1 | slow | | 3637 / 1160 | 73.6 / 46.9; 390 / 33.8 | 0.011 / 0.486 |
| coral_ls_up_nfb_x1 | typ | 90.7 | 606 / 769 | 85.0 / 0.32; 72.0 / 0.35 | 0.032 / 0.454 |
| coral_ls_up_nfb_x1 | slow | | 1269 / 1539 | 466 / 28.5; 463 / 28.5 | 0.026 / 0.384 |
| kit sg13g2_LevelUp | typ | 95.2 | 636 / 758 | 180 / 1.31; 171 / 0.66 | 0.025 / 0.943 |
| kit sg13g2_LevelUp | slow | | 1643 / 1575 | 713 / 91.8; 1761 / 41.2 | 0.021 / 0.899 |
| coral_ls_dn_x1 | typ | 61.7 | 69 / 317 | 58.4 / 0; 26.7 / 0 | 0.021 / 0 |
| coral_ls_dn_x1 | slow | | 103 / 547 | 396 / 0; 77.7 / 0 | 0.018 / 0 |
| kit sg13g2_LevelDown core | typ | 87.0 | 47 / 365 | 268 / 0; 180 / 0 | 0.060 / 0 |
| kit sg13g2_LevelDown core | slow | | 70 / 582 | 1792 / 0; 726 / 0 | 0.048 / 0 |
| coral_iso_and_lo_x1 | typ | 61.7 | 256 / 158 | VDDH 0.26 / 0.19 / 0.33 / 0.27 (A ISO = 00 / 01 / 10 / 11) | 0 / 0.136 |
| coral_iso_and_lo_x1 | slow | | 404 / 242 | VDDH 18.7 / 12.1 / 23.8 / 29.6 | 0 / 0.112 |

- The low-power up-shifter meets its goals: static VDDH current (A = 0 / 1) and VDDH energy
  per cycle below the cross-coupled shifter's at both corners (typ -58 % / -31 % current,
  -11 % energy; slow -42 % / -9 %, -26 %), and static VDDH current below the family's mirror
  (A = 0: -18 % typ, -15 % slow; A = 1: pA against uA); it is slower than the cross-coupled
  shifter on both delays at typ (+6 % / +12 %), faster on tpLH at slow.  Both beat the kit's
  LevelUp on delay, VDDH energy (about half) and area.
- The family (figures above and in the datasheet): with A high the mirror draws 75.7 uA
  (typ) through its diode branch, every feedback variant a few hundred fA; with A low lp and
  nfb draw less than the mirror, fb and kp more (rows of `UNMET.md`).  The feedback costs
  speed: fb's and kp's tpLH (1.1 and 2.2 ns typ) miss the kit LevelUp's 636 ps, nfb's tpHL
  just (769 against 758 ps), and kp is larger than the LevelUp (105.2 against 95.2 um2); the mirror's VDDH energy per cycle (1.35 pJ) misses the LevelUp's 0.94: all rows of
  `UNMET.md` with their numbers.  On the report's own bench the report's final circuit saves
  70 % of the mirror's power here (report: 79 %), 6 % of FIG9's (report: 27 %), 33 % of
  FIG7's (52 %) and 8 % of FIG5's (2 %): the report's claim of 20 % or more holds against the
  mirror and FIG7, not against FIG9 or FIG5 (docs/datasheet/family.md).
- The down-shifter beats the kit's LevelDown core on tpHL (-13 % typ, -6 % slow), area
  (-29 %) and energy, not on tpLH (69 vs 47 ps typ): the kit's core drives with five times
  wider devices.  That miss is a row of `UNMET.md`.
- The isolation cell, ISO = 1 and A swept 0..VDDH (DC): X stays at 0.000 mV (limit 10 % of
  VDDH); with A at VDDH/2 the inverter draws 26.8 uA (typ) / 14.9 uA (slow) from VDDH.
- Every shifter follows its function at the corners of its Liberty voltage ranges (VDD
  1.08 / 1.32 V x VDDH 3.0 / 3.6 V) in tt, ss, ff, sf and fs at -40 and 125 C, extracted.

## In OpenROAD-flow-scripts

A design on platform `ihp-sg13g2` takes coral cells with three lines: two in its `config.mk`,
after its own settings, and an instance in its RTL:

```make
export CORAL_HOME = /path/to/coral-lift           # where `make` built the library
include $(CORAL_HOME)/flow/coral.mk
```
```verilog
coral_ls_up_xc_x1 u_ls (.A(core_bit), .X(pad_bit));  // any coral cell, by name
```

Then `make DESIGN_CONFIG=... coral_signoff` runs the flow and the coral sign-off.
`flow/coral.mk` sets, and says why:
- the views: `ADDITIONAL_LEFS` (with the SITE `coral_dh_site`), `ADDITIONAL_SITES`,
  `ADDITIONAL_LIBS` / `_TYP_LIBS` / `_SLOW_LIBS` (Yosys needs the typ one to know the cells),
  `ADDITIONAL_GDS` (`build/coral_sg13g2.gds`, every cell);
- `DONT_USE_CELLS += coral_*`: a level shifter's Liberty function is `X = A`, and neither ABC
  nor the resizer may take it for a buffer; `DONT_BUFFER_PORTS = 1`: else 1.2 V buffers land
  silently on the 3.3 V ports;
- `PRE_FLOORPLAN_TCL` (`flow/protect.tcl`): every net on a pin that swings on VDDH is
  `dont_touch`, so no resizer step puts a 1.2 V buffer on it (seen to work: the fault test
  has to lift it to plant one);
- `TAPCELL_TCL` (`flow/tapcell.tcl`): `tapcell -tapcell_master coral_tap_dh -distance 20`:
  a tap every 40 um on each R0 double-height row (the rows coral cells can take), so every
  point of a tapless cell is at most 17.4 um from a tap: LU.a (20 um) holds from the coral
  taps alone, whatever the neighbours.  Taps rather than a tap beside each coral cell:
  tapcell runs before placement and the placer works around the taps; room beside each
  placed cell would mean moving cells after placement.  The price is 6.6 % of the core;
- `PDN_TCL` (`flow/pdn.tcl`): the platform's grid plus VDDH: a Metal3 strap over the VDDH
  track of every R0 double-height row (found from the rows and the tap's LEF pin), VDDH in
  the TopMetal1/TopMetal2 straps and in the ring (2 um rings, so that three nets fit the
  platform's 17.5 um margin clear of the Metal3 pins);
- `PWR_NETS_VOLTAGES`: IR drop of VDDH too.

`coral_signoff` (`python -m coral.signoff.block all`; also `coral_checks`, `coral_sta`,
`coral_drc`, `coral_lvs` one by one; reports in `$(REPORTS_DIR)/coral/`):
- **checks** (`flow/checks.tcl`, openroad): route violations; `check_power_grid` on VDD, VSS,
  VDDH; every instance's supply pins on its own net's grid, every rail and VDDH track covered
  (`check_power_grid` alone once called VDDH connected with its strap gone); one supply per
  signal net (a kit gate on a 3.3 V net is an error); how every coral cell was placed; tap
  reach (every tapless cell within LU.a of a coral tap in its row);
- **sta** (`flow/sta.tcl`, OpenSTA): the flow's netlist, SDC and SPEF at typ and slow with
  the kit's and our Liberty; any warning fails; worst setup and hold slack, and the worst
  path register -> up-shifter -> isolation cell -> port, which must exist and run so;
- **drc**: the kit's `run_drc.py --no_density` and our NW.b1 on `6_final.gds`;
- **lvs**: the kit's `run_lvs.py` on `6_final.gds` as the flow wrote it against `write_cdl
  -include_fillers` of `6_final.odb` plus the kit's and our CDL (`views/coral_sg13g2.cdl`).
  The kit deck gets a copy with the coral cells flattened, and the command says so: a coral
  cell is tapless, its wells and substrate join only through its neighbours, so alone it
  extracts extra pins and cannot equal its CDL subckt; flat, each of its devices is compared
  inside the block.  ORFS's own `make lvs` is not set up for this platform.

**The sign-off block** (`block/`, `make block`; CI runs it): a 4-bit counter of kit cells
whose bits go through both up-shifters (two bits each) and `coral_iso_and_lo_x1` to 3.3 V
ports, `iso_hv` on the isolation cells, `en_hv` through `coral_ls_dn_x1` to the enable, run
through ORFS with `block/config.mk`.  Its SDC is the spec's (`../shared/spec/block.yaml`;
`block/spec.py` compares the SDC the flow used).  Last run: 23 cells (14 kit, 9 coral) and 9
taps on hybrid rows, die 102.4 x 102.4 um (core 66.7 x 64.3), 0 route violations, every
grid and power pin clean, DRC 0, NW.b1 0, LVS match; worst setup slack 5.18 ns (typ) / 4.68
ns (slow), the counter -> shifter -> isolation -> port path 6.22 / 4.68 ns; 84 s for flow
and sign-off.  Faults planted on copies of the finished block are caught: the VDDH Metal3
strap of one row removed, a coral cell's VDDH pin on VDD, a kit buffer on a 3.3 V net.

![the sign-off block](docs/block.png)

## The cell table (`coral/cells/table.py`)

The one place a cell is declared: its layout module, kind (`LH` up-shifter, `HL`
down-shifter, `isolation`, `tap`, `fill`, `decap`), signal pins with direction, supply (the
Liberty `related_power_pin`) and role (`enable`: an isolation cell's clamp pin), function (a
Liberty boolean string; `coral/cells/logic.py` derives every timing arc, its sense and the
side-input values under which the output follows it), Verilog model body, the corners it is
characterised at, the faults CI plants on it, whether it belongs to the central set (signed
off first), `below` goals (figures below another cell's on the same bench), and the converter
report's deck its circuit comes from (`deck`: its CDL must name and connect the devices as
that deck does).  Every step
loops over the table or takes one cell: `make cells`, the views (LEF class and pin
directions, Liberty, Verilog), DRC / LVS / NW.b1 / template QA, extraction and simulation,
vectors against Verilog, the report (shifters are compared with the kit's shifter of their
kind), the block (its shifters, isolation cell and tap) and the faults.
`python -m coral.cells [--kind K] [--characterised] [--devices] [--central|--further]` lists
the cells.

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
coral/cells       the cell table; one module per cell (or per drawing: lp and nfb share one), drawn from
                  the PCells and flattened; family.py sizes the report's family by device role
coral/build.py    make cells -> build/gds/<cell>.gds
coral/reference.py the converter report's decks and figures, read from ../shared/reference (python -m coral.reference)
coral/views       LEF (from the layout), Liberty (coral/char: our two-rail ngspice characterisation), Verilog,
                  pictures, the datasheet (docs/datasheet)
coral/signoff     kit DRC, kit LVS, NW.b1, template QA, Magic extraction, Liberty checks, originality, faults
coral/sim         ngspice runner (kit .spiceinit, one thread), the cell bench, the kit references, range corners
flow/             the ORFS include (coral.mk) and its Tcl: taps, VDDH grid, protection, checks, STA
block/            the sign-off block: an ORFS design config that includes flow/coral.mk, its RTL and SDC
coral/cost.py     core-seconds per test and step, and the brief's projection on two cores (make test, make bench)
coral/unmet.py    the "Not built yet" part of UNMET.md from the brief (make unmet); tests/proofs.yaml
                  names the test that proves each use-case row
tests/            pytest, nproc workers, one run folder per worker (build/run/<worker>);
                  stage 1 the central set and the block, stage 2 the further cells (scripts/test.sh)
```

How the sign-off is done, and why:
- **DRC**: the kit's `run_drc.py --no_density` (extra rules on), verdict from the result
  databases.  A tapless cell alone breaks the latch-up rules by design, so every cell is
  checked as placed: tap | cell | tap, and every tapless cell in an abutment array (tap, three
  copies R0/MY/R0, tap) with kit rows above and below.
- **Abutment** (`coral/signoff/abutment.py`): one layout per CI stage holds each of its
  cells between the kit's 84 stdcells (fill, decap, tie and antenna cells included; R0 below,
  MX above) as a chain `C K1 C' K1 C K2 C' ...` (C' the cell MY), so every kit cell shows both
  its edges to both edges of the cell; plus every meeting of two coral cell edges (the cell
  with every coral cell signed off so far, R0 and MY, once per mirror image) as `tap a b`
  groups.  One kit DRC run and our NW.b1 check must find nothing.  The kit deck runs flat on
  it: in deep mode it spends most of its time in the latch-up rules' stepwise growing of each
  of the many neighbourhoods (104 s deep, 52 s flat, same verdict, on one cell's layout).  The
  five cells of the central set take about 145 core-s (29 per cell; one layout per cell used
  to take 100 s each).  Each keep-out cut by one grid step on a copy (faults `keepout_*`, one cell's
  layout each, about 30 s) fails it with the rule that sets the keep-out.
  Kit cells are not grouped into look-alikes: two kit cells only give the same result beside a
  coral cell when they agree within the reach of every rule across the edge, and they seldom
  do: of the 168 kit cell edges, 146 agree on what crosses the edge, but only 24 to 35 groups
  remain within 0.2 um of it and 74 to 81 within 0.5 um (NW.b needs 0.62, NW.b1 1.80).
- **NW.b1**: our own check (`coral/signoff/nwb1.py`): NWells are given their supply by tracing
  ties up through the metals to the labels; two supplies closer than 1.80 um, or a floating
  NWell, fail.
- **LVS**: the kit's `run_lvs.py --run_mode=deep` against `cdl/`; it exits 0 on a mismatch,
  so a pass needs "Netlists match" in the log and the right pins.  The shifter is tapless, so
  its substrate and 1.2 V NWell only get their ties from the taps beside it: LVS runs on the
  flattened tap | cell | tap with the cell's pins, and every device is compared with
  `cdl/<cell>.cdl`.  The tap (no devices: the deck extracts nothing) is checked beside the
  first cell of the table that has devices.  A supply pin that no device of a cell uses (VDDH
  of the down-shifter, VDD of the isolation cell: only the frame's track or rail passes) is
  purged with its net by the kit deck on both sides, so the log says "match" without it; such
  a pin is counted from the cell's own layout instead: its label on a pin shape, on a net that
  carries no other label.  A device on it would still fail the comparison.
- **Extraction + simulation**: Magic C extraction (the tapless bodies tied as the tap ties
  them; an NWell with no device in it, the isolation cell's 1.2 V NWell, to the supply of its
  half), ngspice 45 at typ and slow; a fixed 32-vector sequence (a cell with more inputs first
  walks every input state in Gray order) gives the same samples as the Verilog model in
  Icarus.  Figures are those of the data arc (an isolation cell: A -> X with ISO = 0): delays,
  static current of each supply in every input state, energy per cycle of each supply.
  ngspice chooses its own step under tight tolerances (`coral.sim.ngspice.TRAN_TOLERANCES`:
  reltol 3e-5, chgtol 1e-17, trtol 1), with a waveform corner at every input edge and every
  sample time; the static points and the pulse train run in one ngspice process.  A test
  holds the figures to a fixed 2 ps step within 1 % or 0.5 ps.
- **Voltage ranges** (`coral/sim/ranges.py`, `make ranges`): the Liberty input and output
  ranges are a claim: each shifter, extracted, follows its function at the four corners of
  its input x output range in the kit's tt, ss, ff, sf and fs models at -40 and 125 C, on a
  short sequence (`0 1 0 1 1 1 1 0 0 0 0`: both edges, each level held four periods).  One
  ngspice process runs a process section's eight points in turn (temperature, supplies and
  input levels altered in its `.control` section); each point checks that the supplies, the
  input levels and a thermometer resistor read what the point claims, and two tests hold the
  loop to account (each looped point equals the same point run alone; a false range claim
  planted in a copy of the Liberty fails at exactly its points, by name).
- **Clamp** (`make clamp`): an isolation cell with ISO = 1 and A swept 0..VDDH (DC) keeps X
  below 10 % of VDDH; the VDDH current with A at VDDH/2 is reported.
- **Kit references**: the same bench measures the kit's `sg13g2_LevelUp` (extracted by Magic)
  beside each up-shifter and the kit's `sg13g2_LevelDown` beside each down-shifter.  The
  LevelDown carries the pad's ESD parts (a secondary protection with an rppd resistor that
  Magic extracts as an unknown subcircuit), so its core is benched from the kit CDL without
  them (`coral/sim/kitref.py`: the protection's pad and core sides joined, its substrate
  resistor shorted), i.e. without wiring capacitance.  Footprints: the box of each kit cell's
  own Activ, GatPoly and NWell (LevelUp 95.2 um2, LevelDown core 87.0 um2).
- **Liberty**: characterised on the extracted netlist (every arc of the function: 5 slews x
  5 loads, the other inputs held where the output follows; internal power per rail, leakage
  per input state, level-shifter and isolation-cell attributes); OpenSTA reads it without a
  warning; the committed file must match a fresh characterisation within 1 % or 0.5 ps, and
  one point of every arc re-simulated within 5 % or 2 ps.  One ngspice process runs an arc's
  points in turn (`alter` of the load and the input ramp); ngspice chooses its step
  (reltol 1e-4, trtol 1, chgtol 1e-19, TMAX 50 ps) and each rail's charge is the simulator's
  own (a current-controlled source into a 1 fF capacitor).  The fastest input ramp (0.02 ns)
  still runs on the fixed 2 ps grid the committed tables were made with: on the smallest
  energies (a rail's coupling charge, 1e-17 C) that grid is itself about 1 % off (the first
  step after each input corner), so only the same grid reproduces those entries within 1 %
  (`coral/char/run.py` FIXED_RAMP_STEPS).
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
- ORFS: with our VDDH grid (Metal3 straps to a ring, TopMetal straps), `check_power_grid`
  does report VDDH unconnected when one row's Metal3 strap is gone (PSM-0069); our power-pin
  check catches it too.  The platform's 5 um ring does not fit three nets in its 17.5 um
  margin (PDN-0351); 3 um rings fit but bring the Metal3 straps 0.04 um from a Metal3 pin on
  the die edge (M3.b).  The kit's decap cells (`FILL_CELLS`) beside coral cells pass DRC.
  `tapcell` skips the flipped double-height rows (the tap has SYMMETRY Y only) and puts
  every R0 row on the same checkerboard phase: taps 2 x `-distance` apart in a row.
- The kit LVS deck drops a net that no device touches, with its pin, on both sides (its RF
  MOS mapping purges the extracted netlist, `simplify` the schematic), whatever the options.
- Magic names an NWell with no device in it (`w_n48_350#`, the frame's 1.2 V NWell) and gives
  it only capacitors: left floating, ngspice's operating point is singular.
- ngspice 45 in batch mode (`-b`) runs a netlist's `.tran` / `.dc` by itself; a `.control`
  section that also says `run` runs it all a second time (twice the CPU, measures printed
  twice).  `coral.sim.ngspice` adds a `.control` section that only sets one thread.
- ngspice caps its time step at TSTEP unless TMAX is given (`.tran 2p 20n` never steps more
  than 2 ps): most of a fixed-step transient goes on flat waveforms.
- The kit's DRC deck in its default deep mode spends most of its time on a layout of many
  different neighbourhoods (the abutment layout) in the latch-up rules (LU.a grows every
  NWell tie by 20 um in 0.1 um steps, each a size and a boolean); flat mode halves it.

## Packages

All Python packages named in the stack were served by PyPI and are installed into `.venv`
by `make setup` (`requirements.txt`); `pytest-xdist` is added to run the tests on `nproc`
workers, `pyyaml` to read the block's spec, `matplotlib` to draw the datasheet's waveforms.  Replacements: **klayout-pex** installs only on Python 3.12, so parasitic
extraction uses **Magic 8.3** (C only); **lctime** is not served and **charlib** takes one
supply, so Liberty comes from our own ngspice characterisation (`coral/char`).

**lclayout** (LibreCell's layout generator), tried again in a scratch venv (`pip install
lclayout`, 2026-12-17): version 0.0.18 installs from PyPI as pure Python with its z3 solver and
takes KLayout 0.30.12, but it ships no technology file (its README's example is not in the
package), so one is written by hand.  With KLayout 0.30 every layout run stops in its last
clean-up step (`RuntimeError: There are multiple conversion constructors available to convert
object of type PolygonWithProperties to type Region ... in Region.__iadd__`, a KLayout API
change; the same runs finish with KLayout 0.29).  At the kit's numbers (0.48 um gate pitch,
3.78 um row, kit layers): an inverter places and routes but fails the kit's `run_drc.py` (M1.b,
Cnt.g2, LU.b); a NAND2 does not route (`assert len(closest_terminal) == 1`): a contact between
two gates 0.48 um apart keeps only 0.095 um to each gate, under Cnt.f (0.11 um).  It
knows one supply and one ground (a second supply: `AssertionError: Multiple supply net names`),
one nmos and one pmos row, no ThickGateOx and no `sg13_hv_*` devices (a model name's first
letter picks the polarity).  So the cells are built by our own KLayout PCells
(`coral/primitives`) with klayout.db.

## Cost

Every test records its core-seconds (its CPU time and that of every program it ran:
`tests/conftest.py`, `coral/cost.py`).  `make test` ends with the sum per step, the unit each
step grows by (a cell, a cell-corner, a shifter, a fault plant) and a projection for the whole
brief (29 cells, 98 cell-corners at five corners) on two cores: each step's core-seconds per
unit times the brief's count, over two cores, never less than the longest test.  A projection
over 60 minutes is a row of UNMET.md.  `make bench` runs the costly steps alone (`nproc`
workers) and also prints each step's core-seconds per cell and cell-corner.  Nothing here is a
timed test: the figures are printed, never compared with a limit in a test.

On this machine (8 workers), `.ci/run` on a fresh clone with nine cells (the central set and
the converter family):

| step | unit | tests | core-s | per unit | units now -> brief | brief core-s |
|---|---|---|---|---|---|---|
| voltage ranges | shifter | 43 | 120 | 17.1 | 7 -> 16 | 274 |
| faults | fault | 46 | 294 | 6.4 | 46 -> 145 | 927 |
| all-kit abutment | cell | 2 | 285 | 31.7 | 9 -> 29 | 919 |
| Liberty vs a fresh characterisation | cell-corner | 34 | 170 | 10.6 | 16 -> 98 | 1042 |
| vectors and figures | cell-corner | 19 | 66 | 4.1 | 16 -> 98 | 403 |
| block | fixed | 1 | 176 | 175.5 | 1 -> 1 | 176 |
| the other tests | cell | 71 | 281 | 31.3 | 9 -> 29 | 907 |
| the other tests | fixed | 81 | 9 | 9.1 | 1 -> 1 | 9 |

this run: 1401 core-s in 297 tests
projection for the brief (29 cells, 98 cell-corners at 5 corners) on 2 cores: 4657 core-s, 38.8 min (within the 60 min limit; longest test 176 s)

(With the five cells of the central set alone it was 769 core-s in 187 tests and a projection
of 37.1 min.)

The projection lets the abutment step grow with the cells; the coral meetings row of its
layout grows with their pairs (1,711 meetings for 29 cells, 171 today), so that step will cost
more than projected.

Before and after (fresh clone, 8 workers; "before" as measured for the issue, sums of test
durations, the Liberty check on two threads):

| step | before | after | per unit before -> after |
|---|---|---|---|
| voltage ranges | 1,442 s | 41 core-s | 480 -> 14 core-s per shifter (40 points) |
| faults | 565 s | 215 core-s | a keep-out plant 100 -> 30 core-s |
| all-kit abutment | 490 s | 145 core-s | 100 -> 29 core-s per cell |
| Liberty vs a fresh characterisation | 257 s x 2 threads | 76 core-s | 64 -> 9.5 core-s per cell-corner |
| vectors and figures | 155 s | 26 core-s | 19 -> 3.3 core-s per cell-corner |
| block | 99 s | 119 core-s | |
| the other tests | 180 s | 145 core-s | |
| all | 3,191 s (175 tests) | 769 core-s (187 tests) | `.ci/run` on 2 cores: 33 -> 6.5 min |

## Unmet

`UNMET.md` is the one list of what the library does not hold yet; CI prints it at the end of
every run, and no release (tag, version bump) is cut while it holds a row.  It has two parts:

- **Figures not met** (kept by hand): every figure measured and missed, with its number.  The
  bench's test fails when a goal is missed (against the kit's shifter of its kind, or a `below`
  goal of the cell table) and this part has no row for it.
- **Not built yet** (written by `make unmet`, i.e. `python -m coral.unmet`): a row for every
  cell, use-case row, fault and corner of the brief, `../shared/spec/library.yaml`, that the
  project does not hold yet.  Never edit it by hand: `tests/test_unmet.py` fails when it differs
  from what the command writes (`python -m coral.unmet --check` says how; `--counts` counts).

What counts as built:
- a **cell**: it is in the cell table (CI then signs it off through every step, or fails);
- a **row**: `tests/proofs.yaml` names the pytest node id that proves it and pytest collects
  that test (a node id without parameters stands for all of its parametrisations); a proof
  that names a row id the brief does not know, or a test that is not collected, fails the
  suite;
- a **fault**: the fault registry (`coral/signoff/faults.py`) knows it, the cell table plants
  it on each of the brief's cells for it (`all`: every cell of the table; `with_hv_tie`: every
  cell whose layout, drawn afresh, ties a 3.3 V NWell island; a list: each of those cells, in
  the table), and there the registry names the brief's steps among those that must catch it
  (`steps`: all of them; `any_of`: at least one);
- a **corner**: a Liberty file in `views/` carries the corner's process, VDD, VDDH and
  temperature (read from the file, not its name: the typ file at 27 C is not the brief's typ
  at 25 C) and holds every cell with signal pins the corner is for (`cells: shifters`: the
  shifters).

Cells and faults beyond the brief are welcome and make no row.  Each rule has a case just inside
it and one just past it on copies of the brief, the proofs, the cell table, the fault registry
and the Liberty files (`tests/test_unmet.py`).
