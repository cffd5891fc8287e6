"""Write the coral Liberty libraries (one per corner) from coral.char results.

Every cell of the cell table (coral.cells) is written, in name order: a cell characterised at
the library's corner with its tables, every other cell physical only (area, pg_pins).
Units in the header: ns, pF, V, uA, kohm, pW leakage; internal power tables hold energy per
transition in pJ (V x pF).  Internal energy excludes the load's C*V^2 on an output rise
(the tool adds it as switching power) and the static leakage over the window, and is given
per rail (`related_pg_pin`) because both VDD and VDDH draw current on each arc.
The written file is re-read with liberty-parser; OpenSTA is checked by coral.signoff.libcheck.

CLI: python -m coral.views.liberty --corner typ --netlist CELL=SPICE [--netlist ...] --run-dir D
     [--char CELL=FILE.json ...] [--width CELL=um ...] [--gds-dir build/gds] [--out FILE]
"""
import argparse
from pathlib import Path

from coral import cells, tech
from coral.cells.table import PG_TYPES
from coral.char.result import DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT, TIMING_TABLES, CellChar
from coral.sim import ngspice

PR_BOUNDARY = tech.LAYERS["prBoundary"]


class LibertyError(RuntimeError):
    pass


def library_name(corner):
    return f"{tech.LIB_NAME}_{ngspice.CORNERS[corner].name}"


def library_path(corner, views_dir="views"):
    return Path(views_dir) / f"{library_name(corner)}.lib"


def cell_size(cell, gds_dir="build/gds"):
    """(width, height) in um of the prBoundary (189/4) of build/gds/<cell>.gds, top cell = cell."""
    import gdstk
    path = Path(gds_dir) / f"{cell}.gds"
    if not path.is_file():
        raise LibertyError(f"no layout {path} for {cell}: run `make cells` or give --width {cell}=UM")
    lib = gdstk.read_gds(str(path))
    tops = {c.name: c for c in lib.cells}
    if cell not in tops:
        raise LibertyError(f"{path} has no cell {cell} (cells: {', '.join(sorted(tops))})")
    boxes = [p.bounding_box() for p in tops[cell].get_polygons(layer=PR_BOUNDARY[0], datatype=PR_BOUNDARY[1],
                                                                  depth=0)]
    if len(boxes) != 1:
        raise LibertyError(f"{path}: {cell} has {len(boxes)} prBoundary {PR_BOUNDARY} shapes, need exactly 1")
    (x0, y0), (x1, y1) = boxes[0]
    return round(x1 - x0, 4), round(y1 - y0, 4)


def cell_area(cell, gds_dir="build/gds", width=None):
    """Area in um2: from the layout's prBoundary, or width x template height when given."""
    if width is not None:
        site = tech.TEMPLATE.site_w
        if width <= 0 or abs(width / site - round(width / site)) > 1e-6:
            raise LibertyError(f"width {width} um of {cell} is not a positive multiple of the {site} um site")
        return round(width * tech.TEMPLATE.height, 4)
    w, h = cell_size(cell, gds_dir)
    if abs(h - tech.TEMPLATE.height) > 1e-6:
        raise LibertyError(f"{cell}: prBoundary height {h} um, template height {tech.TEMPLATE.height} um")
    return round(w * h, 4)


# --- text ------------------------------------------------------------------------------

def _num(x):
    return f"{x:.6g}"


def _index(values):
    return '"' + ", ".join(_num(v) for v in values) + '"'


def _table(lines, ind, group, template, slews, loads, rows):
    lines.append(f"{ind}{group} ({template}) {{")
    lines.append(f"{ind}  index_1 ({_index(slews)});")
    lines.append(f"{ind}  index_2 ({_index(loads)});")
    lines.append(f"{ind}  values ( \\")
    for k, row in enumerate(rows):
        tail = ", \\" if k < len(rows) - 1 else " \\"
        lines.append(f"{ind}    {_index(row)}{tail}")
    lines.append(f"{ind}  );")
    lines.append(f"{ind}}}")


