"""Originality: our cell must not equal any kit cell.  A KLayout XOR of Activ, GatPoly and
Metal1 against every kit stdcell and IO cell of the same size (prBoundary size, or bbox size),
in each of the four axis-mirror orientations (R0, MX, MY, R180), both aligned at their lower
left corner.  A kit cell whose XOR is empty on all three layers is a copy.

    python -m coral.signoff.originality CELL_OR_GDS [--topcell T]
"""
import argparse
import sys
import time
from dataclasses import dataclass, field

import klayout.db as db

from coral import kit
from coral.signoff.arrays import read_top
from coral.tech import LAYERS

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


@dataclass
class OriginalityResult:
    cell: str
    size: tuple                                     # (w, h) um of our cell
    compared: list = field(default_factory=list)    # kit cells of the same size
    equal: list = field(default_factory=list)       # (kit cell, orientation) with empty XOR
    kit_cells: int = 0
    seconds: float = 0.0

    @property
    def original(self) -> bool:
        return not self.equal

    def summary(self) -> str:
        verdict = "original" if self.original else f"COPY of {self.equal}"
        return (f"originality {self.cell} ({self.size[0]} x {self.size[1]} um): {verdict}; "
                f"{len(self.compared)} same-size kit cell(s) of {self.kit_cells} compared "
                f"{self.compared}; {self.seconds:.1f} s")


def _frames(cell: db.Cell):
    """The boxes a cell may be aligned by: prBoundary and the full bbox."""
    ly = cell.layout()
    pr = cell.bbox_per_layer(ly.layer(*LAYERS["prBoundary"]))
    boxes = [cell.bbox()]
    if not pr.empty():
        boxes.insert(0, pr)
    return boxes


def _regions(cell: db.Cell, frame: db.Box, orientation) -> dict:
    """Flat XOR layers of `cell`, transformed by `orientation` and moved so that the
    transformed frame has its lower left corner at the origin."""
    ly = cell.layout()
    t = db.Trans(orientation, 0, 0)
    moved = frame.transformed(t)
    t = db.Trans(-moved.left, -moved.bottom) * t
    return {name: db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[name]))).transformed(t)
            for name in XOR_LAYERS}


def _size(box: db.Box):
    return (box.width(), box.height())


def _kit_layouts():
    out = []
    for path in (kit.stdcell_gds(), kit.io_gds()):
        if not path.is_file():
            raise kit.NoKit(f"kit GDS missing: {path}")
        ly = db.Layout()
        ly.read(str(path))
        out.append(ly)
    return out


def check_cell(ly: db.Layout, cell: db.Cell, kit_layouts=None) -> OriginalityResult:
    t0 = time.time()
    ours_frames = _frames(cell)
    result = OriginalityResult(cell.name, tuple(round(v * ly.dbu, 3) for v in _size(ours_frames[0])))
    ours = {}   # (frame size) -> regions at R0, aligned at that frame
    for frame in ours_frames:
        ours.setdefault(_size(frame), _regions(cell, frame, db.Trans.R0))
    for kly in kit_layouts or _kit_layouts():
        if abs(kly.dbu - ly.dbu) > 1e-12:
            raise ValueError(f"kit dbu {kly.dbu} differs from ours {ly.dbu}")
        for kcell in kly.each_cell():
            result.kit_cells += 1
            for frame in _frames(kcell):
                if _size(frame) not in ours:
                    continue
                if kcell.name not in result.compared:
                    result.compared.append(kcell.name)
                mine = ours[_size(frame)]
                for oname, orientation in ORIENTATIONS.items():
                    theirs = _regions(kcell, frame, orientation)
                    # sizes: a frame rotated by MX/MY keeps its size, so the alignment holds
                    if all((mine[n] ^ theirs[n]).is_empty() for n in XOR_LAYERS):
                        if (kcell.name, oname) not in result.equal:
                            result.equal.append((kcell.name, oname))
    result.seconds = time.time() - t0
    return result


def check_gds(gds, topcell: str | None = None) -> OriginalityResult:
    return check_cell(*read_top(gds, topcell))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="XOR against same-size kit cells")
    ap.add_argument("cell_or_gds", nargs="+")
    ap.add_argument("--topcell")
    args = ap.parse_args(argv)
    kits = _kit_layouts()
    bad = 0
    for item in args.cell_or_gds:
        result = check_cell(*read_top(item, args.topcell), kits)
        print(result.summary())
        bad += not result.original
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
