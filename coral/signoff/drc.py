"""Kit DRC (run_drc.py --no_density, extra rules on) on one GDS; the verdict comes from the
result databases (*.lyrdb), never from the exit code alone.

    python -m coral.signoff.drc CELL_OR_GDS [--topcell T] [--context] [--mode flat] --run-dir D
"""
import argparse
import subprocess
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from coral import kit
from coral.signoff.arrays import resolve_gds


@dataclass
class DrcResult:
    gds: Path
    topcell: str
    run_dir: Path
    per_rule: Counter = field(default_factory=Counter)   # rule name -> violation count
    first_at: dict = field(default_factory=dict)         # rule name -> first marker text (um)
    lyrdb_files: list = field(default_factory=list)
    seconds: float = 0.0
    exit_code: int = 0

    @property
    def total(self) -> int:
        return sum(self.per_rule.values())

    @property
    def clean(self) -> bool:
        return self.total == 0

    def summary(self) -> str:
        head = (f"DRC {self.topcell}: {self.total} violation(s) in {len(self.lyrdb_files)} "
                f"lyrdb file(s), {self.seconds:.1f} s, run dir {self.run_dir}")
        rows = [f"  {name}: {n}  (first at {self.first_at.get(name, '?')})"
                for name, n in sorted(self.per_rule.items())]
        return "\n".join([head] + rows)


class DrcToolError(RuntimeError):
    """run_drc.py did not produce a result database: the run itself failed."""


def drc_script() -> Path:
    script = kit.tech_dir("klayout") / "tech" / "drc" / "run_drc.py"
    if not script.is_file():
        raise kit.NoKit(f"kit DRC script missing: {script}")
    return script


def parse_lyrdb(path: Path, per_rule: Counter, first_at: dict) -> None:
    """Add every item of one report database to per_rule (counted by category path)."""
    db = rdb.ReportDatabase("")
    db.load(str(path))
    for item in db.each_item():
        name = db.category_by_id(item.category_id()).name()
        per_rule[name] += 1
        if name not in first_at:
            values = list(item.each_value())
            first_at[name] = values[0].to_s() if values else "?"




MODES = ("deep", "flat")     # run_drc.py --run_mode; the kit's default is deep


def run_drc(gds, run_dir, topcell: str | None = None, table: list | None = None,
            threads: int = 1, mode: str = "deep") -> DrcResult:
    """Run the kit deck on `gds` (top cell `topcell`, default: the file's single top cell)
    in `run_dir` (emptied of old *.lyrdb first) and count the violations per rule.
    One KLayout thread by default: the extra-rules deck in deep mode with 8 threads once
    spun for over 10 minutes on a cell it checks in 25 s with one thread; tests already
    run one DRC per core.  `mode`: the deck's deep (hierarchical) or flat evaluation; the
    same rules either way."""
    if mode not in MODES:
        raise ValueError(f"DRC mode {mode!r}; run_drc.py takes {', '.join(MODES)}")
    gds, topcell = resolve_gds(gds, topcell)
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*.lyrdb"):
        old.unlink()   # stale results must not be counted (or hide a failed run)
    cmd = [kit.kit_python(), str(drc_script()), f"--path={gds}", f"--topcell={topcell}",
           f"--run_dir={run_dir}", "--no_density", f"--density_thr={threads}", f"--run_mode={mode}"]
    cmd += [f"--table={t}" for t in (table or [])]
    print(f"drc: {topcell} ({gds.name}) -> {run_dir}", flush=True)
    t0 = time.time()
    # no time limit here: limits go by count, and CI's own limit catches a hung tool
    with open(run_dir / "run_drc.out", "w") as out:
        proc = subprocess.run(cmd, stdout=out, stderr=subprocess.STDOUT, env=kit.kit_env(), cwd=run_dir)
    result = DrcResult(gds, topcell, run_dir, seconds=time.time() - t0, exit_code=proc.returncode)
    result.lyrdb_files = sorted(run_dir.glob("*.lyrdb"))
    if not result.lyrdb_files:
        raise DrcToolError(f"run_drc.py exit {proc.returncode} and no *.lyrdb in {run_dir}; "
                           f"see {run_dir / 'run_drc.out'}")
    for path in result.lyrdb_files:
        parse_lyrdb(path, result.per_rule, result.first_at)
    if proc.returncode != 0 and result.clean:
        # the deck exits 1 on violations; non-zero with zero items means it broke mid-run
        raise DrcToolError(f"run_drc.py exit {proc.returncode} but 0 items: see {run_dir / 'run_drc.out'}")
    return result


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell_or_gds", help="cell name (build/gds/<cell>.gds) or a GDS path")
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--table", action="append", help="one kit rule table only (iteration aid)")
    ap.add_argument("--mode", choices=MODES, default="deep", help="the deck's evaluation (default: the kit's deep)")
    ap.add_argument("--context", action="store_true",
                    help="check the cell as placed: tap | cell | tap (a tapless cell alone fails LU.a/b)")
    args = ap.parse_args(argv)
    target = args.cell_or_gds
    if args.context:
        from coral.signoff.arrays import in_context
        target = in_context(args.cell_or_gds, Path(args.run_dir))
    result = run_drc(target, args.run_dir, args.topcell, args.table, mode=args.mode)
    print(result.summary())
    return 0 if result.clean else 1


if __name__ == "__main__":
    from coral.cli import run
    run(main)
