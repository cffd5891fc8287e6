"""The coral cells: the cell table (coral.cells.table) and access to each cell's layout module."""
import importlib

from coral.cells.table import CELLS, Cell, Pin, cells, get, names, the_tap  # noqa: F401


def module(name: str):
    """The layout module of a cell (its build() draws the flat cell)."""
    return importlib.import_module(get(name).module)
