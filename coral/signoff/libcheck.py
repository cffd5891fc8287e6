"""Liberty sign-off (issue 2, steps 4 and 5); every check returns a list of problems, empty = pass.

- sta_problems(lib): OpenSTA reads the library *and uses it* (links a design holding every
  cell with signal pins, reports timing and power) without a Warning/Error/Critical line.
  Reading alone is not enough: a power table on the wrong axis reads clean and only fails
  in report_power.
- compare_liberty(committed, fresh): every figure of every table (and every other number)
  within 1 % or, for time figures, 0.5 ps, whichever is larger; every other attribute equal.
  fresh_compare(committed, cell, netlist, corner) characterises one cell afresh and compares
  the library with that cell's group only (the other cells have their own checks).
- resim_arc(lib, cell, netlist, corner, pin=): one slew/load point of the timing tables of the
  arc from `pin` re-simulated on `netlist` (e.g. the extracted one) lies within 5 % or 2 ps
  (the larger).
Cells are entries of the cell table (coral.cells): there is no default cell.

CLI:  python -m coral.signoff.libcheck sta LIB
      python -m coral.signoff.libcheck compare COMMITTED FRESH
      python -m coral.signoff.libcheck fresh COMMITTED --cell C --netlist N --corner typ --run-dir D [--width CELL=UM]
      python -m coral.signoff.libcheck resim LIB --cell C --netlist N --corner typ --run-dir D [--slew-index I --load-index J]
Exit status 1 when a problem is found.
"""
import argparse
import re
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from coral import kit
from coral.char.result import TIMING_TABLES

COMPARE_REL = 0.01          # committed vs fresh characterisation
COMPARE_ABS_NS = 0.0005     # 0.5 ps
RESIM_REL = 0.05            # table vs re-simulation on another netlist
RESIM_ABS_NS = 0.002        # 2 ps
_STA_PROBLEM = re.compile(r"^\s*(Warning|Error|Critical)\b.*$", re.M)


class LibCheckError(RuntimeError):
    pass


def _parse(path):
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise LibCheckError(f"Liberty file {path} does not exist")
    try:
        return parse_liberty(path.read_text())
    except Exception as exc:
        raise LibCheckError(f"{path} does not parse: {exc}") from exc


def _unquote(v):
    return str(v).strip('"')


# --- (a) OpenSTA ----------------------------------------------------------------------

def _signal_pins(cell):
    return [(_unquote(p.args[0]), _unquote(p.get("direction", ""))) for p in cell.get_groups("pin")]


def _sta_design(lib):
    """A Verilog top holding one instance of each cell with signal pins, all pins on ports."""
    ports, decls, insts = [], [], []
    for k, cell in enumerate(lib.get_groups("cell")):
        pins = _signal_pins(cell)
        if not pins:
            continue
        conns = []
        for pin, direction in pins:
            port = f"p{k}_{pin}"
            ports.append(port)
            decls.append(f"  {'output' if direction == 'output' else 'input'} {port};")
            conns.append(f".{pin}({port})")
        insts.append(f"  {_unquote(cell.args[0])} u{k} ({', '.join(conns)});")
    text = "module libcheck_top (" + ", ".join(ports) + ");\n" + "\n".join(decls + insts) + "\nendmodule\n"
    return text, bool(insts)


def sta_problems(lib_path, run_dir=None):
    """OpenSTA Warning/Error/Critical lines when reading and using `lib_path`."""
    lib_path = Path(lib_path).resolve()
    lib = _parse(lib_path)
    verilog, has_cells = _sta_design(lib)
    sta = kit.tool("sta")
    with tempfile.TemporaryDirectory(dir=run_dir) as tmp:
        tmp = Path(tmp)
        script = [f"read_liberty {lib_path}"]
        if has_cells:
            (tmp / "top.v").write_text(verilog)
            script += ["read_verilog top.v", "link_design libcheck_top",
                       "create_clock -name clk -period 10",
                       "set_input_delay 0 -clock clk [all_inputs]",
                       "set_output_delay 0 -clock clk [all_outputs]",
                       "set_input_transition 0.05 [all_inputs]",
                       "set_load 0.005 [all_outputs]",
                       "set_power_activity -input -activity 0.2",
                       "report_checks", "report_power"]
        (tmp / "check.tcl").write_text("\n".join(script) + "\n")
        proc = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "check.tcl"], cwd=tmp,
                              capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    problems = [m.group(0).strip() for m in _STA_PROBLEM.finditer(out)]
    if proc.returncode != 0:
        problems.append(f"sta exited {proc.returncode}: " + " | ".join(out.splitlines()[-5:]))
    return problems


