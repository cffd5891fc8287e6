"""The cell table: the one place a coral cell is declared.

Every step (build, views, DRC / LVS / NW.b1 / QA, extraction and simulation, vectors against
Verilog, Liberty, report, block, faults) loops over CELLS or takes one name; no other module
names a cell.  A new cell is its layout module (coral/cells/<module>.py with build()), its
hand-written CDL (cdl/<name>.cdl) and one entry here.

Pins: signal pins carry a direction and the supply they swing on (Liberty related_power_pin;
the ground is VSS for every cell).  Supplies: every cell has the template's three (VDD, VDDH,
VSS), because the rails and the VDDH track run through every cell.
"""
from dataclasses import dataclass
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CDL_DIR = REPO / "cdl"

# Kinds of cell (Liberty level_shifter_type for the shifters)
UP = "LH"                 # level shifter, low (VDD) to high (VDDH)
DOWN = "HL"               # level shifter, high (VDDH) to low (VDD)
ISOLATION = "isolation"   # clamp on the always-on side
TAP = "tap"               # well and substrate ties, no signal pins
FILL = "fill"
DECAP = "decap"
KINDS = (UP, DOWN, ISOLATION, TAP, FILL, DECAP)
SHIFTERS = (UP, DOWN)

SUPPLIES = ("VDD", "VDDH", "VSS")
GROUND = "VSS"
PG_TYPES = {"VDD": "primary_power", "VDDH": "primary_power", "VSS": "primary_ground"}
# Supply range each power pin is meant for (Liberty input/output_voltage_range): the core
# 1.2 V +-10 % (kit slow 1.08 .. fast 1.32) and the 3.3 V IO supply (kit slow 3.0 .. fast 3.6).
SUPPLY_RANGES = {"VDD": (1.08, 1.32), "VDDH": (3.0, 3.6)}
DIRECTIONS = ("input", "output")
# Faults that every cell of the template gets (coral.signoff.faults)
TEMPLATE_FAULTS = ("vddh_on_rail",)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str        # "input" or "output"
    supply: str           # the rail it swings on (related_power_pin)


@dataclass(frozen=True)
class Cell:
    name: str
    module: str                     # layout module: coral.cells.<module>.build() -> (layout, cell)
    kind: str                       # one of KINDS
    pins: tuple = ()                # signal pins (Pin), inputs first
    function: tuple = ()            # (output pin, Liberty boolean function) pairs
    verilog: str = ""               # body of the behavioural Verilog model (gate primitives)
    corners: tuple = ()             # characterised corners (coral.sim.ngspice.CORNERS); () = physical only
    faults: tuple = ()              # coral.signoff.faults planted on this cell in CI

    def __post_init__(self):
        problems = []
        if not self.name.startswith("coral_"):
            problems.append("name must start with 'coral_'")
        if self.kind not in KINDS:
            problems.append(f"kind {self.kind!r} is not one of {KINDS}")
        for p in self.pins:
            if p.direction not in DIRECTIONS or p.supply not in SUPPLY_RANGES:
                problems.append(f"pin {p.name}: direction {p.direction!r} / supply {p.supply!r}")
        outs = {p.name for p in self.pins if p.direction == "output"}
        if {o for o, _ in self.function} != outs:
            problems.append(f"function {self.function} does not give every output {sorted(outs)}")
        if self.pins and not self.verilog:
            problems.append("a cell with signal pins needs its Verilog model")
        if self.kind in SHIFTERS and (len(self.inputs) != 1 or len(self.outputs) != 1):
            problems.append("a level shifter has one input and one output")
        if problems:
            raise ValueError(f"cell table entry {self.name}: " + "; ".join(problems))

    # --- pins
    @property
    def inputs(self):
        return tuple(p for p in self.pins if p.direction == "input")

    @property
    def outputs(self):
        return tuple(p for p in self.pins if p.direction == "output")

    def pin(self, name):
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"{self.name} has no signal pin {name!r}; pins: {[p.name for p in self.pins]}")

    @property
    def pg_pins(self):
        return SUPPLIES

    @property
    def cdl(self) -> Path:
        return CDL_DIR / f"{self.name}.cdl"

    @property
    def characterised(self) -> bool:
        return bool(self.corners)

    @property
    def is_shifter(self) -> bool:
        return self.kind in SHIFTERS

    @property
    def is_tap(self) -> bool:
        return self.kind == TAP

    @property
    def has_devices(self) -> bool:
        """Its CDL holds at least one device: the kit LVS deck extracts nothing for a cell
        without (a tap is checked beside a partner that has some), Magic neither."""
        return bool(_cdl_devices(self.cdl, self.name))

    # --- one-input one-output cells (shifters): what characterisation and benches use
    @property
    def inp(self):
        return self.inputs[0].name

    @property
    def out(self):
        return self.outputs[0].name

    @property
    def in_rail(self):
        return self.inputs[0].supply

    @property
    def out_rail(self):
        return self.outputs[0].supply

    @property
    def ground(self):
        return GROUND

    @property
    def power_pins(self):
        """The supplies a signal of this cell draws from (input side first)."""
        return tuple(dict.fromkeys(p.supply for p in self.pins))

    @property
    def inverting(self) -> bool:
        fn = dict(self.function)[self.out].replace(" ", "")
        if fn == self.inp:
            return False
        if fn in (f"!{self.inp}", f"!({self.inp})"):
            return True
        raise ValueError(f"{self.name}: function {fn!r} is neither {self.inp} nor its inverse")

    @property
    def in_range(self):
        return SUPPLY_RANGES[self.in_rail]

    @property
    def out_range(self):
        return SUPPLY_RANGES[self.out_rail]