def _templates(chars):
    """One delay and one power template per distinct index size."""
    sizes = sorted({(len(c.slews), len(c.loads)) for c in chars})
    lines = []
    for n1, n2 in sizes:
        for kind in ("lu_table_template", "power_lut_template"):
            name = f"{'delay' if kind == 'lu_table_template' else 'energy'}_{n1}x{n2}"
            # power tables want input_transition_time (OpenSTA: "unsupported table axes")
            var1 = "input_net_transition" if kind == "lu_table_template" else "input_transition_time"
            lines += [f"  {kind} ({name}) {{",
                      f"    variable_1 : {var1};",
                      "    variable_2 : total_output_net_capacitance;",
                      f"    index_1 ({_index(range(1, n1 + 1))});",
                      f"    index_2 ({_index(range(1, n2 + 1))});",
                      "  }"]
    return lines


def _pg_pins(lines, pins):
    for pin in pins:
        lines += [f"    pg_pin ({pin}) {{",
                  f"      voltage_name : {pin};",
                  f"      pg_type : {PG_TYPES[pin]};",
                  "    }"]


def _characterised_cell(spec: cells.Cell, char: CellChar, area):
    """A cell with its tables: every input pin, the output with one timing group and one
    internal_power group per rail for each arc (coral.char measures one output)."""
    if not spec.inputs or len(spec.outputs) != 1:
        raise LibertyError(f"{spec.name}: Liberty tables are written for inputs and one output, "
                           f"the table gives pins {[p.name for p in spec.pins]}")
    size = f"{len(char.slews)}x{len(char.loads)}"
    lines = [f"  cell ({spec.name}) {{",
             f"    area : {_num(area)};"]
    if spec.is_shifter:
        lines += ["    is_level_shifter : true;",
                  f"    level_shifter_type : {spec.kind};",
                  f"    input_voltage_range ({_num(spec.in_range[0])}, {_num(spec.in_range[1])});",
                  f"    output_voltage_range ({_num(spec.out_range[0])}, {_num(spec.out_range[1])});"]
    if spec.is_isolation:
        lines.append("    is_isolation_cell : true;")
    lines.append(f"    cell_leakage_power : {_num(char.cell_leakage())};")
    _pg_pins(lines, spec.pg_pins)
    for when, per_rail in char.leakage.items():
        for rail, value in per_rail.items():
            lines += ["    leakage_power () {",
                      f"      when : \"{when}\";",
                      f"      related_pg_pin : {rail};",
                      f"      value : {_num(value)};",
                      "    }"]
    for pin in spec.inputs:
        cap = char.capacitance[pin.name]
        role = []
        if spec.is_shifter:
            role = ["      level_shifter_data_pin : true;", f"      input_signal_level : {pin.supply};"]
        elif spec.is_isolation:
            role = [f"      isolation_cell_{'enable' if pin.role == 'enable' else 'data'}_pin : true;"]
        lines += [f"    pin ({pin.name}) {{",
                  "      direction : input;",
                  f"      related_power_pin : {pin.supply};",
                  f"      related_ground_pin : {spec.ground};",
                  *role,
                  f"      capacitance : {_num(char.pin_capacitance(pin.name))};",
                  f"      rise_capacitance : {_num(cap['rise'])};",
                  f"      fall_capacitance : {_num(cap['fall'])};",
                  f"      max_transition : {_num(max(char.slews))};",
                  "    }"]
    out = spec.outputs[0]
    # the output is unknown when a supply its path draws from is off or its ground is not 0
    down = " + ".join([f"!{r}" for r in spec.power_pins] + [spec.ground])
    lines += [f"    pin ({out.name}) {{",
              "      direction : output;",
              f"      function : \"{dict(spec.function)[out.name]}\";",
              f"      related_power_pin : {out.supply};",
              f"      related_ground_pin : {spec.ground};",
              f"      power_down_function : \"{down}\";",
              f"      max_capacitance : {_num(max(char.loads))};"]
    for arc in char.arcs:
        lines += ["      timing () {",
                  f"        related_pin : \"{arc.pin}\";",
                  f"        timing_sense : {arc.sense};",
                  "        timing_type : combinational;"]
        for name in TIMING_TABLES:
            _table(lines, "        ", name, f"delay_{size}", char.slews, char.loads, arc.tables[name])
        lines.append("      }")
    for arc in char.arcs:
        for rail in spec.power_pins:
            lines += ["      internal_power () {",
                      f"        related_pin : \"{arc.pin}\";",
                      f"        related_pg_pin : {rail};"]
            for group in ("rise_power", "fall_power"):
                _table(lines, "        ", group, f"energy_{size}", char.slews, char.loads, arc.power[group][rail])
            lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def _physical_cell(spec: cells.Cell, area):
    lines = [f"  cell ({spec.name}) {{",
             f"    area : {_num(area)};",
             "    dont_touch : true;",
             "    dont_use : true;",
             "    cell_leakage_power : 0;"]
    _pg_pins(lines, spec.pg_pins)
    lines.append("  }")
    return lines


