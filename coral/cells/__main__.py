"""List the cells of the table, one name a line, for make and scripts.

    python -m coral.cells                       every cell
    python -m coral.cells --kind LH --kind HL   cells of these kinds
    python -m coral.cells --characterised       cells with Liberty tables (--corner C: at C)
    python -m coral.cells --devices             cells whose CDL holds devices (extraction)
    python -m coral.cells --tapless             every cell but the tap
    python -m coral.cells --central             the central set (signed off first in CI)
    python -m coral.cells --further             every cell outside it
    python -m coral.cells --corners             the corners of the Liberty libraries
    python -m coral.cells --make                the table as make variables (build/cells.mk)
    python -m coral.cells [filters] NAME ...    check that each NAME is a known cell the
                                                filters take, and print it (exit 2 if not)
"""
import argparse

from coral import cells


def select(kinds=(), characterised=False, corner=None, devices=False, tapless=False, central=None):
    """Cell entries of the table that pass every given filter, in table order."""
    out = []
    for c in cells.cells():
        if kinds and c.kind not in kinds:
            continue
        if (characterised or corner) and not (c.characterised and (corner is None or corner in c.corners)):
            continue
        if devices and not c.has_devices:
            continue
        if tapless and c.is_tap:
            continue
        if central is not None and c.central != central:
            continue
        out.append(c)
    return out


def make_variables() -> str:
    """The cell table as GNU make variables, for the Makefile's file targets: every cell, the
    cells with devices (extracted), the characterised ones, and per Liberty corner its file
    and its cells."""
    from coral.views import liberty
    lines = [f"CELLS := {' '.join(cells.names())}",
             f"DEVICE_CELLS := {' '.join(c.name for c in select(devices=True))}",
             f"CHAR_CELLS := {' '.join(c.name for c in select(characterised=True))}",
             f"TAPLESS_CELLS := {' '.join(c.name for c in select(tapless=True))}",
             f"LIB_CORNERS := {' '.join(cells.corners())}"]
    for k in cells.corners():
        lines += [f"LIB_{k} := {liberty.library_path(k)}",
                  f"CELLS_{k} := {' '.join(c.name for c in select(corner=k))}"]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m coral.cells", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("names", nargs="*", help="cells to check against the filters")
    ap.add_argument("--kind", action="append", default=[], choices=cells.KINDS)
    ap.add_argument("--characterised", action="store_true")
    ap.add_argument("--corner")
    ap.add_argument("--devices", action="store_true")
    ap.add_argument("--tapless", action="store_true")
    ap.add_argument("--corners", action="store_true", help="print the library corners instead")
    ap.add_argument("--make", action="store_true", help="print the table as make variables instead")
    group = ap.add_mutually_exclusive_group()
    group.add_argument("--central", dest="central", action="store_const", const=True)
    group.add_argument("--further", dest="central", action="store_const", const=False)
    args = ap.parse_args(argv)
    if args.make:
        print(make_variables(), end="")
        return 0
    if args.corners:
        print("\n".join(cells.corners()))
        return 0
    filters = [f for f, on in (("kind " + "/".join(args.kind), args.kind), ("characterised", args.characterised),
                               (f"corner {args.corner}", args.corner), ("with devices", args.devices),
                               ("tapless", args.tapless),
                               ("central" if args.central else "further", args.central is not None)) if on]
    chosen = [c.name for c in select(args.kind, args.characterised, args.corner, args.devices, args.tapless,
                                     args.central)]
    for name in args.names:
        cells.get(name)          # unknown: KeyError naming the known cells
        if name not in chosen:
            raise ValueError(f"cell {name!r} is not one of the cells this step takes "
                             f"({', '.join(filters)}): {', '.join(chosen) or 'none'}")
    print("\n".join(args.names or chosen))
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
