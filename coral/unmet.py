"""The unmet list, UNMET.md: one list of everything the library does not hold yet.

It has two parts:
- "Figures not met", kept by hand: each figure measured and missed, with its number (a test of
  the bench fails when a missed goal has no row there: coral.report.listed_unmet);
- "Not built yet", written here from the brief (../shared/spec/library.yaml) and the project:
  one row for each spec cell not in the cell table, each use-case row with no collected proving
  test, each fault that CI does not plant on its cells with its steps, and each corner that
  views/ holds no Liberty file for.  A test fails when this part differs from what
  `make unmet` writes.

What counts as built (the spec's header says the same):
- a cell: it is in the cell table (CI then signs it off, or fails);
- a row: tests/proofs.yaml names the pytest node id that proves it, and pytest collects that
  test (a node id without parameters stands for all of its parametrisations);
- a fault: the fault registry (coral.signoff.faults.FAULTS) knows it, the cell table plants it
  on every cell the spec names (all: every cell of the table; with_hv_tie: every cell whose
  layout ties a 3.3 V NWell; a list: those cells, each in the table), and on each of them the
  registry names every spec step (`steps`) or at least one (`any_of`) among the steps that must
  catch it;
- a corner: a Liberty file in views/ has the corner's process, VDD, VDDH and temperature and
  holds every cell with signal pins that the corner is for (`cells: shifters`: the shifters).

    python -m coral.unmet            rewrite the "Not built yet" part of UNMET.md
    python -m coral.unmet --check    exit 1 (saying what differs) when UNMET.md is stale
    python -m coral.unmet --counts   print the counts per kind
"""
import argparse
import importlib
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[1]
SPEC = REPO.parent / "shared" / "spec" / "library.yaml"
UNMET = REPO / "UNMET.md"
PROOFS = REPO / "tests" / "proofs.yaml"
VIEWS = REPO / "views"
TESTS = REPO / "tests"

FIGURES_HEADING = "## Figures not met"
BUILT_HEADING = "## Not built yet"
BUILT_INTRO = ("Written by `make unmet` (`python -m coral.unmet`) from `../shared/spec/library.yaml` and the "
               "project; do not edit this part by hand (a test compares it with what the command writes).")
TABLE_HEAD = "| what | the brief | why not built |\n|---|---|---|"
# the spec's names for groups of cells
ALL_CELLS, WITH_HV_TIE, SHIFTER_CELLS = "all", "with_hv_tie", "shifters"
KINDS = ("cell", "row", "fault", "corner")
# Liberty figures are written with a few digits: 3.3 and 3.30 are the same supply
_SAME = 1e-6


class UnmetError(ValueError):
    """The brief, the proofs or UNMET.md cannot be read as they must be."""


@dataclass(frozen=True)
class Row:
    kind: str         # KINDS
    id: str           # cell name, row id, fault id or corner name
    brief: str        # what the spec asks for
    why: str          # why it is not built yet

    def line(self) -> str:
        return f"| {self.kind} `{self.id}` | {_cell_text(self.brief)} | {_cell_text(self.why)} |"


def _cell_text(text: str) -> str:
    return str(text).replace("|", "\\|").replace("\n", " ")


# --- inputs -------------------------------------------------------------------------------------

def load_spec(path: Path = SPEC) -> dict:
    path = Path(path)
    if not path.is_file():
        raise UnmetError(f"the brief {path} does not exist (../shared beside the repository)")
    spec = yaml.safe_load(path.read_text())
    for key in ("corners", "cells", "rows", "faults"):
        if not isinstance(spec.get(key), list):
            raise UnmetError(f"{path}: no list `{key}`")
    return spec


def load_proofs(path: Path = PROOFS) -> dict:
    """{row id: pytest node id} of tests/proofs.yaml."""
    path = Path(path)
    if not path.is_file():
        return {}
    proofs = yaml.safe_load(path.read_text()) or {}
    if not isinstance(proofs, dict) or not all(isinstance(k, str) and isinstance(v, str) for k, v in proofs.items()):
        raise UnmetError(f"{path}: a mapping of row id -> pytest node id")
    return proofs