def liberty_text(corner, chars, areas):
    """The whole library: `chars` holds a CellChar per cell characterised at `corner`,
    `areas` maps every cell to write to um2 (written in name order, each as its table entry
    says: with tables when characterised at `corner`, else physical only)."""
    crn = ngspice.CORNERS[corner]
    for c in chars:
        if c.corner != corner:
            raise LibertyError(f"{c.cell} was characterised at {c.corner}, library corner is {corner}")
    by_cell = {c.cell: c for c in chars}
    name = library_name(corner)
    process = crn.mos.replace("mos_", "")
    netlists = ", ".join(sorted({c.netlist for c in chars}))
    lines = [f"/* {name}: coral level shifters for IHP SG13G2, {process} {crn.temp:g} C, "
             f"VDD {crn.vdd:g} V, VDDH {crn.vddh:g} V.",
             f"   Generated by coral.views.liberty from ngspice characterisation of {netlists}; do not edit.",
             "   Internal power tables: energy per transition in pJ, per rail (related_pg_pin). */",
             f"library ({name}) {{",
             "  delay_model : table_lookup;",
             "  time_unit : \"1ns\";",
             "  voltage_unit : \"1V\";",
             "  current_unit : \"1uA\";",
             "  pulling_resistance_unit : \"1kohm\";",
             "  leakage_power_unit : \"1pW\";",
             "  capacitive_load_unit (1, pf);",
             f"  input_threshold_pct_rise : {_num(DELAY_PCT)};",
             f"  input_threshold_pct_fall : {_num(DELAY_PCT)};",
             f"  output_threshold_pct_rise : {_num(DELAY_PCT)};",
             f"  output_threshold_pct_fall : {_num(DELAY_PCT)};",
             f"  slew_lower_threshold_pct_rise : {_num(SLEW_LOW_PCT)};",
             f"  slew_lower_threshold_pct_fall : {_num(SLEW_LOW_PCT)};",
             f"  slew_upper_threshold_pct_rise : {_num(SLEW_HIGH_PCT)};",
             f"  slew_upper_threshold_pct_fall : {_num(SLEW_HIGH_PCT)};",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;",
             f"  nom_temperature : {_num(crn.temp)};",
             f"  nom_voltage : {_num(crn.vdd)};",
             f"  voltage_map (VDD, {_num(crn.vdd)});",
             f"  voltage_map (VDDH, {_num(crn.vddh)});",
             "  voltage_map (VSS, 0);",
             f"  operating_conditions ({crn.name}) {{",
             "    process : 1;",
             f"    process_label : \"{process}\";",
             f"    temperature : {_num(crn.temp)};",
             f"    voltage : {_num(crn.vdd)};",
             "  }",
             f"  default_operating_conditions : {crn.name};"]
    lines += _templates(chars)
    for cell in sorted(areas):
        spec = cells.get(cell)
        if corner in spec.corners:
            if cell not in by_cell:
                raise LibertyError(f"no characterisation of {cell} at {corner}")
            lines += _characterised_cell(spec, by_cell[cell], areas[cell])
        else:
            lines += _physical_cell(spec, areas[cell])
    extra = sorted(set(by_cell) - set(areas))
    if extra:
        raise LibertyError(f"characterisations of {extra} given, but no area (cell not written)")
    lines.append("}")
    return "\n".join(lines) + "\n"


