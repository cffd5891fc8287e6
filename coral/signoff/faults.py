"""Damaged copies of the cells and views, one fault each, so CI can show that every
sign-off step fails when it should.  Each fault writes into its own folder and returns the
damaged file; the source files are never touched.

FAULTS maps a fault name to its plant function and the sign-off step(s) that must catch it;
the cell table (coral.cells, field `faults`) says which faults are planted on which cell.
Every fault takes the cell and finds its target from the cell's own geometry and
connectivity (or from the template), never from fixed coordinates: layouts get re-drawn.
A fault that finds no target raises FaultError (it never passes silently).

    fault                 damage                                              caught by
    spacing_cut           the non-rail Metal1 nearest above the middle (VDD)  drc (an M1. rule)
                          rail pulled to 0.10 um of it
    contact_removed       the only Cont of a GatPoly polygon (a gate opens)   lvs
    input_swapped         the input pin's label moved onto the nearest Metal  lvs, sim
                          of another, unlabelled net
    pins_swapped          the labels of the first two inputs trade places     lvs, sim
                          (an isolation cell's A and ISO)
    inner_node_cut        Metal1 of an unlabelled net cut between two device  lvs, sim
                          terminals (a pull-up from a pull-down when it can)
    hv_tie_removed        every contact of the 3.3 V NWell's ties             lvs; the tap: nwb1
                          (the tap's island floats; a tapless cell's ties
                          are its own devices' wells, which LVS compares)
    fb_gate_cut           the contacts from the output to the pmos gate it    static_current
                          feeds back to (LC.FIG5's MP31) removed
    nwell_gap             the 3.3 V NWell extended to 0.33 um above the       nwb1 (NW.b1)
                          1.2 V NWell (the kit deck may miss it)
    vddh_on_rail          the VDDH Metal3 track moved onto the middle rail    template_qa
    lef_pin_moved         the first RECT of the first signal pin moved 1 um   lef
    liberty_delay_halved  one cell_rise entry halved                          liberty
    keepout_tgo           an edge keep-out (coral/tech.py EDGE_KEEPOUTS) cut  template_qa, abutment
    keepout_hv_activ      by one grid step on the left edge: the shapes that
    keepout_psd           sit right at it grow 0.005 um toward the edge, or
    keepout_nwell         (no shape there) a minimum-width one is planted
                          0.005 um inside it over the keep-out's band

Steps: drc (kit DRC, cell in context), lvs (kit LVS in context), sim (extraction, vectors
against the Verilog model), nwb1 (our NW.b1 check in context), template_qa, lef (LEF pin
check), liberty (compare with the committed library and re-simulate the arc), abutment (kit
DRC and NW.b1 on the cell beside every kit stdcell and every coral cell:
coral.signoff.abutment), static_current (extraction, the static currents at typ against the
cell's `below` goals and its output levels, as tests/test_sim.py asks).
"""
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import klayout.db as db

from coral import cells
from coral.cells.table import SUPPLIES
from coral.primitives.draw import texts
from coral.tech import EDGE_KEEPOUTS, GRID, LAYERS, RULES, TEMPLATE as T, to_dbu

REPO = Path(__file__).resolve().parents[2]
GDS_DIR = REPO / "build" / "gds"
VIEWS_DIR = REPO / "views"
STEPS = ("drc", "lvs", "sim", "nwb1", "template_qa", "lef", "liberty", "abutment", "static_current")
METALS = ("Metal1", "Metal2", "Metal3")
SPACING_CUT_GAP = 0.10      # um: well under M1.b (0.18)
SPACING_CUT_WINDOW = 1.0    # um above the rail in which the pulled shape is looked for
CUT_WIDTH = 0.20            # um of Metal1 removed across a wire
NWELL_GAP = 0.33            # um: far under NW.b1 (1.80)


class FaultError(RuntimeError):
    """The fault could not be planted (the cell changed shape): fix the fault, not the check."""


# --- loading and saving -----------------------------------------------------------------------

def _entry(cell) -> cells.Cell:
    return cells.get(cell) if isinstance(cell, str) else cell


