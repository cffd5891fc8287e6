"""The cell table's functions: Liberty boolean syntax is evaluated, every arc gets its sense and
side inputs, and a table entry that cannot be characterised is refused with the reason."""
import pytest

from coral import cells
from coral.cells import logic
from coral.cells.table import ISOLATION, UP, Cell, Pin


def test_liberty_operators():
    assert logic.evaluate("A & !ISO", {"A": 1, "ISO": 0}) == 1
    assert logic.evaluate("A B + !C", {"A": 0, "B": 1, "C": 0}) == 1      # space is AND, + is OR
    assert logic.evaluate("(A | B)' ^ C", {"A": 0, "B": 0, "C": 1}) == 0
    with pytest.raises(logic.LogicError, match="unknown operator '%'"):
        logic.evaluate("A % B", {"A": 1, "B": 1})


def test_arcs_of_an_and_with_an_inverted_input():
    a = logic.arc("(A & !ISO)", "X", ["A", "ISO"], "A")
    iso = logic.arc("(A & !ISO)", "X", ["A", "ISO"], "ISO")
    assert (a.sense, a.side, a.when) == ("positive_unate", (("ISO", 0),), "!ISO")
    assert (iso.sense, iso.side, iso.when) == ("negative_unate", (("A", 1),), "A")


def test_binate_and_unused_inputs_are_refused():
    with pytest.raises(logic.LogicError, match="binate in A"):
        logic.arc("A ^ B", "X", ["A", "B"], "A")
    with pytest.raises(ValueError, match=r"function of X uses \['A'\], the inputs are \['A', 'B'\]"):
        Cell("coral_t", "m", UP, pins=(Pin("A", "input", "VDD"), Pin("B", "input", "VDD"),
                                       Pin("X", "output", "VDDH")), function=(("X", "A"),), verilog="x")


def test_an_isolation_cell_names_its_enable():
    with pytest.raises(ValueError, match="exactly one input with role 'enable'"):
        Cell("coral_t", "m", ISOLATION, pins=(Pin("A", "input", "VDDH"), Pin("ISO", "input", "VDDH"),
                                              Pin("X", "output", "VDDH")), function=(("X", "A & !ISO"),),
             verilog="x")


def test_every_table_cell_with_pins_has_its_arcs():
    for c in cells.cells():
        if c.pins:
            assert {a.pin for a in c.arcs} == {p.name for p in c.inputs}, c.name
            assert c.data_arc.pin == c.inp and not c.pin(c.inp).role