def collected_tests(tests_dir: Path = TESTS) -> set:
    """Node ids pytest collects in tests/ (every stage: CORAL_STAGE unset)."""
    env = {k: v for k, v in os.environ.items() if k != "CORAL_STAGE" and not k.startswith("PYTEST_")}
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                           "-p", "no:xdist", f"--rootdir={REPO}", str(tests_dir)],
                          cwd=REPO, env=env, capture_output=True, text=True)
    ids = {line.strip() for line in proc.stdout.splitlines() if "::" in line and not line.startswith(" ")}
    if proc.returncode != 0 or not ids:
        raise UnmetError(f"pytest could not collect {tests_dir} (exit {proc.returncode}):\n"
                         + (proc.stdout[-2000:] + proc.stderr[-2000:]).strip())
    return ids


def is_collected(node_id: str, collected: set) -> bool:
    """A node id names a collected test; without parameters it stands for all of them."""
    return node_id in collected or any(c.startswith(node_id + "[") for c in collected)


@dataclass(frozen=True)
class LibertyFile:
    path: Path
    process: str
    vdd: float
    vddh: float
    temp: float
    cells: frozenset

    def conditions(self) -> str:
        return f"{self.process}, VDD {self.vdd:g} V, VDDH {self.vddh:g} V, {self.temp:g} C"


def liberty_files(views_dir: Path = VIEWS) -> list:
    """The operating conditions and cells of every Liberty file in views/."""
    from liberty.parser import parse_liberty
    found = []
    for path in sorted(Path(views_dir).glob("*.lib")):
        try:
            lib = parse_liberty(path.read_text())
            default = str(lib["default_operating_conditions"]).strip('"')
            (oc,) = [g for g in lib.get_groups("operating_conditions") if str(g.args[0]).strip('"') == default]
            rails = {a.value[0]: float(a.value[1]) for a in lib.attributes if a.name == "voltage_map"}
            found.append(LibertyFile(path, str(oc["process_label"]).strip('"'), rails["VDD"], rails["VDDH"],
                                     float(oc["temperature"]),
                                     frozenset(str(g.args[0]).strip('"') for g in lib.get_groups("cell"))))
        except Exception as exc:      # the parser raises several types; name the file
            raise UnmetError(f"{path}: cannot read its operating conditions, voltage map and cells: {exc}") from exc
    return found


def hv_tie_cells(table) -> set:
    """Names of the table's cells whose layout ties a 3.3 V NWell (the spec's with_hv_tie):
    the fault hv_tie_removed finds a target in them.  Drawn in memory, so the list never
    depends on what build/ holds."""
    from coral.signoff.faults import hv_tie_contacts
    out = set()
    for c in table:
        _, cell = importlib.import_module(c.module).build()
        if hv_tie_contacts(cell):
            out.add(c.name)
    return out


# --- what is not built --------------------------------------------------------------------------

def cell_rows(spec: dict, table) -> list:
    have = {c.name for c in table}
    return [Row("cell", s["name"], f"{s['kind']}, use case {s['use_case']}: {s['what']}",
                "not in the cell table (coral/cells/table.py)")
            for s in spec["cells"] if s["name"] not in have]


def proof_problems(spec: dict, proofs: dict, collected: set) -> list:
    """A proof that names a row id the spec does not know, or a test pytest does not collect."""
    ids = {r["id"] for r in spec["rows"]}
    problems = [f"tests/proofs.yaml: row id {rid!r} is not a row of the brief (rows: {', '.join(sorted(ids))})"
                for rid in proofs if rid not in ids]
    problems += [f"tests/proofs.yaml: {rid}: {node!r} is not a test pytest collects"
                 for rid, node in proofs.items() if not is_collected(node, collected)]
    return problems


def use_case_rows(spec: dict, proofs: dict, collected: set) -> list:
    rows = []
    for r in spec["rows"]:
        node = proofs.get(r["id"])
        if node is None:
            why = "no test proves it (tests/proofs.yaml)"
        elif not is_collected(node, collected):
            why = f"its proof {node} is not a collected test"
        else:
            continue
        rows.append(Row("row", r["id"], f"use case {r['use_case']}: {r['what']}", why))
    return rows


def fault_targets(fault: dict, table, hv_tie: set) -> list:
    """Cell names the spec plants `fault` on, given the cell table."""
    target = fault["cells"]
    if target == ALL_CELLS:
        return [c.name for c in table]
    if target == WITH_HV_TIE:
        return [c.name for c in table if c.name in hv_tie]
    if isinstance(target, list):
        return list(target)
    raise UnmetError(f"fault {fault['id']}: cells {target!r} is neither a list, {ALL_CELLS!r} nor {WITH_HV_TIE!r}")


