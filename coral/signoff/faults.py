"""Damaged copies of the cells and views, one fault each, so CI can show that every
sign-off step fails when it should.  Each function writes into its own folder and
returns the damaged file; the source files are never touched.

    fault                 caught by
    spacing_cut           kit DRC (Metal1 bus pushed 0.10 um from the VDD rail: M1.b)
    contact_removed       LVS (the only Cont of the P1 gate: net N opens)
    input_swapped         LVS (pin A moved onto the inner node AN)
    inner_node_cut        LVS and simulation (NB cut between the pmos stack and MN1)
    hv_tie_removed        LVS (the shifter's only 3.3 V NWell tie contact)
    tap_hv_tie_removed    NW.b1 (the tap's 3.3 V NWell is left floating)
    nwell_gap             NW.b1 (3.3 V NWell 0.33 um above the 1.2 V NWell, which the kit deck may miss)
    vddh_on_rail          template QA (the VDDH Metal3 strap moved onto the middle rail)
    lef_pin_moved         LEF check (pin A moved 1 um off its shape)
    liberty_delay_halved  Liberty check (one cell_rise entry halved)
"""
import re
import shutil
from pathlib import Path

import klayout.db as db

from coral.tech import LAYERS, TEMPLATE as T, to_dbu, rule

SHIFTER = "coral_ls_up_xc_x1"
TAP = "coral_tap_dh"


class FaultError(RuntimeError):
    """The fault could not be planted (the cell changed shape): fix the fault, not the check."""


def _load(gds_dir: Path, cell: str):
    ly = db.Layout()
    ly.read(str(Path(gds_dir) / f"{cell}.gds"))
    return ly, ly.cell(cell)


def _save(ly, cell, gds_dir: Path, out_dir: Path) -> Path:
    """Write the damaged cell into out_dir beside clean copies of the other cells."""
    out_dir.mkdir(parents=True, exist_ok=True)
    for other in Path(gds_dir).glob("*.gds"):
        if other.stem != cell.name:
            shutil.copy(other, out_dir / other.name)
    path = out_dir / f"{cell.name}.gds"
    ly.write(str(path))
    return path


def _layer(ly, name):
    return ly.layer(*LAYERS[name])


def _box(x0, y0, x1, y1):
    return db.Box(to_dbu(x0), to_dbu(y0), to_dbu(x1), to_dbu(y1))


def _cut(cell, layer_name, box):
    """Remove `box` from every shape of a layer (shapes are merged polygons)."""
    li = _layer(cell.layout(), layer_name)
    region = db.Region(cell.shapes(li))
    if (region & db.Region(box)).is_empty():
        raise FaultError(f"{cell.name}: nothing on {layer_name} at {box} to cut")
    cell.shapes(li).clear()
    cell.shapes(li).insert(region - db.Region(box))


def spacing_cut(gds_dir, out_dir):
    ly, c = _load(gds_dir, SHIFTER)
    rail_top = T.row_h + T.rail_w / 2
    bus_y0 = rail_top + rule("M1.e")
    m1 = db.Region(c.shapes(_layer(ly, "Metal1")))
    if (m1 & db.Region(_box(0.5, bus_y0, 2.0, bus_y0 + 0.01))).is_empty():
        raise FaultError("no VSS bus above the VDD rail to push down")
    c.shapes(_layer(ly, "Metal1")).insert(_box(0.5, rail_top + 0.10, 2.0, bus_y0 + 0.01))
    return _save(ly, c, gds_dir, out_dir)


def contact_removed(gds_dir, out_dir):
    ly, c = _load(gds_dir, SHIFTER)
    between = _box(0, T.hv_n_y1, c.bbox().width() * ly.dbu, T.hv_p_y0)
    poly = db.Region(c.shapes(_layer(ly, "GatPoly")))
    conts = [s for s in c.shapes(_layer(ly, "Cont")).each()
             if between.contains(s.bbox().center()) and not (poly & db.Region(s.bbox())).is_empty()]
    if len(conts) != 1:
        raise FaultError(f"expected the single P1 gate contact between the bands, found {len(conts)}")
    c.shapes(_layer(ly, "Cont")).erase(conts[0])
    return _save(ly, c, gds_dir, out_dir)


def _move_label(cell, metal, text, to_xy):
    li = _layer(cell.layout(), f"{metal}.text")
    hits = [s for s in cell.shapes(li).each() if s.is_text() and s.text_string == text]
    if len(hits) != 1:
        raise FaultError(f"expected one {text!r} label on {metal}, found {len(hits)}")
    t = hits[0].text
    t.trans = db.Trans(to_dbu(to_xy[0]), to_dbu(to_xy[1]))
    hits[0].text = t


