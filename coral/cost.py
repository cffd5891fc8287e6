"""What the sign-off costs, in core-seconds (CPU time of a test and every program it ran), and
what it would cost for the whole brief (../shared/spec/library.yaml) on a two-core machine.

tests/conftest.py records each test's core-seconds into <dir>/<worker>.jsonl (CORAL_COST_DIR,
default build/report/cost); scripts/test.sh and `make bench` print the summary:

- per step: its tests, their core-seconds, and the unit the step grows by (a cell, a
  cell-corner, a shifter, a fault plant) with the core-seconds per unit;
- the projection: each step's cost per unit times the brief's count of that unit, plus the
  steps that do not grow with the library, over two cores (never less than the longest single
  test, scaled the same way).  Over PROJECTION_LIMIT_MIN it is a row of UNMET.md.

    python -m coral.cost [--dir build/report/cost] [--cores 2] [--per-cell]
"""
import argparse
import json
import os
import resource
import time
from dataclasses import dataclass
from pathlib import Path

import yaml

REPO = Path(__file__).resolve().parents[1]
COST_DIR = REPO / "build" / "report" / "cost"
SPEC = REPO.parent / "shared" / "spec" / "library.yaml"
PROJECTION_LIMIT_MIN = 60          # CI's limit on a two-core machine
PROJECTION_CORES = 2
SIGNAL_KINDS = ("LH", "HL", "isolation")
SHIFTER_KINDS = ("LH", "HL")


@dataclass(frozen=True)
class Step:
    name: str
    tests: tuple        # (test file, test function prefix or "") that belong to it
    unit: str           # what it grows by: cell-corner, cell, shifter, fault, fixed


# in the order of the table; a test belongs to the first step that names it
STEPS = (
    Step("voltage ranges", (("test_range.py", ""),), "shifter"),
    Step("faults", (("test_faults.py", ""),), "fault"),
    Step("all-kit abutment", (("test_abutment.py", "test_every_kit_cell"),), "cell"),
    Step("Liberty vs a fresh characterisation", (("test_views.py", "test_liberty_matches_fresh"),
                                                 ("test_views.py", "test_liberty_arc_resimulated")), "cell-corner"),
    Step("vectors and figures", (("test_sim.py", ""),), "cell-corner"),
    Step("block", (("test_block.py", "test_block_through_orfs"),), "fixed"),
)
OTHER = Step("the other tests", (), "by parameter")


# --- recording (tests/conftest.py) -----------------------------------------------------------

def _cpu() -> float:
    own, kids = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


class Meter:
    """Core-seconds and wall seconds of one stretch of this process (its threads and the
    programs it waited for)."""

    def __init__(self):
        self.cpu0, self.wall0 = _cpu(), time.perf_counter()

    def read(self) -> tuple:
        return _cpu() - self.cpu0, time.perf_counter() - self.wall0


def record(nodeid: str, params: dict, core_s: float, wall_s: float, out_dir: Path = None):
    """Append one test's cost to this worker's file."""
    out_dir = Path(out_dir or os.environ.get("CORAL_COST_DIR") or COST_DIR)
    out_dir.mkdir(parents=True, exist_ok=True)
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    row = {"test": nodeid, "params": {k: str(v) for k, v in params.items()},
           "core_s": round(core_s, 3), "wall_s": round(wall_s, 3)}
    with open(out_dir / f"{worker}.jsonl", "a") as f:
        f.write(json.dumps(row) + "\n")


def load(cost_dir: Path) -> list:
    rows = []
    for path in sorted(Path(cost_dir).glob("*.jsonl")):
        rows += [json.loads(line) for line in path.read_text().splitlines() if line.strip()]
    return rows


# --- summary ------------------------------------------------------------------------------

def step_of(nodeid: str) -> Step:
    path, _, func = nodeid.partition("::")
    for step in STEPS:
        if any(Path(path).name == f and func.startswith(prefix) for f, prefix in step.tests):
            return step
    return OTHER


def library_counts(spec_path: Path = SPEC) -> dict:
    """Units of the whole brief: cells, cells with signal pins, shifters, cell-corners (a
    corner with `cells: shifters` holds only the shifters)."""
    spec = yaml.safe_load(Path(spec_path).read_text())
    kinds = [c["kind"] for c in spec["cells"]]
    signal = sum(k in SIGNAL_KINDS for k in kinds)
    shifters = sum(k in SHIFTER_KINDS for k in kinds)
    cell_corners = sum(shifters if k.get("cells") == "shifters" else signal for k in spec["corners"])
    return {"cell": len(kinds), "signal": signal, "shifter": shifters, "cell-corner": cell_corners,
            "corners": len(spec["corners"])}


def project_counts() -> dict:
    """The same units of the project today (its cell table)."""
    from coral import cells
    from coral.signoff import faults
    table = cells.cells()
    return {"cell": len(table), "signal": sum(c.characterised for c in table),
            "shifter": sum(c.is_shifter and c.characterised for c in table),
            "cell-corner": sum(len(c.corners) for c in table if c.characterised),
            "corners": len(cells.corners()), "fault": len(faults.pairs())}


def _unit(row, step: Step) -> str:
    if step.unit != "by parameter":
        return step.unit
    params = row["params"]
    if "cell" in params and "corner" in params:
        return "cell-corner"
    if "cell" in params or "stage" in params:
        return "cell"
    return "fixed"