def reread(path):
    """Parse with liberty-parser; a clear error naming the file when it does not parse."""
    from liberty.parser import parse_liberty
    try:
        return parse_liberty(Path(path).read_text())
    except Exception as exc:   # the parser raises several types
        raise LibertyError(f"{path} does not re-read with liberty-parser: {exc}") from exc


def write_liberty(path, corner, chars, areas):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty_text(corner, chars, areas))
    lib = reread(path)
    written = {g.args[0] for g in lib.get_groups("cell")}
    if written != set(areas):
        raise LibertyError(f"{path}: re-read cells {sorted(written)}, wrote {sorted(areas)}")
    return path


def build(corner, netlists, run_dir, out=None, char_jsons=None, widths=None, gds_dir="build/gds",
          workers=None, only=None):
    """Write the corner's library: every cell of the table (or the cells in `only`), each
    cell characterised at `corner` simulated on its netlist (`netlists`: cell -> CDL/SPICE)
    or loaded from `char_jsons` (cell -> coral.char JSON).  Returns the written path."""
    from coral.char.run import characterise
    netlists, char_jsons, widths = dict(netlists or {}), dict(char_jsons or {}), widths or {}
    names = cells.names() if only is None else [cells.get(n).name for n in only]
    given = sorted(set(netlists) | set(char_jsons))
    for cell in given:
        if corner not in cells.get(cell).corners:
            raise LibertyError(f"{cell} is not characterised at {corner} in the cell table; cells that are: "
                               f"{', '.join(cells.characterised(corner)) or 'none'}")
    chars = []
    for cell in (n for n in names if corner in cells.get(n).corners):
        if cell in char_jsons:
            chars.append(CellChar.load(char_jsons[cell]))
        elif cell in netlists:
            char = characterise(cell, netlists[cell], corner, Path(run_dir) / cell, workers=workers)
            char.save(Path(run_dir) / f"{cell}_{corner}.json")
            chars.append(char)
        else:
            raise LibertyError(f"{cell} is characterised at {corner}: give --netlist {cell}=FILE "
                               f"(or --char {cell}=FILE.json)")
    areas = {cell: cell_area(cell, gds_dir, widths.get(cell)) for cell in names}
    return write_liberty(out or library_path(corner), corner, chars, areas)


def _cell_value(text, what):
    cell, _, value = text.partition("=")
    try:
        cells.get(cell)
    except KeyError as err:
        raise argparse.ArgumentTypeError(err.args[0]) from None
    if not value:
        raise argparse.ArgumentTypeError(f"want CELL={what}, got {text!r}")
    return cell, value


def _width_arg(text):
    cell, um = _cell_value(text, "UM")
    try:
        return cell, float(um)
    except ValueError:
        raise argparse.ArgumentTypeError(f"width {um!r} of {cell} is not a number") from None


def _file_arg(text):
    return _cell_value(text, "FILE")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m coral.views.liberty", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corner", required=True, choices=sorted(ngspice.CORNERS))
    ap.add_argument("--netlist", action="append", type=_file_arg, default=[],
                    help="CELL=FILE: CDL/SPICE of a cell characterised at this corner")
    ap.add_argument("--char", action="append", type=_file_arg, default=[],
                    help="CELL=FILE.json: reuse a coral.char result instead of simulating")
    ap.add_argument("--run-dir", default="run/char")
    ap.add_argument("--out", help="default views/<library>.lib")
    ap.add_argument("--width", action="append", type=_width_arg, default=[],
                    help="CELL=UM: cell width when build/gds/CELL.gds is not there yet")
    ap.add_argument("--gds-dir", default="build/gds")
    ap.add_argument("--workers", type=int)
    args = ap.parse_args(argv)
    path = build(args.corner, dict(args.netlist), args.run_dir, args.out, dict(args.char), dict(args.width),
                 args.gds_dir, args.workers)
    print(f"[liberty] wrote {path}")
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
