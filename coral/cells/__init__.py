"""The coral cells: the cell table (coral.cells.table) and access to each cell's layout module."""
import importlib

from coral.cells.table import (  # noqa: F401
    CELLS, DECAP, DOWN, FILL, ISOLATION, KINDS, TAP, UP, Below, Cell, Pin, cells, central, characterised, corners, get,
    names, tapless, the_tap)


def module(name: str):
    """The layout module of a cell (its build() draws the flat cell)."""
    return importlib.import_module(get(name).module)
