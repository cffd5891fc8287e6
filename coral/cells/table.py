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

from coral.cells import logic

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
# Pin roles: "" a data pin; "enable" the pin that clamps the output (Liberty
# isolation_cell_enable_pin on an isolation cell)
ROLES = ("", "enable")
# Faults that every cell of the template gets (coral.signoff.faults)
TEMPLATE_FAULTS = ("vddh_on_rail",)


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str        # "input" or "output"
    supply: str           # the rail it swings on (related_power_pin)
    role: str = ""        # ROLES: "" data, "enable" the clamp / isolation enable


@dataclass(frozen=True)
class Below:
    """A goal: each of `figures` (coral.sim.bench figure names: i_vddh_a0 the static VDDH
    current with A low, e_vddh the VDDH energy per cycle, tplh...) below the `reference` cell's,
    both extracted and measured on the same bench at each corner.  A miss is a row of UNMET.md."""
    reference: str
    figures: tuple

    def key(self, figure: str) -> str:
        """The figure's key in the report (coral.report.figures_of)."""
        unit = {"i": "pa", "e": "pj", "p": "uw"}.get(figure.split("_")[0], "ps")
        return f"{figure}_{unit}"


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
    central: bool = False           # one of the mission's central set: signed off first in CI
    below: tuple = ()               # Below goals
    deck: str = ""                  # the converter report's deck the circuit comes from (coral.reference)

    def __post_init__(self):
        problems = []
        if not self.name.startswith("coral_"):
            problems.append("name must start with 'coral_'")
        if self.kind not in KINDS:
            problems.append(f"kind {self.kind!r} is not one of {KINDS}")
        for p in self.pins:
            if p.direction not in DIRECTIONS or p.supply not in SUPPLY_RANGES or p.role not in ROLES:
                problems.append(f"pin {p.name}: direction {p.direction!r} / supply {p.supply!r} / role {p.role!r}")
        outs = {p.name for p in self.pins if p.direction == "output"}
        if {o for o, _ in self.function} != outs:
            problems.append(f"function {self.function} does not give every output {sorted(outs)}")
        ins = [p.name for p in self.pins if p.direction == "input"]
        for o, fn in self.function:
            try:
                used = logic.pins_of(fn)
                if used != set(ins):
                    problems.append(f"function of {o} uses {sorted(used)}, the inputs are {ins}")
                else:
                    for i in ins:
                        logic.arc(fn, o, ins, i)
            except logic.LogicError as err:
                problems.append(str(err))
        if self.kind == ISOLATION and [p.role for p in self.pins if p.direction == "input"].count("enable") != 1:
            problems.append("an isolation cell has exactly one input with role 'enable'")
        if self.pins and not [p for p in self.pins if p.direction == "input" and not p.role]:
            problems.append("a cell with signal pins needs a data input (role '')")
        if self.pins and not self.verilog:
            problems.append("a cell with signal pins needs its Verilog model")
        if self.kind in SHIFTERS and (len(self.inputs) != 1 or len(self.outputs) != 1):
            problems.append("a level shifter has one input and one output")
        for goal in self.below:
            if not (isinstance(goal, Below) and goal.figures and goal.reference != self.name):
                problems.append(f"below goal {goal!r}: a Below with figures and another cell")
        if self.below and not self.corners:
            problems.append("below goals need a characterised cell")
        if self.deck and not self.deck.startswith("LC."):
            problems.append(f"deck {self.deck!r}: a label of the converter report (LC.FIG3, ... LC.FIX)")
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

    # --- arcs: how each output follows each input (from the function; coral.cells.logic)
    @property
    def arcs(self) -> tuple:
        """Every timing arc, per output, inputs in table order."""
        ins = [p.name for p in self.inputs]
        return tuple(logic.arc(fn, o, ins, i) for o, fn in self.function for i in ins)

    def arc(self, pin: str, out: str | None = None) -> logic.Arc:
        out = out or self.out
        for a in self.arcs:
            if a.pin == pin and a.out == out:
                return a
        raise KeyError(f"{self.name} has no arc {pin} -> {out}; arcs: {[f'{a.pin}->{a.out}' for a in self.arcs]}")

    @property
    def data_arc(self) -> logic.Arc:
        """The arc of the data input: the cell's delays in reports (tpLH / tpHL) are its."""
        return self.arc(self.inp)

    def value(self, state: dict, out: str | None = None) -> int:
        """The output's value for an input state {pin: 0/1}."""
        return logic.evaluate(dict(self.function)[out or self.out], state)

    @property
    def enable(self):
        """The enable (clamp) input, or None."""
        found = [p for p in self.inputs if p.role == "enable"]
        return found[0] if found else None

    # --- the data path: the first data input and the (only) output
    @property
    def inp(self):
        return [p for p in self.inputs if not p.role][0].name

    @property
    def out(self):
        if len(self.outputs) != 1:
            raise ValueError(f"{self.name} has outputs {[p.name for p in self.outputs]}: name one")
        return self.outputs[0].name

    @property
    def in_rail(self):
        return self.pin(self.inp).supply

    @property
    def out_rail(self):
        return self.pin(self.out).supply

    @property
    def ground(self):
        return GROUND

    @property
    def power_pins(self):
        """The supplies a signal of this cell draws from (input side first)."""
        return tuple(dict.fromkeys(p.supply for p in self.pins))

    @property
    def inverting(self) -> bool:
        """The data arc inverts."""
        return self.data_arc.inverting

    @property
    def is_isolation(self) -> bool:
        return self.kind == ISOLATION

    @property
    def in_range(self):
        return SUPPLY_RANGES[self.in_rail]

    @property
    def out_range(self):
        return SUPPLY_RANGES[self.out_rail]


