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
class CellChar:
    cell: str
    corner: str                 # key of coral.sim.ngspice.CORNERS ("typ", "slow")
    corner_name: str            # e.g. typ_1p20V_3p30V_27C
    process: str                # kit model section, e.g. mos_tt
    temperature: float
    rails: dict                 # pg pin -> volts
    slews: list                 # index_1, ns (20-80 %)
    loads: list                 # index_2, pF
    tables: dict = field(default_factory=dict)   # name -> [[value per load] per slew]
    power: dict = field(default_factory=dict)    # "rise_power"/"fall_power" -> {rail: table}
    rise_capacitance: float = 0.0                # pF
    fall_capacitance: float = 0.0
    leakage: dict = field(default_factory=dict)  # "when" -> {rail: pW}
    netlist: str = ""

    @property
    def capacitance(self):
        return 0.5 * (self.rise_capacitance + self.fall_capacitance)

    def cell_leakage(self):
        """Mean over the states of the summed rails, pW."""
        sums = [sum(per_rail.values()) for per_rail in self.leakage.values()]
        return sum(sums) / len(sums)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path):
        return cls(**json.loads(Path(path).read_text()))
