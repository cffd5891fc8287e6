"""Merge the routed block's DEF with the cells' GDS into one GDS (KLayout).

The DEF gives placement, routing, the power grid and the top pins; every placed macro is
taken from the GDS libraries (kit stdcells, coral cells), never from its LEF abstract.
Layers follow the ORFS platform's sg13g2.map: shapes on <metal>/0, pins also on <metal>/2,
pin names as text on <metal>/25, the layout the kit's DRC and LVS decks read.

    python -m block.merge_gds --def X.def --lef T.lef --lef C.lef --gds A.gds --gds B.gds \
        --map sg13g2.map --top counter_ls --out final.gds

Exit code 1 (and a message) when a macro has no GDS cell, a cell is left empty, or a top
pin has no label.
"""
import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

PIN_DATATYPE = 2     # <metal>/2: pin shapes (sg13g2.map, and the kit's own cells)
LABEL_DATATYPE = 25  # <metal>/25: pin names, what the kit's LVS reads
DRAWING_DATATYPE = 0


def merge(def_path, lefs, gds_files, map_file, top, out):
    """Write `out`; return a list of problems (empty: a complete layout)."""
    problems = []
    libraries = []
    for path in gds_files:
        lib = db.Layout()
        lib.read(path)
        libraries.append(lib)
    cells_in_gds = {c.name for lib in libraries for c in lib.each_cell()}

    opts = db.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.map_file = map_file
    cfg.lef_files = [str(Path(p).resolve()) for p in lefs]   # relative ones resolve against the DEF
    cfg.read_lef_with_def = False
    cfg.macro_layouts = libraries
    cfg.macro_resolution_mode = 2          # always the GDS cell, never the LEF abstract
    cfg.produce_cell_outlines = False
    cfg.produce_placement_blockages = False
    cfg.produce_regions = False
    cfg.dbu = 0.001
    layout = db.Layout()
    layout.read(def_path, opts)

    top_cell = layout.cell(top)
    if top_cell is None:
        return [f"DEF has no design {top!r}"]
    used = {layout.cell(i).name for i in top_cell.called_cells()}
    for ci in top_cell.called_cells():
        cell = layout.cell(ci)
        if cell.is_empty():
            problems.append(f"cell {cell.name} is empty (no GDS for it?)")
    macros = {n for n in used if not n.startswith("VIA") and "_VIA" not in n}
    missing = sorted(n for n in macros if n not in cells_in_gds and layout.cell(n).child_cells() == 0
                     and layout.cell(n).is_empty())
    problems += [f"macro {n} not found in the GDS files" for n in missing]

    problems += _check_top_labels(layout, top_cell, def_pin_names(def_path))
    # keep the top's tree only
    out_layout = db.Layout()
    out_layout.dbu = layout.dbu
    out_top = out_layout.create_cell(top)
    out_top.copy_tree(top_cell)
    out_layout.write(out)
    return problems


def def_pin_names(def_path):
    """Names of the design's pins (DEF PINS section)."""
    text = Path(def_path).read_text()
    m = re.search(r"^PINS \d+ ;(.*?)^END PINS", text, re.S | re.M)
    return set(re.findall(r"^\s*-\s+(\S+)\s+\+\s+NET", m.group(1), re.M)) if m else set()


def _check_top_labels(layout, top_cell, pin_names):
    """Every DEF pin has a name label (<metal>/25) on a pin shape (<metal>/2) of its layer,
    and no label names something that is not a pin.  One label per net is what LVS needs:
    KLayout labels one shape of a pin with several shapes (the TopMetal1 supply straps)."""
    problems = []
    labelled = set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if info.datatype != LABEL_DATATYPE:
            continue
        pin_layer = layout.find_layer(info.layer, PIN_DATATYPE)
        pins = [] if pin_layer is None else [s.bbox() for s in top_cell.shapes(pin_layer).each()]
        for shape in top_cell.shapes(li).each():
            if not shape.is_text():
                continue
            name, where = shape.text_string, shape.text_pos
            if not any(box.contains(where) for box in pins):
                problems.append(f"label {name!r} at {where} on {info.layer}/{LABEL_DATATYPE} is on no pin shape")
            labelled.add(name)
    for name in sorted(pin_names - labelled):
        problems.append(f"pin {name!r} has no label")
    for name in sorted(labelled - pin_names):
        problems.append(f"label {name!r} is not a pin of the design")
    if not pin_names:
        problems.append("the DEF has no pins")
    return problems


def flatten_cells(gds_in, gds_out, top, prefixes=("coral_",)):
    """A copy of `gds_in` with every instance of a cell named prefix* flattened into `top`.

    For LVS: a tapless coral cell's wells, substrate and its two VSS rails join only through
    its neighbours, so hierarchically its extracted subcircuit has extra (body, rail) pins and
    cannot equal its CDL subckt.  Flattened, its devices are compared one by one inside the
    block (the kit deck flattens the schematic subckt that has no layout cell left), the same
    way coral.signoff.lvs checks a cell in context.  The flattened cells' own labels are
    dropped: at the top they would name nets and make ports.  Returns the flattened names."""
    layout = db.Layout()
    layout.read(str(gds_in))
    top_cell = layout.cell(top)
    if top_cell is None:
        raise ValueError(f"{gds_in} has no cell {top!r}")
    names = sorted({layout.cell(i).name for i in top_cell.called_cells()
                    if layout.cell(i).name.startswith(tuple(prefixes))})
    # their pin labels would become top-level labels (and ports) once flat: drop them
    for name in names:
        cell = layout.cell(name)
        for li in layout.layer_indexes():
            texts = [sh for sh in cell.shapes(li).each() if sh.is_text()]
            for sh in texts:
                cell.shapes(li).erase(sh)
    for inst in list(top_cell.each_inst()):
        if inst.cell.name.startswith(tuple(prefixes)):
            inst.flatten()
    layout.cleanup()
    layout.write(str(gds_out))
    return names


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--def", dest="def_path", required=True)
    ap.add_argument("--lef", action="append", required=True, help="tech LEF first, then cell LEFs")
    ap.add_argument("--gds", action="append", required=True)
    ap.add_argument("--map", required=True, help="EDI layer map (ORFS platform sg13g2.map)")
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True)
    a = ap.parse_args(argv)
    problems = merge(a.def_path, a.lef, a.gds, a.map, a.top, a.out)
    for p in problems:
        print(f"[merge_gds] ERROR: {p}")
    print(f"[merge_gds] wrote {a.out}" + (f" with {len(problems)} problems" if problems else ""))
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
