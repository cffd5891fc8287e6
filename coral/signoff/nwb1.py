"""Our NW.b1 check: NWells of different supply nets must be >= RULES['NW.b1'] apart.

The kit deck misses NW.b1 in real cells (it connects through the channel, so every NWell
looks like one net).  Here an NWell's net comes only from its ties:
NWell <- ntap (Activ in NWell, not pSD, not gate) <- Cont <- Metal1 <- Via1 <- Metal2 <- Via2
<- Metal3, named by the text labels on Metal1..3 (<metal>/25).  Pin shapes (<metal>/2) count as
metal.  Nets are compared by name (two VDD-labelled nets are one supply); an unnamed tied net
is a net of its own.  Errors:
  - "NW.b1": two NWells of different nets closer than NW.b1 (Euclidean);
  - "NW.floating": an NWell with no ntap (its own net, so it is also spaced as a foreign net);
  - "NW.short": one NWell tied to more than one named net.
A tapless cell alone has a floating 1.2 V NWell: check cells in context (arrays.in_context).

    python -m coral.signoff.nwb1 CELL_OR_GDS [--topcell T] [--run-dir D]
"""
import argparse
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from coral import cells
from coral.signoff.arrays import read_top
from coral.tech import LAYERS, RULES, to_dbu

METALS = ("Metal1", "Metal2", "Metal3")
VIAS = ("Via1", "Via2")


@dataclass
class WellNet:
    names: tuple          # label names on the net (sorted); () = unnamed
    tied: bool            # has at least one ntap
    region: db.Region     # its NWell polygons (dbu)
    key: str = ""

    def describe(self) -> str:
        if not self.tied:
            return "floating"
        return "/".join(self.names) or f"unnamed({self.key})"


@dataclass
class NwViolation:
    rule: str
    where: db.DBox        # um
    message: str


@dataclass
class NwResult:
    topcell: str
    nets: list = field(default_factory=list)
    violations: list = field(default_factory=list)
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return not self.violations

    def summary(self) -> str:
        # nets by supply: "VDDH: 3 nets, 5 polygons" (a large layout has hundreds of islands)
        by_name = {}
        for n in self.nets:
            count = by_name.setdefault(n.describe(), [0, 0])
            count[0] += 1
            count[1] += n.region.count()
        nets = ", ".join(f"{name}: {k} net{'s' * (k != 1)}, {p} polygon{'s' * (p != 1)}"
                         for name, (k, p) in by_name.items())
        head = (f"NW.b1 {self.topcell}: {len(self.violations)} violation(s), NWell nets [{nets}], "
                f"{self.seconds:.1f} s")
        rows = [f"  {v.rule} at {v.where}: {v.message}" for v in self.violations[:50]]
        if len(self.violations) > 50:
            rows.append(f"  ... {len(self.violations) - 50} more")
        return "\n".join([head] + rows)


def _region(ly, top, name):
    return db.Region(top.begin_shapes_rec(ly.layer(*LAYERS[name])))


def flat_copy(ly: db.Layout, top: db.Cell) -> db.Layout:
    flat = db.Layout()
    flat.dbu = ly.dbu
    cell = flat.create_cell(top.name)
    cell.copy_tree(top)
    cell.flatten(True)
    return flat


