"""python -m coral.char CELL --netlist N --corner typ --out FILE.json --run-dir D [--workers K]"""
import argparse
import sys
import time

from coral.char.run import characterise


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m coral.char", description=__doc__)
    ap.add_argument("cell")
    ap.add_argument("--netlist", required=True, help="CDL or SPICE file holding .subckt CELL")
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--out", required=True, help="results as JSON (coral.char.CellChar)")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--workers", type=int, default=None, help="default: number of CPUs")
    args = ap.parse_args(argv)
    t0 = time.time()
    char = characterise(args.cell, args.netlist, args.corner, args.run_dir, workers=args.workers)
    char.save(args.out)
    print(f"[char] {args.cell} {char.corner_name}: wrote {args.out} in {time.time() - t0:.1f} s")
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