def _load(gds_dir: Path, cell: str):
    path = Path(gds_dir) / f"{cell}.gds"
    if not path.is_file():
        raise FaultError(f"no layout {path} to damage (run `make cells`)")
    ly = db.Layout()
    ly.read(str(path))
    return ly, ly.cell(cell)


def _save(ly, cell, gds_dir: Path, out_dir: Path) -> Path:
    """Write the damaged cell into out_dir beside clean copies of the other cells."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for other in Path(gds_dir).glob("*.gds"):
        if other.stem != cell.name:
            shutil.copy(other, out_dir / other.name)
    path = out_dir / f"{cell.name}.gds"
    ly.write(str(path))
    return path


def _layer(ly, name):
    return ly.layer(*LAYERS[name])


def _region(cell, name) -> db.Region:
    return db.Region(cell.begin_shapes_rec(_layer(cell.layout(), name))).merged()


def _metal(cell, m) -> db.Region:
    """Drawn metal and pin shapes of one metal layer, merged."""
    return (_region(cell, m) + _region(cell, m + ".pin")).merged()


def _texts(cell, name):
    """[(string, point)] of a text layer."""
    return texts(cell, _layer(cell.layout(), name))


def _boxes(poly: db.Polygon):
    """A Manhattan polygon as boxes (horizontal slabs)."""
    return [p.bbox() for p in db.Region(poly).decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each()]


def _distance(poly: db.Polygon, p: db.Point) -> float:
    if poly.inside(p):
        return 0.0
    return min(e.euclidian_distance(p) for e in poly.each_edge())


@dataclass
class _Net:
    names: set                                   # labels on the net (Metal1..3 texts)
    metal: dict = field(default_factory=dict)    # metal layer -> Region of the net


def _metal_nets(cell) -> list:
    """Nets of the metal stack alone (Metal1..3 with pins, Via1/2, labels): wires joined
    through a device are separate nets here, as they are before the devices are known."""
    ly = cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))
    layers = {}
    for m in METALS:
        shapes = (l2n.make_polygon_layer(_layer(ly, m), m) + l2n.make_polygon_layer(_layer(ly, m + ".pin"), m + "p"))
        l2n.register(shapes, m + "_all")
        text = l2n.make_text_layer(_layer(ly, m + ".text"), m + "t")
        l2n.connect(shapes)
        l2n.connect(shapes, text)
        layers[m] = (shapes, text)
    for via, lo, hi in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")):
        v = l2n.make_polygon_layer(_layer(ly, via), via)
        l2n.connect(v)
        l2n.connect(layers[lo][0], v)
        l2n.connect(v, layers[hi][0])
    l2n.extract_netlist()
    nets = []
    for net in l2n.netlist().circuit_by_name(cell.name).each_net():
        n = _Net(set())
        for m, (shapes, text) in layers.items():
            ts = db.Shapes()
            l2n.shapes_of_net(net, text, True, ts)
            n.names |= {s.text_string for s in ts.each() if s.is_text()}
            region = l2n.shapes_of_net(net, shapes, True).merged()
            if not region.is_empty():
                n.metal[m] = region
        if n.metal:
            nets.append(n)
    return nets


def _replace(cell, layer_name, region: db.Region):
    shapes = cell.shapes(_layer(cell.layout(), layer_name))
    shapes.clear()
    shapes.insert(region)


# --- layout faults ----------------------------------------------------------------------------

def spacing_cut(cell, gds_dir, out_dir):
    """The lowest Metal1 edge facing down onto the middle rail (of a shape not joined to that
    rail) within SPACING_CUT_WINDOW of it: a box pulls that shape down to SPACING_CUT_GAP
    of the rail (M1.b)."""
    ly, c = _load(gds_dir, _entry(cell).name)
    m1 = _metal(c, "Metal1")
    rail_top = to_dbu(T.row_h + T.rail_w / 2)
    width = c.bbox().width()
    rail = db.Region(db.Box(0, to_dbu(T.row_h - T.rail_w / 2), width, rail_top))
    window = db.Box(0, rail_top + 1, width, rail_top + to_dbu(SPACING_CUT_WINDOW))
    candidates = []
    for poly in m1.each():
        if db.Region(poly).interacting(rail).count():
            continue                                    # the rail itself and what hangs on it
        for e in poly.each_edge():
            # a horizontal edge with the polygon above it: KLayout orients hull edges clockwise,
            # so an edge running right to left has the inside above
            if e.dy() == 0 and e.dx() < 0 and window.contains(e.p1) and window.contains(e.p2):
                candidates.append((e.y1, min(e.x1, e.x2), max(e.x1, e.x2), poly))
    for y, x0, x1, poly in sorted(candidates, key=lambda t: (t[0], t[1])):
        pull = db.Box(x0, rail_top + to_dbu(SPACING_CUT_GAP), x1, y + 1)
        others = m1 - db.Region(poly)
        if others.interacting(db.Region(pull)).count():
            continue                                    # would short another shape: next edge
        c.shapes(_layer(ly, "Metal1")).insert(pull)
        return _save(ly, c, gds_dir, out_dir)
    raise FaultError(f"{c.name}: no Metal1 shape above the middle rail (within {SPACING_CUT_WINDOW} um, "
                     "not joined to it) to pull down")


def contact_removed(cell, gds_dir, out_dir):
    """The only Cont of a GatPoly polygon (its gate net opens): the lowest such polygon."""
    ly, c = _load(gds_dir, _entry(cell).name)
    conts = db.Region(c.shapes(_layer(ly, "Cont")))
    singles = []
    for poly in _region(c, "GatPoly").each():
        on = conts.interacting(db.Region(poly))
        if on.count() == 1:
            singles.append((poly.bbox().bottom, poly.bbox().left, next(iter(on.each())).bbox()))
    if not singles:
        raise FaultError(f"{c.name}: no GatPoly polygon with exactly one Cont")
    target = sorted(singles)[0][2]
    li = _layer(ly, "Cont")
    hits = [s for s in c.shapes(li).each() if s.bbox().overlaps(target)]
    if len(hits) != 1:
        raise FaultError(f"{c.name}: the gate contact at {target.to_dtype(ly.dbu)} is {len(hits)} shapes")
    c.shapes(li).erase(hits[0])
    return _save(ly, c, gds_dir, out_dir)


def fb_gate_cut(cell, gds_dir, out_dir):
    """The feedback gate node cut: the contacts that join the output's metal to the GatPoly of
    a pmos gate (the device the output feeds back to, LC.FIG5's MP31) removed, so that gate
    floats.  Exactly one such poly must exist."""
    entry = _entry(cell)
    ly, c = _load(gds_dir, entry.name)
    conts = db.Region(c.shapes(_layer(ly, "Cont")))
    activ, psd, nwell = (_region(c, n) for n in ("Activ", "pSD", "NWell"))
    out_metal = [n.metal["Metal1"] for n in _metal_nets(c) if entry.out in n.names and "Metal1" in n.metal]
    if len(out_metal) != 1:
        raise FaultError(f"{c.name}: {len(out_metal)} Metal1 nets carry the output label {entry.out}")
    targets = []
    for poly in _region(c, "GatPoly").each():
        p = db.Region(poly)
        if (p & activ & psd & nwell).is_empty():
            continue                                   # no pmos gate on this poly
        on = conts.interacting(p).interacting(out_metal[0])
        if not on.is_empty():
            targets.append(on)
    if len(targets) != 1:
        raise FaultError(f"{c.name}: {len(targets)} pmos gate polys are contacted from {entry.out} (want one)")
    li = _layer(ly, "Cont")
    for s in [s for s in c.shapes(li).each() if not targets[0].interacting(db.Region(s.bbox())).is_empty()]:
        c.shapes(li).erase(s)
    return _save(ly, c, gds_dir, out_dir)


def input_swapped(cell, gds_dir, out_dir):
    """The input pin's label moves onto the nearest Metal of another, unlabelled net (on the
    label's own layer): the pin now names an inner node."""
    entry = _entry(cell)
    if not entry.inputs:
        raise FaultError(f"{entry.name} has no input pin to swap")
    pin = entry.inputs[0].name
    ly, c = _load(gds_dir, entry.name)
    found = [(m, p) for m in METALS for t, p in _texts(c, m + ".text") if t == pin]
    if len(found) != 1:
        raise FaultError(f"{c.name}: expected one {pin!r} label on Metal1..3, found {len(found)}")
    metal, at = found[0]
    polys = [poly for n in _metal_nets(c) if not n.names and metal in n.metal for poly in n.metal[metal].each()]
    if not polys:
        raise FaultError(f"{c.name}: no unlabelled {metal} net to move the {pin} label onto")
    target = min(polys, key=lambda poly: (_distance(poly, at), poly.bbox().bottom, poly.bbox().left))
    spot = min(_boxes(target), key=lambda b: (b.center().distance(at), b.bottom, b.left)).center()
    li = _layer(ly, metal + ".text")
    hits = [s for s in c.shapes(li).each() if s.is_text() and s.text_string == pin]
    t = hits[0].text
    t.trans = db.Trans(spot.x, spot.y)
    hits[0].text = t
    return _save(ly, c, gds_dir, out_dir)


def pins_swapped(cell, gds_dir, out_dir):
    """The labels of the cell's first two inputs trade places (an isolation cell's data and
    enable pins): each pin now names the other's net."""
    entry = _entry(cell)
    if len(entry.inputs) < 2:
        raise FaultError(f"{entry.name} has {len(entry.inputs)} input(s): nothing to swap")
    a, b = entry.inputs[0].name, entry.inputs[1].name
    ly, c = _load(gds_dir, entry.name)
    found = {}
    for m in METALS:
        li = _layer(ly, m + ".text")
        for s in c.shapes(li).each():
            if s.is_text() and s.text_string in (a, b):
                found.setdefault(s.text_string, []).append((li, s))
    if any(len(found.get(p, [])) != 1 for p in (a, b)):
        raise FaultError(f"{c.name}: expected one label each of {a} and {b} on Metal1..3, found "
                         f"{ {p: len(found.get(p, [])) for p in (a, b)} }")
    (la, sa), (lb, sb) = found[a][0], found[b][0]
    ta, tb = sa.text, sb.text
    c.shapes(la).erase(sa)
    c.shapes(lb).erase(sb)
    c.shapes(la).insert(db.Text(b, ta.trans, ta.size, -1))
    c.shapes(lb).insert(db.Text(a, tb.trans, tb.size, -1))
    return _save(ly, c, gds_dir, out_dir)


def _terminals(c) -> dict:
    """Cont regions by the device terminal they land on: pmos / nmos diffusion, gate."""
    conts = _region(c, "Cont")
    activ, poly, psd, nwell = (_region(c, n) for n in ("Activ", "GatPoly", "pSD", "NWell"))
    diff = activ - poly
    pdiff = diff & psd & nwell          # pmos source/drain (a pSD ptap is outside NWell)
    ndiff = diff - psd - nwell          # nmos source/drain (an ntap sits in NWell)
    return {"p": conts.interacting(pdiff), "n": conts.interacting(ndiff), "g": conts.interacting(poly)}


def inner_node_cut(cell, gds_dir, out_dir):
    """Cut a Metal1 wire of an unlabelled net so that it falls in two pieces that each still
    reach a device terminal; a cut between a pmos and an nmos diffusion (the node loses its
    pull-up or pull-down) is taken first, then any two terminals; lowest, leftmost first."""
    ly, c = _load(gds_dir, _entry(cell).name)
    term = _terminals(c)
    blocked = (_region(c, "Cont") + _region(c, "Via1")).merged()
    w = to_dbu(CUT_WIDTH) // 2
    cuts = []
    for net in _metal_nets(c):
        if net.names or "Metal1" not in net.metal:
            continue
        for poly in net.metal["Metal1"].each():
            region = db.Region(poly)
            boxes = _boxes(poly) + [p.bbox() for p in region.decompose_trapezoids_to_region(
                db.Polygon.TD_vtrapezoids).each()]
            for b in boxes:
                # across the box's short side, at its middle
                if b.height() >= b.width():
                    cut = db.Box(b.left, b.center().y - w, b.right, b.center().y + w)
                else:
                    cut = db.Box(b.center().x - w, b.bottom, b.center().x + w, b.top)
                if blocked.interacting(db.Region(cut)).count():
                    continue
                pieces = list((region - db.Region(cut)).merged().each())
                if len(pieces) != 2:
                    continue
                kinds = [{k for k, r in term.items() if r.interacting(db.Region(piece)).count()} for piece in pieces]
                if not all(kinds):
                    continue
                pull = ("p" in kinds[0] and "n" in kinds[1]) or ("n" in kinds[0] and "p" in kinds[1])
                cuts.append((0 if pull else 1, cut.bottom, cut.left, cut, region))
    if not cuts:
        raise FaultError(f"{c.name}: no Metal1 wire of an unlabelled net joins two device terminals "
                         "through a place that one cut separates")
    _, _, _, cut, region = min(cuts, key=lambda t: t[:3])
    li = _layer(ly, "Metal1")
    drawn = db.Region(c.shapes(li))
    _replace(c, "Metal1", drawn - db.Region(cut))
    return _save(ly, c, gds_dir, out_dir)


def _hv_nwell(c) -> db.Region:
    """The 3.3 V NWell: NWell wholly above the middle rail (the 1.2 V NWell straddles it)."""
    above = to_dbu(T.row_h + T.rail_w / 2)
    return db.Region([p for p in _region(c, "NWell").each() if p.bbox().bottom > above])


def hv_tie_contacts(c) -> list:
    """The Cont shapes of the ntaps in the 3.3 V NWell of a flat cell (none: the cell ties no
    3.3 V NWell)."""
    tie = (_region(c, "Activ") & _hv_nwell(c)) - _region(c, "pSD") - _region(c, "GatPoly")
    return [s for s in c.shapes(_layer(c.layout(), "Cont")).each() if (tie & db.Region(s.bbox())).count()]


def hv_tie_removed(cell, gds_dir, out_dir):
    """Every contact of the ntaps in the 3.3 V NWell."""
    ly, c = _load(gds_dir, _entry(cell).name)
    li = _layer(ly, "Cont")
    conts = hv_tie_contacts(c)
    if not conts:
        raise FaultError(f"{c.name}: no 3.3 V NWell tie contact found")
    for s in conts:
        c.shapes(li).erase(s)
    return _save(ly, c, gds_dir, out_dir)


def nwell_gap(cell, gds_dir, out_dir, gap=NWELL_GAP):
    """The 3.3 V NWell reaches down to `gap` um above the 1.2 V NWell, over its own width."""
    ly, c = _load(gds_dir, _entry(cell).name)
    hv = _hv_nwell(c)
    rail = db.Region(db.Box(0, to_dbu(T.row_h) - 1, c.bbox().width(), to_dbu(T.row_h) + 1))
    lv = _region(c, "NWell").interacting(rail)
    if hv.is_empty() or lv.is_empty():
        raise FaultError(f"{c.name}: needs a 3.3 V NWell above a 1.2 V NWell (found {hv.count()} / {lv.count()})")
    b, lv_top = hv.bbox(), lv.bbox().top
    y0 = lv_top + to_dbu(gap)
    if y0 >= b.bottom:
        raise FaultError(f"{c.name}: the 3.3 V NWell is already within {gap} um of the 1.2 V NWell")
    c.shapes(_layer(ly, "NWell")).insert(db.Box(b.left, y0, b.right, b.bottom))
    return _save(ly, c, gds_dir, out_dir)


def vddh_on_rail(cell, gds_dir, out_dir):
    """The supply that has no rail (VDDH, on its own Metal3 track) moved onto the middle rail."""
    ly, c = _load(gds_dir, _entry(cell).name)
    (supply,) = [s for s in SUPPLIES if s not in {net for net, _ in T.rails}]
    labels = [p for t, p in _texts(c, "Metal3.text") if t == supply]
    pins = [p for p in _region(c, "Metal3.pin").each() if any(p.inside(q) for q in labels)]
    if len(labels) != 1 or len(pins) != 1:
        raise FaultError(f"{c.name}: expected one {supply} label on one Metal3 pin shape, found "
                         f"{len(labels)} label(s) on {len(pins)} pin shape(s)")
    shift = db.Trans(0, to_dbu(T.row_h) - pins[0].bbox().center().y)
    for name in ("Metal3", "Metal3.pin", "Metal3.text"):
        c.shapes(_layer(ly, name)).transform(shift)
    return _save(ly, c, gds_dir, out_dir)


KEEPOUT_FAULTS = {"keepout_tgo": "ThickGateOx", "keepout_hv_activ": "hv Activ",
                  "keepout_psd": "pSD", "keepout_nwell": "3.3 V NWell"}
# the width of a shape planted where a cell has none at the keep-out (the layer's minimum)
_MIN_WIDTH_RULE = {"ThickGateOx": "TGO.f", "Activ": "Act.a", "pSD": "pSD.a", "NWell": "NW.a"}


def _keepout_cut(fault, cell, gds_dir, out_dir):
    """Cut an edge keep-out by one grid step on the cell's left edge.  Shapes of its layer that
    sit right at the keep-out (the cell is as small as the rules allow there) grow GRID toward
    the edge; where none does, a minimum-width shape goes GRID inside the keep-out over the
    keep-out's whole band (so it meets the worst kit cell, which the band was measured over)."""
    ko = EDGE_KEEPOUTS[KEEPOUT_FAULTS[fault]]
    ly, c = _load(gds_dir, _entry(cell).name)
    li = _layer(ly, ko.layer)
    d, y0, y1, step = to_dbu(ko.um), to_dbu(ko.y0), to_dbu(ko.y1), to_dbu(GRID)
    band = db.Region(db.Box(-c.bbox().width(), y0, 2 * c.bbox().width(), y1))
    near = [p.bbox() for p in (db.Region(c.shapes(li)).merged() & band).each() if p.bbox().left < d + step]
    if any(b.left < d for b in near):
        raise FaultError(f"{c.name}: {ko.name} is already inside its {ko.um} um keep-out")
    planted = ([db.Box(d - step, b.bottom, d, b.top) for b in near] if near else
               [db.Box(d - step, y0, d - step + to_dbu(RULES[_MIN_WIDTH_RULE[ko.layer]]), y1)])
    for b in planted:
        c.shapes(li).insert(b)
    return _save(ly, c, gds_dir, out_dir)


def _keepout_fault(fault):
    def plant(cell, gds_dir, out_dir):
        return _keepout_cut(fault, cell, gds_dir, out_dir)
    plant.__name__ = fault
    return plant


# --- view faults ------------------------------------------------------------------------------

def lef_pin_moved(cell, lef: Path, out_dir, dx=1.0):
    """Shift the first RECT of the cell's first signal pin by dx um."""
    entry = _entry(cell)
    if not entry.pins:
        raise FaultError(f"{entry.name} has no signal pin to move")
    macro, pin = entry.name, entry.pins[0].name
    text = Path(lef).read_text()
    m = re.search(rf"MACRO {macro}\b.*?PIN {pin}\b.*?RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", text, re.S)
    if not m:
        raise FaultError(f"no RECT of pin {pin} in macro {macro} in {lef}")
    x0, y0, x1, y1 = (float(v) for v in m.groups())
    moved = f"RECT {x0 + dx:g} {y0:g} {x1 + dx:g} {y1:g} ;"
    out = Path(out_dir) / Path(lef).name
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text[:m.start(1) - 5] + moved + text[m.end():])
    return out


