"""Characterisation results of one cell at one corner, in Liberty units
(ns, pF, pJ for internal energy per transition, pW for leakage)."""
import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

# Slew thresholds and the delay threshold, % of the pin's own rail (as the kit's Liberty).
SLEW_LOW_PCT = 20.0
SLEW_HIGH_PCT = 80.0
DELAY_PCT = 50.0

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class ArcChar:
    """One timing arc: `out` follows `pin` (coral.cells.logic.Arc), the other inputs held."""
    pin: str
    out: str
    sense: str                                   # positive_unate / negative_unate
    when: str = ""                               # the side inputs, Liberty syntax ("" none)
    tables: dict = field(default_factory=dict)   # name -> [[value per load] per slew]
    power: dict = field(default_factory=dict)    # "rise_power"/"fall_power" -> {rail: table}


@dataclass
class CellChar:
    cell: str
    corner: str                 # key of coral.sim.ngspice.CORNERS ("typ", "slow")
    corner_name: str            # e.g. typ_1p20V_3p30V_27C
    process: str                # kit model section, e.g. mos_tt
    temperature: float
    rails: dict                 # pg pin -> volts
    slews: list                 # index_1, ns (20-80 %)
    loads: list                 # index_2, pF
    arcs: list = field(default_factory=list)         # ArcChar, in the cell table's arc order
    capacitance: dict = field(default_factory=dict)  # input pin -> {"rise": pF, "fall": pF}
    leakage: dict = field(default_factory=dict)      # "when" (every input state) -> {rail: pW}
    netlist: str = ""

    def arc(self, pin, out=None) -> ArcChar:
        for a in self.arcs:
            if a.pin == pin and (out is None or a.out == out):
                return a
        raise KeyError(f"{self.cell}: no characterised arc from {pin}; arcs from {[a.pin for a in self.arcs]}")

    def pin_capacitance(self, pin):
        return 0.5 * (self.capacitance[pin]["rise"] + self.capacitance[pin]["fall"])

    def cell_leakage(self):
        """Mean over the states of the summed rails, pW."""
        sums = [sum(per_rail.values()) for per_rail in self.leakage.values()]
        return sum(sums) / len(sums)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        data["arcs"] = [ArcChar(**a) for a in data.get("arcs", [])]
        return cls(**data)