def fault_gaps(fault: dict, table, registry: dict, hv_tie: set) -> list:
    """Why a spec fault is not built (empty: built)."""
    by_name = {c.name: c for c in table}
    steps, any_of = fault.get("steps"), fault.get("any_of")
    if bool(steps) == bool(any_of):
        raise UnmetError(f"fault {fault['id']}: give either `steps` or `any_of`")
    gaps = []
    if fault["id"] not in registry:
        gaps.append("not in the fault registry (coral/signoff/faults.py)")
    targets = fault_targets(fault, table, hv_tie)
    if not targets:
        gaps.append(f"no cell of the table is one of `{fault['cells']}`")
    for name in targets:
        cell = by_name.get(name)
        if cell is None:
            gaps.append(f"{name} is not in the cell table")
        elif fault["id"] not in cell.faults:
            gaps.append(f"not planted on {name} (cell table, `faults`)")
        elif fault["id"] in registry:
            caught = set(registry[fault["id"]].steps(cell))
            if steps and not set(steps) <= caught:
                gaps.append(f"on {name} the registry's steps {sorted(caught)} lack {sorted(set(steps) - caught)}")
            if any_of and not set(any_of) & caught:
                gaps.append(f"on {name} the registry's steps {sorted(caught)} hold none of {sorted(any_of)}")
    return gaps


def fault_rows(spec: dict, table, registry: dict, hv_tie: set) -> list:
    rows = []
    for f in spec["faults"]:
        gaps = fault_gaps(f, table, registry, hv_tie)
        if gaps:
            caught = (f"caught by {', '.join(f['steps'])}" if f.get("steps")
                      else f"caught by one of {', '.join(f['any_of'])}")
            target = f["cells"] if isinstance(f["cells"], str) else ", ".join(f["cells"])
            rows.append(Row("fault", f["id"], f"on {target}, {caught}: {f['what']}", "; ".join(gaps)))
    return rows


def corner_cells(corner: dict, table) -> set:
    """Cells with signal pins the corner's Liberty file must hold."""
    shifters_only = corner.get("cells") == SHIFTER_CELLS
    if corner.get("cells") not in (None, SHIFTER_CELLS):
        raise UnmetError(f"corner {corner['name']}: cells {corner['cells']!r} (only {SHIFTER_CELLS!r} is known)")
    return {c.name for c in table if c.pins and (c.is_shifter or not shifters_only)}


def _matches(lib: LibertyFile, corner: dict) -> bool:
    return (lib.process == corner["process"] and math.isclose(lib.vdd, corner["vdd"], abs_tol=_SAME)
            and math.isclose(lib.vddh, corner["vddh"], abs_tol=_SAME)
            and math.isclose(lib.temp, corner["temp"], abs_tol=_SAME))


def corner_rows(spec: dict, table, libs: list) -> list:
    rows = []
    for k in spec["corners"]:
        want = (f"{k['process']}, VDD {k['vdd']:.2f} V, VDDH {k['vddh']:.2f} V, {k['temp']:g} C"
                + (", shifters" if k.get("cells") == SHIFTER_CELLS else ""))
        need = corner_cells(k, table)
        at = [lib for lib in libs if _matches(lib, k)]
        if not at:
            near = [lib for lib in libs if lib.process == k["process"]]
            why = "no Liberty file in views/ at these conditions" + (
                " (" + "; ".join(f"{lib.path.name} is at {lib.conditions()}" for lib in near) + ")" if near else "")
        elif not any(need <= lib.cells for lib in at):
            lib = at[0]
            why = f"{lib.path.name} lacks {', '.join(sorted(need - lib.cells))}"
        else:
            continue
        rows.append(Row("corner", k["name"], want, why))
    return rows


def not_built(spec: dict, table, registry: dict, proofs: dict, collected: set, libs: list, hv_tie: set) -> list:
    """Every cell, row, fault and corner of the brief not built yet, in the brief's order."""
    return (cell_rows(spec, table) + use_case_rows(spec, proofs, collected)
            + fault_rows(spec, table, registry, hv_tie) + corner_rows(spec, table, libs))