# an up-shifter's pins: A on the core supply, X on the 3.3 V one
UP_PINS = (Pin("A", "input", "VDD"), Pin("X", "output", "VDDH"))
# the report's family: the static VDDH current below the baseline mirror's, both input states
FAMILY_GOAL = Below("coral_ls_up_mirror_x1", ("i_vddh_a0", "i_vddh_a1"))
FAMILY_FAULTS = TEMPLATE_FAULTS + ("contact_removed", "inner_node_cut", "hv_tie_removed")

CELLS = (
    # each edge keep-out is cut (keepout_*) on a cell that sits right at it: the tap's
    # ThickGateOx and island; the shifter's margin devices; pSD, which no cell brings near an
    # edge, is planted on the tap
    Cell("coral_tap_dh", "coral.cells.tap_dh", TAP,
         faults=TEMPLATE_FAULTS + ("hv_tie_removed", "keepout_tgo", "keepout_psd", "keepout_nwell"),
         central=True),
    Cell("coral_ls_up_xc_x1", "coral.cells.ls_up_xc_x1", UP,
         pins=UP_PINS,
         function=(("X", "A"),),
         verilog="buf (X, A);",
         corners=("typ", "slow"),
         faults=TEMPLATE_FAULTS + ("spacing_cut", "contact_removed", "input_swapped", "inner_node_cut",
                                   "hv_tie_removed", "nwell_gap", "lef_pin_moved",
                                   "liberty_delay_halved", "keepout_hv_activ"),
         central=True),
    # the reference report's final circuit (LC.FIX); goals: no more static VDDH current nor
    # VDDH energy per cycle than the cross-coupled shifter's, and less static VDDH current
    # than the family's baseline mirror in both input states
    Cell("coral_ls_up_lp_x1", "coral.cells.ls_up_lp_x1", UP,
         pins=UP_PINS, function=(("X", "A"),), verilog="buf (X, A);",
         corners=("typ", "slow"),
         faults=TEMPLATE_FAULTS + ("contact_removed", "inner_node_cut", "hv_tie_removed"),
         central=True,
         below=(Below("coral_ls_up_xc_x1", ("i_vddh_a0", "i_vddh_a1", "e_vddh")), FAMILY_GOAL),
         deck="LC.FIX"),
    Cell("coral_ls_dn_x1", "coral.cells.ls_dn_x1", DOWN,
         pins=(Pin("A", "input", "VDDH"), Pin("X", "output", "VDD")),
         function=(("X", "A"),),
         verilog="buf (X, A);",
         corners=("typ", "slow"),
         faults=TEMPLATE_FAULTS + ("contact_removed", "inner_node_cut", "hv_tie_removed"),
         central=True),
    # isolation on the always-on 3.3 V side: ISO = 1 holds X at 0 whatever A does
    Cell("coral_iso_and_lo_x1", "coral.cells.iso_and_lo_x1", ISOLATION,
         pins=(Pin("A", "input", "VDDH"), Pin("ISO", "input", "VDDH", role="enable"), Pin("X", "output", "VDDH")),
         function=(("X", "(A & !ISO)"),),
         verilog="wire ISO_N;\nnot (ISO_N, ISO);\nand (X, A, ISO_N);",
         corners=("typ", "slow"),
         faults=TEMPLATE_FAULTS + ("contact_removed", "inner_node_cut", "hv_tie_removed", "pins_swapped"),
         central=True),
    # the converter report's family (mission use case 1), sized by coral/cells/family.py: the
    # baseline mirror, then the feedback variants, each with the goal of less static VDDH
    # current than the mirror in both input states
    Cell("coral_ls_up_mirror_x1", "coral.cells.ls_up_mirror_x1", UP,
         pins=UP_PINS, function=(("X", "A"),), verilog="buf (X, A);",
         corners=("typ", "slow"), faults=FAMILY_FAULTS, deck="LC.FIG3"),
    Cell("coral_ls_up_fb_x1", "coral.cells.ls_up_fb_x1", UP,
         pins=UP_PINS, function=(("X", "A"),), verilog="buf (X, A);",
         corners=("typ", "slow"), faults=FAMILY_FAULTS + ("fb_gate_cut",), below=(FAMILY_GOAL,),
         deck="LC.FIG5"),
    Cell("coral_ls_up_kp_x1", "coral.cells.ls_up_kp_x1", UP,
         pins=UP_PINS, function=(("X", "A"),), verilog="buf (X, A);",
         corners=("typ", "slow"), faults=FAMILY_FAULTS, below=(FAMILY_GOAL,), deck="LC.FIG7"),
    Cell("coral_ls_up_nfb_x1", "coral.cells.ls_up_nfb_x1", UP,
         pins=UP_PINS, function=(("X", "A"),), verilog="buf (X, A);",
         corners=("typ", "slow"), faults=FAMILY_FAULTS, below=(FAMILY_GOAL,), deck="LC.FIG9"),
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
for _c in CELLS:
    for _goal in _c.below:
        if _goal.reference not in _BY_NAME or not _BY_NAME[_goal.reference].characterised:
            raise ValueError(f"cell table entry {_c.name}: below-goal reference {_goal.reference!r} "
                             "is not a characterised cell of the table")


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


def central():
    """Names of the mission's central set (signed off first; CI stops when one fails)."""
    return [c.name for c in CELLS if c.central]


def the_tap() -> Cell:
    """The library's double-height tap (the cell tapless cells are checked beside)."""
    taps = cells(TAP)
    if len(taps) != 1:
        raise ValueError(f"the cell table declares {len(taps)} taps; the sign-off needs exactly one")
    return taps[0]