CELLS = (
    # each edge keep-out is cut (keepout_*) on a cell that sits right at it: the tap's
    # ThickGateOx and island; the shifter's margin devices; pSD, which no cell brings near an
    # edge, is planted on the tap
    Cell("coral_tap_dh", "coral.cells.tap_dh", TAP,
         faults=TEMPLATE_FAULTS + ("hv_tie_removed", "keepout_tgo", "keepout_psd", "keepout_nwell")),
    Cell("coral_ls_up_xc_x1", "coral.cells.ls_up_xc_x1", UP,
         pins=(Pin("A", "input", "VDD"), Pin("X", "output", "VDDH")),
         function=(("X", "A"),),
         verilog="buf (X, A);",
         corners=("typ", "slow"),
         faults=TEMPLATE_FAULTS + ("spacing_cut", "contact_removed", "input_swapped", "inner_node_cut",
                                   "hv_tie_removed", "nwell_gap", "lef_pin_moved",
                                   "liberty_delay_halved", "keepout_hv_activ")),
    Cell("coral_ls_up_lp_x1", "coral.cells.ls_up_lp_x1", UP,
         pins=(Pin("A", "input", "VDD"), Pin("X", "output", "VDDH")),
         function=(("X", "A"),),
         verilog="buf (X, A);",
         corners=("typ", "slow"),
         faults=TEMPLATE_FAULTS + ("contact_removed", "inner_node_cut", "hv_tie_removed")),
)

def _cdl_devices(path: Path, name: str) -> list:
    """Device lines (M..., X...) of `.SUBCKT name` in a CDL file."""
    if not path.is_file():
        raise FileNotFoundError(f"cell {name}: its CDL {path} does not exist")
    inside, devices = False, []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = len(words) > 1 and words[1] == name
        elif head == ".ENDS":
            inside = False
        elif inside and head[0] in "MX":
            devices.append(line)
    return devices


_BY_NAME = {c.name: c for c in CELLS}
if len(_BY_NAME) != len(CELLS):
    raise ValueError("cell table: a name is declared twice")


def names(kind=None):
    """Cell names in table order, optionally of one kind (or a tuple of kinds)."""
    kinds = (kind,) if isinstance(kind, str) else kind
    return [c.name for c in CELLS if kinds is None or c.kind in kinds]


def get(name) -> Cell:
    try:
        return _BY_NAME[name]
    except KeyError:
        raise KeyError(f"unknown cell {name!r}; known cells: {', '.join(_BY_NAME)}") from None


def cells(kind=None):
    return [get(n) for n in names(kind)]


def tapless():
    """Names of the cells that tie no wells themselves (every cell but the tap): they are
    signed off beside the tap."""
    return [c.name for c in CELLS if not c.is_tap]


def characterised(corner=None):
    """Names of the characterised cells (at `corner`, when given), in table order."""
    return [c.name for c in CELLS if c.characterised and (corner is None or corner in c.corners)]


def corners():
    """Every corner some cell is characterised at (one Liberty library each), in table order."""
    return list(dict.fromkeys(k for c in CELLS for k in c.corners))


def the_tap() -> Cell:
    """The library's double-height tap (the cell tapless cells are checked beside)."""
    taps = cells(TAP)
    if len(taps) != 1:
        raise ValueError(f"the cell table declares {len(taps)} taps; the sign-off needs exactly one")
    return taps[0]