# --- (b) committed vs fresh -----------------------------------------------------------

def _array(value):
    """A complex attribute (index_1, values) as a float array, or None when not numeric."""
    try:
        rows = [[float(x) for x in _unquote(v).replace(",", " ").split()] for v in value]
    except (TypeError, ValueError):
        return None
    if len({len(r) for r in rows}) > 1:
        return None
    return np.array(rows, dtype=float)


def _is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _group_key(g):
    tags = [f"{a}={_unquote(g.get(a))}" for a in ("related_pin", "related_pg_pin", "when") if a in g]
    return f"{g.group_name}({', '.join(_unquote(a) for a in g.args)})" + (f"[{' '.join(tags)}]" if tags else "")


def _close(ref, got, rel, abs_tol):
    return abs(got - ref) <= max(rel * abs(ref), abs_tol)


def _compare_group(a, b, path, rel, abs_ns, out, time_group=False, keep=None):
    """Compare two groups into `out`; `keep(group)` (top level only) drops the groups it
    returns False for from both sides."""
    names = list(dict.fromkeys([x.name for x in a.attributes] + [x.name for x in b.attributes]))
    for name in names:
        va, vb = a.get_attributes(name), b.get_attributes(name)
        where = f"{path}.{name}"
        if len(va) != len(vb):
            out.append(f"{where}: {len(va)} in committed, {len(vb)} in fresh")
            continue
        for x, y in zip(va, vb):
            if _is_number(x) and _is_number(y):
                if not _close(x, y, rel, 0.0):
                    out.append(f"{where}: committed {x:g}, fresh {y:g} (limit {rel:.0%})")
            elif isinstance(x, list) and isinstance(y, list):
                ax, ay = _array(x), _array(y)
                if ax is None or ay is None:
                    if [str(e) for e in x] != [str(e) for e in y]:
                        out.append(f"{where}: committed {x}, fresh {y}")
                elif ax.shape != ay.shape:
                    out.append(f"{where}: shape {ax.shape} committed, {ay.shape} fresh")
                else:
                    tol = abs_ns if (time_group and name == "values") else 0.0
                    for idx in zip(*np.nonzero(np.abs(ay - ax) > np.maximum(rel * np.abs(ax), tol))):
                        out.append(f"{where}{[int(k) for k in idx]}: committed {ax[idx]:g}, fresh {ay[idx]:g} "
                                   f"(limit {rel:.0%}" + (f" or {tol * 1000:g} ps)" if tol else ")"))
            elif str(x) != str(y):
                out.append(f"{where}: committed {x}, fresh {y}")
    groups_a = [g for g in a.groups if keep is None or keep(g)]
    groups_b = [g for g in b.groups if keep is None or keep(g)]
    ga = {_group_key(g): g for g in groups_a}
    gb = {_group_key(g): g for g in groups_b}
    if len(ga) != len(groups_a) or len(gb) != len(groups_b):
        out.append(f"{path}: groups that cannot be told apart (same name, arguments, related pins, when)")
    for key in dict.fromkeys(list(ga) + list(gb)):
        if key not in gb:
            out.append(f"{path}.{key}: in committed, missing in fresh")
        elif key not in ga:
            out.append(f"{path}.{key}: in fresh, missing in committed")
        else:
            is_time = time_group or ga[key].group_name in TIMING_TABLES
            _compare_group(ga[key], gb[key], f"{path}.{key}", rel, abs_ns, out, is_time)


def compare_liberty(committed, fresh, rel=COMPARE_REL, abs_ns=COMPARE_ABS_NS, only_cells=None):
    """Mismatches between two Liberty files (paths), as readable strings; [] = equal within
    `rel` (any number) or `abs_ns` (time tables, ns), whichever is larger.  `only_cells`: compare
    only these cell groups (with every library attribute and template)."""
    a, b = _parse(committed), _parse(fresh)
    out = []
    keep = None
    if only_cells is not None:
        names = set(only_cells)
        keep = lambda g: g.group_name != "cell" or _unquote(g.args[0]) in names  # noqa: E731
    _compare_group(a, b, "library", rel, abs_ns, out, keep=keep)
    return out