def input_swapped(gds_dir, out_dir):
    """Pin A lands on AN (the inverter output, left of the inverter in the channel)."""
    ly, c = _load(gds_dir, SHIFTER)
    m1 = db.Region(c.shapes(_layer(ly, "Metal1")))
    spot = _box(1.2, 1.6, 1.21, 1.61)
    if (m1 & db.Region(spot)).is_empty():
        raise FaultError("no AN Metal1 at (1.2, 1.6)")
    _move_label(c, "Metal1", "A", (1.2, 1.6))
    return _save(ly, c, gds_dir, out_dir)


def inner_node_cut(gds_dir, out_dir):
    """Cut NB's Metal1 between the pmos stack's drain and MN1's drain (right margin)."""
    ly, c = _load(gds_dir, SHIFTER)
    w = c.bbox().width() * ly.dbu - 2 * T.nw_edge_overhang
    x = w - T.nw_hv_inset + 0.1          # past the 3.3 V NWell, before MN1's drain strap
    _cut(c, "Metal1", _box(x, T.hv_p_y0 - 0.1, x + 0.2, T.hv_p_y1))
    return _save(ly, c, gds_dir, out_dir)


def _remove_hv_tie_contacts(ly, c):
    nw = db.Region(c.shapes(_layer(ly, "NWell"))) & db.Region(_box(-1, T.nw_hv_y0, 100, T.nw_hv_y1))
    tie = (db.Region(c.shapes(_layer(ly, "Activ"))) & nw) - db.Region(c.shapes(_layer(ly, "pSD")))
    conts = [s for s in c.shapes(_layer(ly, "Cont")).each() if not (tie & db.Region(s.bbox())).is_empty()]
    if not conts:
        raise FaultError(f"{c.name}: no 3.3 V NWell tie contact found")
    for s in conts:
        c.shapes(_layer(ly, "Cont")).erase(s)


def hv_tie_removed(gds_dir, out_dir):
    ly, c = _load(gds_dir, SHIFTER)
    _remove_hv_tie_contacts(ly, c)
    return _save(ly, c, gds_dir, out_dir)


def tap_hv_tie_removed(gds_dir, out_dir):
    ly, c = _load(gds_dir, TAP)
    _remove_hv_tie_contacts(ly, c)
    return _save(ly, c, gds_dir, out_dir)


def nwell_gap(gds_dir, out_dir, gap=0.33):
    ly, c = _load(gds_dir, SHIFTER)
    nw = db.Region(c.shapes(_layer(ly, "NWell"))) & db.Region(_box(-1, T.nw_hv_y0, 100, T.nw_hv_y1))
    if nw.is_empty():
        raise FaultError("no 3.3 V NWell island")
    b = nw.bbox()
    c.shapes(_layer(ly, "NWell")).insert(db.Box(b.left, to_dbu(T.nw_lv_y1 + gap), b.right, b.bottom))
    return _save(ly, c, gds_dir, out_dir)


def vddh_on_rail(gds_dir, out_dir):
    ly, c = _load(gds_dir, SHIFTER)
    shift = db.Trans(0, to_dbu(T.row_h - T.vddh_y))
    for name in ("Metal3", "Metal3.pin", "Metal3.text"):
        c.shapes(_layer(ly, name)).transform(shift)
    return _save(ly, c, gds_dir, out_dir)


def lef_pin_moved(lef: Path, out_dir, macro=SHIFTER, pin="A", dx=1.0):
    """Shift the first RECT of `pin` in `macro` by dx um."""
    text = Path(lef).read_text()
    m = re.search(rf"MACRO {macro}\b.*?PIN {pin}\b.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text, re.S)
    if not m:
        raise FaultError(f"no RECT of pin {pin} in macro {macro} in {lef}")
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f"RECT {x0 + dx:g} {y0:g} {x1 + dx:g} {y1:g} ;"
    out = Path(out_dir) / Path(lef).name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:m.start(1) - 5] + moved + text[m.end():])
    return out


def liberty_delay_halved(lib: Path, out_dir, cell=SHIFTER, table="cell_rise", i=1, j=1):
    from coral.signoff.libcheck import halve_table_value
    out = Path(out_dir) / Path(lib).name
    out.parent.mkdir(parents=True, exist_ok=True)
    halve_table_value(Path(lib), out, cell, table, i, j)
    return out