def liberty_corner(cell) -> str:
    """The corner whose library the Liberty fault damages: the cell's first."""
    entry = _entry(cell)
    if not entry.corners:
        raise FaultError(f"{entry.name} is not characterised: its Liberty has no table to damage")
    return entry.corners[0]


def liberty_delay_halved(cell, lib: Path, out_dir, table="cell_rise", i=1, j=1):
    from coral.signoff.libcheck import LibCheckError, halve_table_value
    entry = _entry(cell)
    out = Path(out_dir) / Path(lib).name
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        halve_table_value(Path(lib), out, entry.name, table, i, j)
    except LibCheckError as err:
        raise FaultError(str(err)) from None
    return out


# --- the registry -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Fault:
    name: str
    plant: Callable               # plant(cell, source, out_dir) -> damaged file
    damages: str                  # "gds" (source: the GDS folder), "lef" or "liberty" (source: the file)
    caught_by: tuple              # steps (STEPS) that must each catch it
    by_kind: dict = field(default_factory=dict)   # cell kind -> steps, where that kind differs
    rule: str | None = None       # rule (prefix) the drc / nwb1 step must report; None: any

    def steps(self, cell) -> tuple:
        return self.by_kind.get(_entry(cell).kind, self.caught_by)


FAULTS = {f.name: f for f in (
    Fault("spacing_cut", spacing_cut, "gds", ("drc",), rule="M1."),
    Fault("contact_removed", contact_removed, "gds", ("lvs",)),
    Fault("input_swapped", input_swapped, "gds", ("lvs", "sim")),
    Fault("pins_swapped", pins_swapped, "gds", ("lvs", "sim")),
    Fault("inner_node_cut", inner_node_cut, "gds", ("lvs", "sim")),
    # the tap's island then floats (NW.b1 sees a floating NWell; LVS of the tap is its
    # partner's, which the island does not touch); a tapless cell's island ties are
    # compared by LVS (its pmos bodies lose VDDH)
    Fault("hv_tie_removed", hv_tie_removed, "gds", ("lvs",), by_kind={cells.TAP: ("nwb1",)}),
    Fault("nwell_gap", nwell_gap, "gds", ("nwb1",), rule="NW.b1"),
    # the feedback device's gate floats: the cell's static-current figures fail
    Fault("fb_gate_cut", fb_gate_cut, "gds", ("static_current",)),
    Fault("vddh_on_rail", vddh_on_rail, "gds", ("template_qa",)),
    Fault("lef_pin_moved", lef_pin_moved, "lef", ("lef",)),
    Fault("liberty_delay_halved", liberty_delay_halved, "liberty", ("liberty",)),
    # the abutment layout must report the rule that sets the keep-out (it is tight)
    *(Fault(name, _keepout_fault(name), "gds", ("template_qa", "abutment"),
            rule=EDGE_KEEPOUTS[ko].binding.rule) for name, ko in KEEPOUT_FAULTS.items()),
)}
for _f in FAULTS.values():
    for _steps in (_f.caught_by, *_f.by_kind.values()):
        if not set(_steps) <= set(STEPS):
            raise ValueError(f"fault {_f.name}: steps {_steps} not all in {STEPS}")


