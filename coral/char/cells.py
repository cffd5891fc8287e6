"""What each coral cell looks like to characterisation: its pins, rails and function."""
from dataclasses import dataclass


@dataclass(frozen=True)
class ShifterSpec:
    """A one-input level shifter: `inp` on rail `in_rail`, `out` on `out_rail`."""
    name: str
    inp: str = "A"
    out: str = "X"
    in_rail: str = "VDD"
    out_rail: str = "VDDH"
    ground: str = "VSS"
    inverting: bool = False
    kind: str = "LH"          # Liberty level_shifter_type: low to high
    # Supply ranges the cell is meant for (Liberty input/output_voltage_range): the core
    # 1.2 V +-10 % (kit slow 1.08 .. fast 1.32) and the 3.3 V IO supply (kit slow 3.0 .. fast 3.6).
    in_range: tuple = (1.08, 1.32)
    out_range: tuple = (3.0, 3.6)

    @property
    def pg_pins(self):
        return (self.in_rail, self.out_rail, self.ground)

    @property
    def power_pins(self):
        return (self.in_rail, self.out_rail)


@dataclass(frozen=True)
class PhysicalSpec:
    """A cell without signal pins (tap): Liberty gets its pg_pins and area only."""
    name: str
    pg_pins: tuple = ("VDD", "VDDH", "VSS")


CELLS = {
    "coral_ls_up_xc_x1": ShifterSpec("coral_ls_up_xc_x1"),
    "coral_tap_dh": PhysicalSpec("coral_tap_dh"),
}

# Which supply each pg pin is, for voltage_map and pg_pin groups.
PG_TYPES = {"VDD": "primary_power", "VDDH": "primary_power", "VSS": "primary_ground"}


def spec_for(cell):
    try:
        return CELLS[cell]
    except KeyError:
        raise ValueError(f"cell {cell!r} has no characterisation spec; known: {', '.join(CELLS)}") from None
