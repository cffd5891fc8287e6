"""A level shifter's Liberty voltage ranges are a claim: at the four corners of its input x
output range, in the kit's process sections (tt ss ff sf fs) at -40 and 125 C, its vectors
(coral.sim.bench.short_sequence: both edges, both levels held) follow its function.  The ranges
are read from the committed Liberty file.  One ngspice process per process section runs its
eight points in turn (coral.sim.bench.vectors_at); each point gets its own report line.

    python -m coral.sim.ranges CELL NETLIST --run-dir D [--process tt ...] [--temp -40 ...]
"""
import argparse
import re
from pathlib import Path

from coral import cells
from coral.sim import bench, ngspice
from coral.views import liberty

REPO = Path(__file__).resolve().parents[2]


class RangeError(RuntimeError):
    pass


def liberty_ranges(cell: str, views_dir: Path = REPO / "views") -> tuple:
    """(input_voltage_range, output_voltage_range) of `cell` in its first corner's library."""
    c = cells.get(cell)
    if not (c.is_shifter and c.characterised):
        raise RangeError(f"{cell} is not a characterised level shifter: no voltage ranges; shifters: "
                         f"{', '.join(n for n in cells.characterised() if cells.get(n).is_shifter)}")
    path = liberty.library_path(c.corners[0], views_dir)
    body = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", Path(path).read_text(), re.S)
    if not body:
        raise RangeError(f"{cell} is not in {path} (make lib)")
    ranges = []
    for what in ("input_voltage_range", "output_voltage_range"):
        m = re.search(rf"{what} \(([-\d.eE+]+), ([-\d.eE+]+)\);", body.group(1))
        if not m:
            raise RangeError(f"{path}: {cell} has no {what}")
        ranges.append((float(m.group(1)), float(m.group(2))))
    return tuple(ranges)


def corners(cell: str, process: str, temp: float, views_dir: Path = REPO / "views") -> list:
    """The four range corners of `cell` in one process section at one temperature."""
    c = cells.get(cell)
    (in_lo, in_hi), (out_lo, out_hi) = liberty_ranges(cell, views_dir)
    out = []
    for v_in in (in_lo, in_hi):
        for v_out in (out_lo, out_hi):
            rails = {c.in_rail: v_in, c.out_rail: v_out}
            out.append(ngspice.range_corner(process, temp, rails["VDD"], rails["VDDH"]))
    return out


def _line(cell: str, point, ok: bool) -> str:
    """The report line of one point: its verdict, and for a point that works the first edges'
    delays (they differ from point to point: the point really moved)."""
    if not ok:
        return f"[ranges] {cell} {point.corner.name}: FAIL"
    delays = ", ".join(f"{k} {v * 1e12:.0f} ps" for k, v in (("tpLH", point.tplh), ("tpHL", point.tphl))
                       if v is not None)
    return f"[ranges] {cell} {point.corner.name}: ok" + (f" ({delays})" if delays else "")


def check_corners(cell: str, netlist: Path, crns: list, run_dir: Path, name: str = "ranges") -> tuple:
    """(failures, points): bench.short_sequence at each corner of `crns` (one process section)
    in one ngspice process; a failure names its corner: 'corner: sampled bits (want ...)'."""
    seq = bench.short_sequence(cell)
    want = bench.expected(cell, seq)
    failed, points = [], bench.vectors_at(cell, netlist, crns, run_dir, seq, name=name)
    for point in points:
        ok = point.error is None and point.bits == want
        print(_line(cell, point, ok), flush=True)
        if not ok:
            got = point.error or "".join(map(str, point.bits))
            failed.append(f"{point.corner.name}: {got} (want {''.join(map(str, want))})")
    return failed, points


def check(cell: str, netlist: Path, run_dir: Path, processes=ngspice.PROCESSES, temps=ngspice.RANGE_TEMPS,
          views_dir: Path = REPO / "views") -> list:
    """Failures ('corner: sampled bits') over the range corners; [] = functional everywhere.
    One ngspice process per process section runs its temperatures x supply corners in turn."""
    failed = []
    for process in processes:
        crns = [k for temp in temps for k in corners(cell, process, temp, views_dir)]
        failed += check_corners(cell, netlist, crns, Path(run_dir) / process)[0]
    return failed


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m coral.sim.ranges", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("cell")
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--run-dir", type=Path, required=True)
    ap.add_argument("--process", action="append", choices=ngspice.PROCESSES)
    ap.add_argument("--temp", action="append", type=float)
    a = ap.parse_args(argv)
    failed = check(a.cell, a.netlist, a.run_dir, a.process or ngspice.PROCESSES, a.temp or ngspice.RANGE_TEMPS)
    print(f"[ranges] {a.cell}: {'PASS' if not failed else f'FAIL at {len(failed)} corner(s)'}")
    for f in failed:
        print(f"  {f}")
    return 1 if failed else 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