def project_rows(spec_path: Path = SPEC, views_dir: Path = VIEWS, proofs_path: Path = PROOFS,
                 collected: set | None = None) -> list:
    """not_built() of this project: its cell table, fault registry, proofs, tests and views."""
    from coral import cells
    from coral.signoff import faults
    spec, table = load_spec(spec_path), cells.cells()
    proofs = load_proofs(proofs_path)
    collected = collected_tests() if collected is None else collected
    problems = proof_problems(spec, proofs, collected)
    if problems:
        raise UnmetError("\n".join(problems))
    return not_built(spec, table, faults.FAULTS, proofs, collected, liberty_files(views_dir), hv_tie_cells(table))


# --- UNMET.md -----------------------------------------------------------------------------------

def split(text: str) -> tuple:
    """(hand-kept part, written part) of UNMET.md; the written part starts at BUILT_HEADING."""
    head, sep, tail = text.partition("\n" + BUILT_HEADING + "\n")
    if not sep:
        raise UnmetError(f"UNMET.md has no line {BUILT_HEADING!r}: the written part goes below it")
    if FIGURES_HEADING not in head:
        raise UnmetError(f"UNMET.md has no line {FIGURES_HEADING!r}: the hand-kept part goes below it")
    return head, sep + tail


def counts(rows: list) -> str:
    """'24 cells, 8 rows, 1 fault, 4 corners'"""
    n = {k: sum(r.kind == k for r in rows) for k in KINDS}
    return ", ".join(f"{n[k]} {k}{'' if n[k] == 1 else 's'}" for k in KINDS)


def written_part(rows: list) -> str:
    body = "\n".join(r.line() for r in rows) if rows else "(nothing: every cell, row, fault and corner is built)"
    return (f"\n{BUILT_HEADING}\n\n{BUILT_INTRO}\n\n{len(rows)} rows: {counts(rows)}.\n\n"
            + (TABLE_HEAD + "\n" if rows else "") + body + "\n")


def render(current: str, rows: list) -> str:
    """UNMET.md with its hand-kept part kept and the written part made from `rows`."""
    head, _ = split(current)
    return head.rstrip("\n") + "\n" + written_part(rows)


def table_rows(text: str) -> list:
    """Table rows of a Markdown text, every table's header and separator left out."""
    lines = text.splitlines()
    out = []
    for i, line in enumerate(lines):
        if not line.startswith("|") or re.fullmatch(r"\|[-:| ]*\|", line.strip()):
            continue
        if i + 1 < len(lines) and re.fullmatch(r"\|[-:| ]*\|", lines[i + 1].strip()):
            continue                      # a header: the separator follows it
        out.append(line)
    return out


def figure_rows(path: Path = UNMET) -> list:
    """Rows of the hand-kept part: figures measured and missed."""
    path = Path(path)
    if not path.is_file():
        return []
    head, _ = split(path.read_text())
    return table_rows(head)


def _write_atomic(path: Path, text: str):
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=".unmet")
    with os.fdopen(fd, "w") as fh:
        fh.write(text)
    os.replace(tmp, path)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coral.unmet", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--unmet", type=Path, default=UNMET)
    ap.add_argument("--check", action="store_true", help="only compare; exit 1 when UNMET.md is stale")
    ap.add_argument("--counts", action="store_true", help="print the counts per kind")
    args = ap.parse_args(argv)
    if not args.unmet.is_file():
        raise UnmetError(f"{args.unmet} does not exist")
    current = args.unmet.read_text()
    rows = project_rows(args.spec)
    want = render(current, rows)
    if args.counts:
        figures = len(table_rows(split(current)[0]))
        print(f"figures not met: {figures}; not built: {counts(rows)}; {figures + len(rows)} rows in all")
    if want == current:
        print(f"[unmet] {args.unmet.name} is up to date ({len(rows)} rows not built)")
        return 0
    if args.check:
        import difflib
        diff = difflib.unified_diff(current.splitlines(), want.splitlines(), "UNMET.md", "make unmet", lineterm="")
        print(f"[unmet] {args.unmet.name} is stale: run `make unmet`\n" + "\n".join(diff), file=sys.stderr)
        return 1
    _write_atomic(args.unmet, want)
    print(f"[unmet] wrote {args.unmet.name}: {len(rows)} rows not built")
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
