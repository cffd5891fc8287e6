"""ngspice characterisation of coral cells that have two supply rails (no tool found here
does that: KIT-NOTES).  `characterise()` gives NLDM delay/transition and internal-power
tables, pin capacitance and leakage per state and per rail; `coral.views.liberty` writes
them out.  What a cell looks like to characterisation (pins, rails, function, corners)
comes from its entry in the cell table (coral.cells).
CLI: `python -m coral.char CELL --netlist N --corner typ --out FILE --run-dir D`.
"""
from coral.char.result import CellChar  # noqa: F401
from coral.char.run import characterise, simulate_point  # noqa: F401
