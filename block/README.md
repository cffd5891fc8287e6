# block/: the sign-off block (issue 2, step 7)

A 4-bit counter of kit stdcells at 1.2 V (`clk`, `rst_n`) whose four bits leave the block at
3.3 V (`q_hv0..3`) through one `coral_ls_up_xc_x1` each, with `coral_tap_dh` cells beside the
shifters; placed, routed, filled, merged and signed off.  The coral cells come from the cell
table (`coral/cells/table.py`): the up-shifters (kind `LH`) take the four bits in turn, and
the table's tap stands between them; `run.py`, `flow.tcl` and the RTL template name no cell.

    .venv/bin/python -m block.run            # from the repository root; `make block`

Output in `build/block/`: `final.gds`, `counter_ls_rtl.v`, `counter_ls.{def,odb,v,cdl}`, `counter_ls_pg.v`,
`counter_ls_lvs.cdl`, logs, `drc/`, `lvs/`, and `block_report.json` (the figures).
Exit code 1 on any miss, with the reason.  `--no-signoff` stops after `final.gds`;
`--views/--gds-dir/--cdl-dir` point at other coral views.

| file | job |
|---|---|
| `counter_ls.v.in`, `counter_ls.sdc` | RTL template (`run.py` writes `counter_ls_rtl.v` with the shifter instances) and the 100 MHz clock |
| `synth.ys.tcl` | Yosys against the kit's typ Liberty; coral cells are black boxes from our Liberty |
| `flow.tcl` | plain `openroad` script: floorplan, band, power grid, place, route, fill, checks, outputs |
| `checks.tcl` | route-violation count; every instance's supply pins, logically and geometrically |
| `merge_gds.py` | DEF + kit and coral GDS -> `final.gds` (KLayout), pin labels checked |
| `run.py` | the driver; DRC / NW.b1 / LVS through `coral.signoff` |

## Floorplan
Bottom to top: four kit rows (R0, MX, R0, MX), then one double-height band
`tap | ls0 | tap | ls1 | tap | ls2 | tap | ls3 | tap` on an R0 `coral_dh_site` row (VSS at the
bottom and top, VDD in the middle, VDDH on the Metal3 track at 6.72).  The core is exactly as
wide as the band, so the band is packed and needs no double-height filler.  Outputs leave on
Metal2 at the top edge above each X pin; `clk`, `rst_n` on Metal3 at the left edge.

## Power grid and the pdngen trap
`initialize_floorplan -additional_sites coral_dh_site` makes hybrid rows.  With a
double-height row present pdngen draws VDD on the VSS rails (KIT-NOTES); seen here too when
the band had only its double-height row during `pdngen`.  So `pdngen` runs with the two kit
rows under the band (R0 + MX give VSS / VDD / VSS exactly where the band needs them), and the
band gets its double-height row back afterwards.
- Metal1 follow-pins for VDD and VSS; a Metal3 VDDH strap (0.40) over the cells' VDDH track,
  widened after pdngen to the band's full width (pdngen trims a strap to its outer vias);
- TopMetal1 straps (1.80): VDDH over taps 0 and 4, VDD over taps 1 and 3, VSS over tap 2.
  Centred on taps, their via stacks enter the band only inside taps, never inside a shifter.
  They carry the block's supply pins.
- Checks (each fails the run): `check_power_grid -net` VDD, VSS, VDDH; every instance's
  supply pins on the net of their name, no supply pin shape over a grid shape of another net,
  every rail covered by its own net's grid (this check catches the pdngen trap, which the
  router and `check_placement` do not).

## Sign-off
- DRC: kit `run_drc.py --no_density` on `final.gds` (`coral.signoff.drc`); NW.b1:
  `coral.signoff.nwb1` on `final.gds`.
- LVS: kit `run_lvs.py --run_mode=deep` (`coral.signoff.lvs`: log says match *and* the top
  pins are right) against `counter_ls_lvs.cdl` = kit stdcell CDL + `cdl/coral_*.cdl` +
  `write_cdl -include_fillers`.  The layout is `final_lvs.gds`: `final.gds` with the coral
  cells flattened and their own labels dropped.  Hierarchically a tapless shifter extracts
  with extra pins (its NWell, substrate and its two VSS rails join only through the taps), so
  its subcircuit cannot equal its CDL subckt; flat, every shifter device is compared inside
  the block (the kit deck flattens the schematic subckt that has no layout cell left), as
  `coral.signoff.lvs` does for a cell in context.  Kit cells stay hierarchical and match.
- `merge_gds.py` fails on a macro without GDS, and on a pin without label or a label off pin.

## Notes
- Fill cells only (`sg13g2_fill_*`): the kit's decap cells break M1.b.
- `OMP_WAIT_POLICY=PASSIVE`: on a loaded machine, 8 spinning OpenMP threads made global
  placement of this block take 47 s instead of 0.1 s.
- Fixed seed (42) for the detailed router; threads = the cores this process may use.