def well_nets(ly: db.Layout, top: db.Cell) -> list:
    """NWell nets of the flattened layout, by tie connectivity (never through a channel)."""
    # a flat copy: hierarchical extraction would hide nets local to a sub cell
    ly = flat_copy(ly, top)
    top = ly.top_cell()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
    layer = lambda name: l2n.make_polygon_layer(ly.layer(*LAYERS[name]), name)  # noqa: E731
    nwell, activ, psd, poly, cont = (layer(n) for n in ("NWell", "Activ", "pSD", "GatPoly", "Cont"))
    ntap = (activ & nwell) - psd - poly
    l2n.register(ntap, "ntap")
    metals = []
    for m in METALS:
        shapes = layer(m) + l2n.make_polygon_layer(ly.layer(*LAYERS[m + ".pin"]), m + "_pin")
        l2n.register(shapes, m + "_all")
        text = l2n.make_text_layer(ly.layer(*LAYERS[m + ".text"]), m + "_text")
        l2n.connect(shapes)
        l2n.connect(shapes, text)
        metals.append((shapes, text))
    vias = [layer(v) for v in VIAS]
    l2n.connect(nwell)
    l2n.connect(ntap)
    l2n.connect(nwell, ntap)
    l2n.connect(ntap, cont)
    l2n.connect(cont)
    l2n.connect(cont, metals[0][0])
    for via, (lower, _), (upper, _) in zip(vias, metals, metals[1:]):
        l2n.connect(via)
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.extract_netlist()

    top_circuit = l2n.netlist().circuit_by_name(top.name)
    result = []
    for net in top_circuit.each_net():
        wells = l2n.shapes_of_net(net, nwell, True)
        if wells.is_empty():
            continue
        names = set()
        for _, text in metals:
            shapes = db.Shapes()
            l2n.shapes_of_net(net, text, True, shapes)
            names |= {s.text_string for s in shapes.each() if s.is_text()}
        # a tie is an ntap with a contact up to Metal1, not a bare ntap
        tied = (not (l2n.shapes_of_net(net, cont, True) & l2n.shapes_of_net(net, ntap, True)).is_empty()
                and not l2n.shapes_of_net(net, metals[0][0], True).is_empty())
        result.append(WellNet(tuple(sorted(names)), tied, wells.merged(), key=str(net.cluster_id)))
    return result


def _supply_key(net: WellNet) -> str:
    """Nets with the same label name are one supply; unnamed or floating nets stand alone."""
    if net.tied and len(net.names) == 1:
        return net.names[0]
    return f"#{net.key}"


def check(ly: db.Layout, top: db.Cell, min_space: float = RULES["NW.b1"]) -> NwResult:
    t0 = time.time()
    result = NwResult(top.name)
    result.nets = well_nets(ly, top)
    dbu = ly.dbu
    supplies = {}
    for net in result.nets:
        supplies.setdefault(_supply_key(net), db.Region()).insert(net.region)
        bbox = net.region.bbox().to_dtype(dbu)
        if not net.tied:
            result.violations.append(NwViolation("NW.floating", bbox, "NWell with no ntap tie"))
        elif len(net.names) > 1:
            result.violations.append(NwViolation("NW.short", bbox, f"one NWell tied to {net.names}"))
    names = {_supply_key(n): n.describe() for n in result.nets}
    keys = sorted(supplies)
    limit = to_dbu(min_space)
    for i, a in enumerate(keys):
        for b in keys[i + 1:]:
            ra, rb = supplies[a].merged(), supplies[b].merged()
            pairs = ra.separation_check(rb, limit, False, db.Metrics.Euclidian)
            for ep in pairs.each():
                dist = ep.distance() * dbu
                result.violations.append(NwViolation(
                    "NW.b1", ep.bbox().to_dtype(dbu),
                    f"NWell {names[a]} to NWell {names[b]}: {dist:.3f} um < {min_space} um"))
            overlap = ra & rb
            if not overlap.is_empty():   # cannot happen after merging, kept as a guard
                result.violations.append(NwViolation("NW.b1", overlap.bbox().to_dtype(dbu),
                                                     f"NWells {names[a]} and {names[b]} overlap"))
    result.seconds = time.time() - t0
    return result


def check_gds(gds, topcell: str | None = None) -> NwResult:
    return check(*read_top(gds, topcell))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="NW.b1: NWells of different supplies >= 1.80 um apart")
    ap.add_argument("cell_or_gds", help="cell name (checked in context: tap | cell | tap; the tap alone) or GDS path")
    ap.add_argument("--topcell")
    ap.add_argument("--run-dir", help="where the in-context layout of a cell name is written")
    ap.add_argument("--alone", action="store_true", help="check a cell name without its taps")
    args = ap.parse_args(argv)
    target = args.cell_or_gds
    # a cell name is checked beside the taps, but the tap ties its own wells: alone
    if not Path(target).suffix and not args.alone and not cells.get(target).is_tap:
        import tempfile
        from coral.signoff.arrays import in_context
        target = in_context(target, args.run_dir or tempfile.mkdtemp(prefix="nwb1_"))
    result = check_gds(target, args.topcell)
    print(result.summary())
    return 0 if result.clean else 1


if __name__ == "__main__":
    from coral.cli import run
    run(main)
