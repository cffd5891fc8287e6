"""Build cell layouts: build/gds/<cell>.gds (top cell = cell name) for every cell or the named ones.

    python -m coral.build [CELL ...] [--out build/gds]
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

from coral import cells


def build_cell(name: str, out_dir: Path) -> Path:
    """Draw one cell and write it atomically (no half-written GDS is ever left behind)."""
    module = cells.module(name)
    layout, cell = module.build()
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.gds"
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=out_dir)
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, target)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return target


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help=f"cells to build (default: all of {', '.join(cells.names())})")
    ap.add_argument("--out", default="build/gds", type=Path)
    args = ap.parse_args(argv)
    names = args.cells or cells.names()
    try:
        for name in names:
            cells.module(name)          # unknown names fail before anything is written
        for name in names:
            path = build_cell(name, args.out)
            print(f"[cells] {name} -> {path}", flush=True)
    except (KeyError, ValueError) as err:
        sys.exit(f"error: {err.args[0] if err.args else err}")


if __name__ == "__main__":
    main()