def _units(row, unit: str) -> set:
    """The units one test covers: its cell-corner, its cell (a stage test: every cell of the
    stage), its fault plant; a fixed test covers none."""
    p = row["params"]
    if unit == "cell-corner":
        return {(p.get("cell"), p.get("corner"))}
    if unit == "fault":
        return {(p.get("cell"), p.get("fault"))}
    if "stage" in p:
        from coral import cells
        names = cells.central() if p["stage"] == "central" else [c for c in cells.names() if c not in cells.central()]
        return set(names)
    return {p["cell"]} if "cell" in p else set()


@dataclass
class StepCost:
    step: str
    unit: str
    tests: int = 0
    core_s: float = 0.0
    longest_s: float = 0.0
    units_now: int = 0         # units the recorded tests covered
    units_brief: int = 0       # units of the brief

    @property
    def per_unit(self) -> float:
        return self.core_s / self.units_now if self.units_now else self.core_s

    @property
    def scale(self) -> float:
        return self.units_brief / self.units_now if self.units_now else 1.0

    @property
    def brief_s(self) -> float:
        return self.core_s * self.scale


def summarise(rows: list, now: dict, brief: dict) -> list:
    """StepCost per (step, unit), in STEPS order, the other tests last: the core-seconds per
    unit the tests covered, times the brief's count of that unit.  A fault plant's brief count
    is today's plants per cell times the brief's cells."""
    brief = dict(brief, fault=round(now["fault"] / now["cell"] * brief["cell"]) if now["cell"] else 0)
    out, covered = {}, {}
    for row in rows:
        step = step_of(row["test"])
        unit = _unit(row, step)
        key = (step.name, unit)
        if key not in out:
            out[key] = StepCost(step.name, unit, units_brief=brief.get(unit, 1) if unit != "fixed" else 1)
            covered[key] = set()
        sc = out[key]
        sc.tests += 1
        sc.core_s += row["core_s"]
        sc.longest_s = max(sc.longest_s, row["core_s"])
        covered[key] |= _units(row, unit)
    for key, sc in out.items():
        sc.units_now = len(covered[key]) if sc.unit != "fixed" else 1
    order = [s.name for s in STEPS] + [OTHER.name]
    return sorted(out.values(), key=lambda s: (order.index(s.step), s.unit))


def projection(costs: list, cores: int = PROJECTION_CORES) -> tuple:
    """(minutes on `cores` cores for the brief, total brief core-seconds, longest single
    test scaled): the work spread over the cores, never less than the longest test."""
    total = sum(s.brief_s for s in costs)
    # the longest test of a step grows with it only where one test holds many units (a stage)
    longest = max((s.longest_s * (s.scale if s.unit == "cell" and s.tests == 1 else 1.0) for s in costs), default=0.0)
    return max(total / cores, longest) / 60.0, total, longest


def table(costs: list, now: dict, brief: dict, cores: int = PROJECTION_CORES) -> str:
    lines = ["| step | unit | tests | core-s | per unit | units now -> brief | brief core-s |",
             "|---|---|---|---|---|---|---|"]
    for s in costs:
        lines.append(f"| {s.step} | {s.unit} | {s.tests} | {s.core_s:.0f} | {s.per_unit:.1f} | "
                     f"{s.units_now} -> {s.units_brief} | {s.brief_s:.0f} |")
    total = sum(s.core_s for s in costs)
    minutes, brief_total, longest = projection(costs, cores)
    verdict = "within" if minutes <= PROJECTION_LIMIT_MIN else "OVER"
    lines += ["", f"this run: {total:.0f} core-s in {sum(s.tests for s in costs)} tests",
              f"projection for the brief ({brief['cell']} cells, {brief['cell-corner']} cell-corners at "
              f"{brief['corners']} corners) on {cores} cores: {brief_total:.0f} core-s, "
              f"{minutes:.1f} min ({verdict} the {PROJECTION_LIMIT_MIN} min limit; longest test {longest:.0f} s)"]
    return "\n".join(lines)


def per_cell_corner(rows: list) -> str:
    """Core-seconds of each step for each cell-corner (tests with a cell and a corner) and for
    each cell (tests with a cell only)."""
    cells, steps = {}, []
    for row in rows:
        p = row["params"]
        if "cell" not in p:
            continue
        key = f"{p['cell']} {p['corner']}" if "corner" in p else p["cell"]
        step = step_of(row["test"]).name
        if step not in steps:
            steps.append(step)
        cells.setdefault(key, {}).setdefault(step, 0.0)
        cells[key][step] += row["core_s"]
    order = [s.name for s in STEPS] + [OTHER.name]
    steps.sort(key=order.index)
    lines = ["| cell (corner) | " + " | ".join(steps) + " |", "|---" * (len(steps) + 1) + "|"]
    for key in sorted(cells):
        lines.append(f"| {key} | " + " | ".join(f"{cells[key][s]:.1f}" if s in cells[key] else ""
                                                for s in steps) + " |")
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coral.cost", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--dir", type=Path, default=Path(os.environ.get("CORAL_COST_DIR") or COST_DIR))
    ap.add_argument("--cores", type=int, default=PROJECTION_CORES)
    ap.add_argument("--spec", type=Path, default=SPEC)
    ap.add_argument("--per-cell", action="store_true", help="also each step's core-seconds per cell(-corner)")
    args = ap.parse_args(argv)
    rows = load(args.dir)
    if not rows:
        raise SystemExit(f"error: no test costs recorded in {args.dir} (run the tests first)")
    now, brief = project_counts(), library_counts(args.spec)
    print(table(summarise(rows, now, brief), now, brief, args.cores))
    if args.per_cell:
        print()
        print(per_cell_corner(rows))
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
