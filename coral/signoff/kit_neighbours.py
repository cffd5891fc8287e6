"""What the kit's stdcells bring to a coral cell's left and right edges, measured from
sg13g2_stdcell.gds.

A kit cell beside a double-height coral cell sits R0 in the lower row and MX (flipped) in the
upper row, on the left or on the right.  For each edge limit of the template (coral/tech.py
KIT_EDGE_LIMITS: a rule, the kit layer it is measured against and the band of the coral cell
it governs) this module finds the smallest inset from the cell edge at which the rule holds
against every kit cell in every one of those four places.  tech.py states the results; a test
measures again and compares, so a keep-out is never looser or tighter than the kit requires.

    python -m coral.signoff.kit_neighbours        prints each limit, its worst kit cell, and tech.py's value
"""
import sys
from dataclasses import dataclass

import klayout.db as db

from coral import kit
from coral.tech import GRID, KIT_EDGE_LIMITS, LAYERS, TEMPLATE as T, to_dbu

FAR = to_dbu(20.0)        # the coral strip reaches this far from the edge (beyond any kit reach)
_STEP = to_dbu(GRID)


@dataclass
class Measured:
    key: str             # KitEdgeLimit.key
    rule: str
    um: float            # the smallest inset (on the 0.005 grid) that holds against every kit cell
    worst: tuple         # (kit cell, place) that sets it


def _kit_regions(ly: db.Layout, cell: db.Cell) -> dict:
    """Kit layers of one cell, merged, in its own coordinates; 'NAct_PWell' is N+ Activ
    outside NWell and pSD (an nmos or a substrate-side N+ region), 'Gate' GatPoly over Activ,
    'pSD_off_rails' pSD without the strip over the VSS rail (the template draws the same strip:
    the two merge, so the kit's strip reaching past its edge makes no space to ours)."""
    r = {name: db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name]))).merged()
         for name in ("Activ", "NWell", "pSD", "GatPoly")}
    r["NAct_PWell"] = r["Activ"] - r["NWell"] - r["pSD"]
    strip = to_dbu(T.psd_rail_half)
    r["pSD_off_rails"] = r["pSD"] - db.Region(db.Box(-FAR, -strip, cell.bbox().right + FAR, strip))
    r["Gate"] = r["GatPoly"] & r["Activ"]
    return r


def placements(width: int):
    """The four places of a kit cell `width` dbu wide beside a coral cell whose left edge is
    x = 0: left or right (a right neighbour is mirrored onto the left, facing the same edge),
    lower row R0 or upper row MX.  Yields (name, transformation)."""
    h = to_dbu(T.height)
    for side, flip in (("left", db.Trans(-width, 0)), ("right", db.Trans(db.Trans.M90, 0, 0))):
        yield f"{side}/lower R0", flip
        yield f"{side}/upper MX", flip * db.Trans(db.Trans.M0, 0, h)


def _holds(kit_shapes: db.Region, strip: db.Region, space: int) -> bool:
    if not (kit_shapes & strip).is_empty():
        return False
    if space <= 0:
        return True
    return kit_shapes.separation_check(strip, space, False, db.Metrics.Euclidian).is_empty()


def min_inset(kit_shapes: db.Region, y0: float, y1: float, space: float) -> int:
    """Smallest inset d (dbu, on the grid) so that the strip [d, FAR] x [y0, y1] keeps `space`
    from kit_shapes (Euclidean) and does not overlap them."""
    if kit_shapes.is_empty():
        return 0
    box = lambda d: db.Region(db.Box(d, to_dbu(y0), FAR, to_dbu(y1)))  # noqa: E731
    sp = to_dbu(space)
    lo, hi = 0, FAR // 2
    if _holds(kit_shapes, box(lo), sp):
        return 0
    while hi - lo > _STEP:                      # invariant: lo fails, hi holds
        mid = (lo + hi) // 2 // _STEP * _STEP
        if mid <= lo:
            mid = lo + _STEP
        if _holds(kit_shapes, box(mid), sp):
            hi = mid
        else:
            lo = mid
    return hi


def measure(kit_gds=None) -> list:
    """One Measured per KIT_EDGE_LIMITS entry, over every top cell of the kit stdcell GDS."""
    path = kit_gds or kit.stdcell_gds()
    if not path.is_file():
        raise kit.NoKit(f"kit stdcell GDS missing: {path}")
    ly = db.Layout()
    ly.read(str(path))
    pr = ly.layer(*LAYERS["prBoundary"])
    results = {lim.key: Measured(lim.key, lim.rule, 0.0, ("", "")) for lim in KIT_EDGE_LIMITS}
    for cell in sorted(ly.top_cells(), key=lambda c: c.name):
        box = cell.bbox_per_layer(pr)
        if box.empty() or box.left != 0 or box.bottom != 0:
            raise ValueError(f"kit cell {cell.name}: prBoundary {box} not at the origin")
        regions = _kit_regions(ly, cell)
        for place, trans in placements(box.width()):
            for lim in KIT_EDGE_LIMITS:
                d = min_inset(regions[lim.kit_layer].transformed(trans), lim.y0, lim.y1, lim.space) * ly.dbu
                if d > results[lim.key].um + 1e-9:
                    results[lim.key] = Measured(lim.key, lim.rule, round(d, 3), (cell.name, place))
    return [results[lim.key] for lim in KIT_EDGE_LIMITS]


def main() -> int:
    stated = {lim.key: lim for lim in KIT_EDGE_LIMITS}
    bad = 0
    for m in measure():
        lim = stated[m.key]
        ok = abs(m.um - lim.um) < 1e-9
        bad += not ok
        print(f"{m.rule:10s} {lim.what:34s} measured {m.um:.3f} um (worst {m.worst[0]} {m.worst[1]}); "
              f"tech.py {lim.um:.3f} um {'' if ok else '  <-- DIFFERS'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
