"""The KLayout library 'coral': our PCells, also visible in the KLayout GUI
(load this module as a macro, or `import coral.primitives.library`)."""
import klayout.db as db

from coral.primitives.contacts import GateContactPCell, TieRowPCell
from coral.primitives.frame import FramePCell
from coral.primitives.mos_stack import MosStackPCell

LIBRARY_NAME = "coral"


class CoralLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "coral-lift primitives for IHP SG13G2 double-height cells"
        self.layout().dbu = 0.001
        self.layout().register_pcell("DoubleHeightFrame", FramePCell())
        self.layout().register_pcell("MosStack", MosStackPCell())
        self.layout().register_pcell("TieRow", TieRowPCell())
        self.layout().register_pcell("GateContact", GateContactPCell())
        self.register(LIBRARY_NAME)


_library = None


def library() -> db.Library:
    """Register the library once per process and return it."""
    global _library
    if _library is None:
        _library = db.Library.library_by_name(LIBRARY_NAME) or CoralLibrary()
    return _library


def place(cell: db.Cell, pcell: str, params: dict, x=0.0, y=0.0):
    """Instantiate a coral PCell variant in `cell` at (x, y) um; bad parameters raise."""
    lib = library()
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise KeyError(f"no PCell {pcell!r} in library {LIBRARY_NAME!r}")
    variant = cell.layout().create_cell(pcell, LIBRARY_NAME, params)
    if variant is None:
        raise ValueError(f"PCell {pcell} rejected {params}")
    cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(int(round(x * 1000)), int(round(y * 1000)))))
    return variant
