"""Build cell layouts: build/gds/<cell>.gds (top cell = cell name) for every cell or the named ones,
and, when every cell is built, the library GDS build/coral_sg13g2.gds (every cell as a top cell:
what a flow merges into a block, ADDITIONAL_GDS of flow/coral.mk).

    python -m coral.build [CELL ...] [--out build/gds] [--library build/coral_sg13g2.gds]
    python -m coral.build --library-only     the library GDS from the cells in --out (make)
"""
import argparse
import os
import sys
import tempfile
from pathlib import Path

from coral import cells, tech

LIBRARY_GDS = Path("build") / f"{tech.LIB_NAME}.gds"


def _write_atomic(layout, target: Path) -> Path:
    """Write a layout so that no half-written GDS is ever left behind."""
    target.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(suffix=".gds", dir=target.parent)
    os.close(fd)
    try:
        layout.write(tmp)
        os.replace(tmp, target)
    finally:
        if os.path.exists(tmp):
            os.unlink(tmp)
    return target


def build_cell(name: str, out_dir: Path) -> Path:
    """Draw one cell and write it to out_dir/<name>.gds."""
    layout, cell = cells.module(name).build()
    return _write_atomic(layout, out_dir / f"{name}.gds")


def build_library(cell_gds: list, target: Path) -> Path:
    """One GDS with every cell of the table as a top cell.  A cell name met twice (a sub-cell
    of two cells with the same name) would merge two layouts: an error, not a merge."""
    import klayout.db as db
    library = db.Layout()
    for path in cell_gds:
        part = db.Layout()
        part.read(str(path))
        clash = {c.name for c in part.each_cell()} & {c.name for c in library.each_cell()}
        if clash:
            raise ValueError(f"{path}: cell names {sorted(clash)} already in the library")
        if library.dbu != part.dbu:
            raise ValueError(f"{path}: dbu {part.dbu}, the library's {library.dbu}")
        library.read(str(path))
    return _write_atomic(library, target)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cells", nargs="*", help=f"cells to build (default: all of {', '.join(cells.names())})")
    ap.add_argument("--out", default="build/gds", type=Path)
    ap.add_argument("--library", default=LIBRARY_GDS, type=Path,
                    help="the library GDS, written when every cell is built")
    ap.add_argument("--library-only", action="store_true",
                    help="only write the library GDS, from the built cells in --out")
    args = ap.parse_args(argv)
    if args.library_only:
        missing = [n for n in cells.names() if not (args.out / f"{n}.gds").is_file()]
        if missing:
            sys.exit(f"error: cells not built in {args.out}: {', '.join(missing)}")
        path = build_library([args.out / f"{n}.gds" for n in cells.names()], args.library)
        print(f"[cells] library -> {path}", flush=True)
        return
    names = args.cells or cells.names()
    try:
        for name in names:
            cells.module(name)          # unknown names fail before anything is written
        for name in names:
            path = build_cell(name, args.out)
            print(f"[cells] {name} -> {path}", flush=True)
        if set(names) == set(cells.names()):
            path = build_library([args.out / f"{n}.gds" for n in cells.names()], args.library)
            print(f"[cells] library -> {path}", flush=True)
    except (KeyError, ValueError) as err:
        sys.exit(f"error: {err.args[0] if err.args else err}")


if __name__ == "__main__":
    main()