def get(name: str) -> Fault:
    try:
        return FAULTS[name]
    except KeyError:
        raise KeyError(f"unknown fault {name!r}; known faults: {', '.join(FAULTS)}") from None


def pairs() -> list:
    """(cell, fault) names: every fault the cell table plants, in table order."""
    return [(c.name, f) for c in cells.cells() for f in c.faults]


def plant(name: str, cell, out_dir, gds_dir=GDS_DIR, views_dir=VIEWS_DIR) -> Path:
    """Plant fault `name` on `cell` (a name or table entry) into out_dir; returns the damaged
    file (a GDS beside clean copies of the other cells, the LEF, or the cell's Liberty)."""
    fault, entry = get(name), _entry(cell)
    needs_char = {"sim", "liberty"} & set(fault.steps(entry))
    if needs_char and not entry.characterised:
        raise FaultError(f"{name} on {entry.name}: steps {sorted(needs_char)} need a characterised cell")
    if fault.damages == "gds":
        return fault.plant(entry, Path(gds_dir), Path(out_dir))
    if fault.damages == "lef":
        from coral.views.lef import LEF_PATH
        return fault.plant(entry, Path(views_dir) / LEF_PATH.name, Path(out_dir))
    from coral.views.liberty import library_path
    return fault.plant(entry, library_path(liberty_corner(entry), views_dir), Path(out_dir))