def fresh_compare(committed, cell, netlist, corner, run_dir, widths=None, gds_dir="build/gds", workers=None):
    """Characterise `cell` afresh on `netlist` into run_dir and compare its group (and the
    library's attributes) with `committed`; returns mismatches."""
    from coral import cells
    from coral.views import liberty as libview
    name = cells.get(cell).name if isinstance(cell, str) else cell.name
    fresh = libview.build(corner, {name: netlist}, run_dir, out=Path(run_dir) / "fresh.lib", widths=widths,
                          gds_dir=gds_dir, workers=workers, only=[name])
    return compare_liberty(committed, fresh, only_cells=[name])


# --- (c) one arc re-simulated ---------------------------------------------------------

@dataclass
class ArcCheck:
    cell: str
    slew: float                  # ns
    load: float                  # pF
    pin: str = ""                # the arc's input
    table: dict = field(default_factory=dict)      # table name -> ns
    simulated: dict = field(default_factory=dict)  # table name -> ns
    mismatches: list = field(default_factory=list)

    @property
    def ok(self):
        return not self.mismatches


def _timing_tables(lib, cell_name, out_pin, in_pin):
    from liberty.parser import select_cell, select_pin
    cell = select_cell(lib, cell_name)
    if cell is None:
        raise LibCheckError(f"no cell {cell_name} in the library")
    pin = select_pin(cell, out_pin)
    timings = [t for t in pin.get_groups("timing") if _unquote(t.get("related_pin")) == in_pin]
    if len(timings) != 1:
        raise LibCheckError(f"{cell_name}/{out_pin}: {len(timings)} timing groups from {in_pin}, need 1")
    tables = {}
    for name in TIMING_TABLES:
        g = timings[0].get_group(name)
        tables[name] = (g.get_array("index_1")[0], g.get_array("index_2")[0], g.get_array("values"))
    return tables


def resim_arc(lib_path, cell, netlist, corner, run_dir, slew_index=None,
              load_index=None, rel=RESIM_REL, abs_ns=RESIM_ABS_NS, pin=None) -> ArcCheck:
    """Re-simulate one table point (default: the middle slew and load) of the arc from `pin`
    (default the data input) of `cell` (a name or entry of the cell table) on `netlist`."""
    from coral import cells
    from coral.sim.netlist import load_subckt
    from coral.char.run import simulate_point
    from coral.sim import ngspice
    spec = cells.get(cell) if isinstance(cell, str) else cell
    cell = spec.name
    if corner not in spec.corners:
        raise LibCheckError(f"{cell} has no timing arc at {corner} (the cell table characterises it at "
                            f"{list(spec.corners) or 'no corner'})")
    if corner not in ngspice.CORNERS:
        raise LibCheckError(f"corner {corner!r}; known: {', '.join(ngspice.CORNERS)}")
    crn = ngspice.CORNERS[corner]
    lib = _parse(lib_path)
    lib_name = _unquote(lib.args[0])
    if not lib_name.endswith(crn.name):
        raise LibCheckError(f"{lib_path} is library {lib_name}, not for corner {corner} ({crn.name})")
    arc = spec.arc(pin or spec.inp)
    tables = _timing_tables(lib, cell, arc.out, arc.pin)
    slews, loads, _ = tables["cell_rise"]
    i = len(slews) // 2 if slew_index is None else slew_index
    j = len(loads) // 2 if load_index is None else load_index
    if not (0 <= i < len(slews) and 0 <= j < len(loads)):
        raise LibCheckError(f"point ({i}, {j}) outside the {len(slews)}x{len(loads)} table")
    for name, (s, l, _) in tables.items():
        if not (np.array_equal(s, slews) and np.array_equal(l, loads)):
            raise LibCheckError(f"{cell}: {name} has other indices than cell_rise")
    from coral.char.run import CharError
    subckt = load_subckt(netlist, cell)
    check = ArcCheck(cell, float(slews[i]), float(loads[j]), pin=arc.pin)
    try:
        sim = simulate_point(subckt, spec, crn, arc, check.slew, check.load, run_dir,
                             f"resim_{arc.pin.lower()}_{i}_{j}")
    except (CharError, ngspice.SimError) as exc:   # a cell that does not switch fails the check
        check.mismatches.append(f"{cell} on {netlist}: simulation failed: {exc}")
        return check
    for name, (_, _, values) in tables.items():
        ref, got = float(values[i, j]), float(sim[name])
        check.table[name], check.simulated[name] = ref, got
        if not _close(ref, got, rel, abs_ns):
            check.mismatches.append(f"{cell} {arc.pin}->{arc.out} {name} at slew {slews[i]:g} ns, load {loads[j]:g} pF: "
                                    f"table {ref:.5g} ns, {netlist} gives {got:.5g} ns "
                                    f"(limit {rel:.0%} or {abs_ns * 1000:g} ps)")
    return check


