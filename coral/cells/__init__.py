"""The coral cells: name -> builder.  Each builder draws one flat cell from coral PCells."""
import importlib

CELL_MODULES = {
    "coral_tap_dh": "coral.cells.tap_dh",
    "coral_ls_up_xc_x1": "coral.cells.ls_up_xc_x1",
}


def names():
    return list(CELL_MODULES)


def module(name: str):
    if name not in CELL_MODULES:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(CELL_MODULES)}")
    return importlib.import_module(CELL_MODULES[name])