# --- a planted fault, for the tests -------------------------------------------------

def halve_table_value(src, dst, cell, table="cell_rise", slew_index=1, load_index=1):
    """Copy Liberty `src` to `dst` with one figure of one timing table halved (CI's
    "Liberty delay halved" fault).  Returns (old, new) value."""
    lines = Path(src).read_text().splitlines(keepends=True)
    in_cell = in_table = False
    row = -1
    for n, line in enumerate(lines):
        text = line.strip()
        if text.startswith("cell ("):
            in_cell = text.startswith(f"cell ({cell})")
        elif in_cell and text.startswith(f"{table} ("):
            in_table, row = True, -1
        elif in_table and text.startswith('"'):
            row += 1
            if row == slew_index:
                values = [float(v) for v in text.split('"')[1].split(",")]
                old = values[load_index]
                values[load_index] = old / 2
                lead = line[:len(line) - len(line.lstrip())]
                tail = text.split('"')[2]
                lines[n] = lead + '"' + ", ".join(f"{v:.6g}" for v in values) + '"' + tail + "\n"
                Path(dst).write_text("".join(lines))
                return old, old / 2
    raise LibCheckError(f"{src}: no {table} row {slew_index} in cell {cell}")


# --- CLI ------------------------------------------------------------------------------

def _report(title, problems):
    print(f"[libcheck] {title}: {'PASS' if not problems else f'FAIL, {len(problems)} problem(s)'}")
    for p in problems:
        print(f"  {p}")
    return 1 if problems else 0


def main(argv=None):
    from coral.views.liberty import _width_arg
    ap = argparse.ArgumentParser(prog="python -m coral.signoff.libcheck", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("sta")
    p.add_argument("lib")
    p = sub.add_parser("compare")
    p.add_argument("committed")
    p.add_argument("fresh")
    for name in ("fresh", "resim"):
        p = sub.add_parser(name)
        p.add_argument("lib")
        p.add_argument("--netlist", required=True)
        p.add_argument("--corner", required=True)
        p.add_argument("--run-dir", required=True)
        p.add_argument("--cell", required=True, help="a characterised cell of the cell table")
        if name == "fresh":
            p.add_argument("--width", action="append", type=_width_arg, default=[])
            p.add_argument("--gds-dir", default="build/gds")
            p.add_argument("--workers", type=int)
        else:
            p.add_argument("--slew-index", type=int)
            p.add_argument("--load-index", type=int)
            p.add_argument("--pin", help="the arc's input (default: the data input)")
    args = ap.parse_args(argv)
    if args.cmd == "sta":
        return _report(f"OpenSTA {args.lib}", sta_problems(args.lib))
    if args.cmd == "compare":
        return _report(f"{args.committed} vs {args.fresh}", compare_liberty(args.committed, args.fresh))
    if args.cmd == "fresh":
        problems = fresh_compare(args.lib, args.cell, args.netlist, args.corner, args.run_dir, dict(args.width),
                                 args.gds_dir, args.workers)
        return _report(f"{args.lib} vs fresh characterisation of {args.netlist}", problems)
    check = resim_arc(args.lib, args.cell, args.netlist, args.corner, args.run_dir,
                      args.slew_index, args.load_index, pin=args.pin)
    for name in check.table:
        print(f"  {name}: table {check.table[name]:.5g} ns, simulated {check.simulated[name]:.5g} ns")
    return _report(f"{args.cell} arc at {check.slew:g} ns / {check.load:g} pF on {args.netlist}",
                   check.mismatches)


if __name__ == "__main__":
    from coral.cli import run
    run(main)
