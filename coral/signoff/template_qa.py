"""Template QA: a cell GDS against the double-height TEMPLATE (coral/tech.py).

Checks: name coral_*; prBoundary at the origin, height 2 x row_h, width a multiple of the site;
DigiBnd covers the cell; Metal1 rails (VSS, VDD, VSS) rail_w wide across the cell with pin shape
and label; VDDH only on its Metal3 track (full width, pin, label) and no VDDH-connected metal on
a rail; no two supply labels on one net; 1.2 V NWell exactly as the template; 3.3 V NWell
inside its box; ThickGateOx only in its band; every edge keep-out (tech.EDGE_KEEPOUTS: how
far ThickGateOx, hv Activ, pSD and the 3.3 V NWell stay from the left and right edges).

    python -m coral.signoff.template_qa CELL_OR_GDS [--topcell T]
"""
import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as db

from coral.primitives.draw import texts
from coral.signoff.arrays import read_top
from coral.signoff.nwb1 import flat_copy
from coral.tech import EDGE_KEEPOUTS, LAYERS, TEMPLATE as T, keepout, to_dbu

CELL_PREFIX = "coral_"
SUPPLIES = ("VDD", "VDDH", "VSS")


@dataclass
class QaResult:
    cell: str
    errors: list = field(default_factory=list)    # "check: message"
    checks: int = 0

    @property
    def passed(self) -> bool:
        return not self.errors

    def fail(self, check: str, message: str):
        self.errors.append(f"{check}: {message}")

    def summary(self) -> str:
        head = f"template QA {self.cell}: {'PASS' if self.passed else 'FAIL'} ({self.checks} checks, {len(self.errors)} errors)"
        return "\n".join([head] + [f"  {e}" for e in self.errors])


def _um(box: db.Box) -> db.DBox:
    return box.to_dtype(0.001)


class _Cell:
    """Flat regions and texts of one cell."""

    def __init__(self, ly: db.Layout, top: db.Cell):
        if abs(ly.dbu - 0.001) > 1e-12:
            raise ValueError(f"dbu {ly.dbu} um; the template expects 0.001")
        self.ly, self.top = ly, top

    def region(self, name) -> db.Region:
        return db.Region(self.top.begin_shapes_rec(self.ly.layer(*LAYERS[name]))).merged()

    def texts(self, name):
        """[(text, point)] of a text layer."""
        return texts(self.top, self.ly.layer(*LAYERS[name]))


def _covers(region: db.Region, box: db.Box) -> bool:
    return (db.Region(box) - region).is_empty()


def _rail_box(y: float, w: int, half: float) -> db.Box:
    return db.Box(0, to_dbu(y - half), w, to_dbu(y + half))


def _net_metal(c: _Cell, net_name: str):
    """Metal1..3 shapes (with pin shapes) connected to the labels `net_name` (no devices)."""
    flat = flat_copy(c.ly, c.top)     # hierarchical extraction would hide cell-local nets
    c = _Cell(flat, flat.top_cell())
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(c.ly, c.top, []))
    layers = {}
    for m in ("Metal1", "Metal2", "Metal3"):
        shapes = (l2n.make_polygon_layer(c.ly.layer(*LAYERS[m]), m)
                  + l2n.make_polygon_layer(c.ly.layer(*LAYERS[m + ".pin"]), m + "p"))
        l2n.register(shapes, m + "_all")
        text = l2n.make_text_layer(c.ly.layer(*LAYERS[m + ".text"]), m + "t")
        l2n.connect(shapes)
        l2n.connect(shapes, text)
        layers[m] = (shapes, text)
    for via, lo, hi in (("Via1", "Metal1", "Metal2"), ("Via2", "Metal2", "Metal3")):
        v = l2n.make_polygon_layer(c.ly.layer(*LAYERS[via]), via)
        l2n.connect(v)
        l2n.connect(layers[lo][0], v)
        l2n.connect(v, layers[hi][0])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(c.top.name)
    nets = []
    for net in circuit.each_net():
        names = set()
        metal = {}
        for m, (shapes, text) in layers.items():
            ts = db.Shapes()
            l2n.shapes_of_net(net, text, True, ts)
            names |= {s.text_string for s in ts.each() if s.is_text()}
            metal[m] = l2n.shapes_of_net(net, shapes, True)
        nets.append((names, metal))
    return nets if net_name is None else [n for n in nets if net_name in n[0]]


def check_cell(ly: db.Layout, top: db.Cell) -> QaResult:
    r = QaResult(top.name)
    c = _Cell(ly, top)

    def check(ok, name, message):
        r.checks += 1
        if not ok:
            r.fail(name, message)
        return ok

    check(top.name.startswith(CELL_PREFIX), "name", f"{top.name!r} does not start with {CELL_PREFIX!r}")

    # --- boundary and size
    pr = c.region("prBoundary")
    if not check(pr.count() == 1 and pr.is_box(), "prBoundary", f"need one prBoundary box, found {pr.count()} polygon(s)"):
        return r
    box = pr.bbox()
    w, h = box.width(), box.height()
    check(box.left == 0 and box.bottom == 0, "prBoundary", f"not at origin: {_um(box)}")
    check(h == to_dbu(T.height), "height", f"{h / 1000} um, template {T.height}")
    site = to_dbu(T.site_w)
    check(w > 0 and w % site == 0, "width", f"{w / 1000} um is not a multiple of the {T.site_w} um site")
    check(_covers(c.region("DigiBnd"), box), "DigiBnd", "does not cover the cell")

    # --- Metal1 rails
    m1, m1pin = c.region("Metal1"), c.region("Metal1.pin")
    m1_texts = c.texts("Metal1.text")
    half = T.rail_w / 2
    for net, y in T.rails:
        rail = _rail_box(y, w, half)
        check(_covers(m1, rail), "rail", f"{net} Metal1 rail y={y} +-{half} not drawn across the cell")
        check(_covers(m1pin, rail), "rail.pin", f"{net} rail y={y} has no Metal1 pin shape across the cell")
        labels = [t for t, p in m1_texts if rail.contains(p)]
        check(labels and set(labels) == {net}, "rail.label", f"rail y={y}: labels {labels}, want {net}")
        # not wider than rail_w: the band just outside the rail must not be filled across the cell
        for edge in (y - half - 0.005, y + half + 0.005):
            if 0 < edge < T.height:
                check(not _covers(m1, _rail_box(edge, w, 0.0025)), "rail.width",
                      f"{net} rail y={y} wider than {T.rail_w} um")

    # --- VDDH: only on its Metal3 track
    track = _rail_box(T.vddh_y, w, T.vddh_w / 2)
    check(_covers(c.region("Metal3"), track), "vddh.track", f"Metal3 VDDH track y={T.vddh_y} missing across the cell")
    check(_covers(c.region("Metal3.pin"), track), "vddh.pin", "VDDH track has no Metal3 pin shape across the cell")
    vddh_labels = [(m, p) for m in ("Metal1.text", "Metal2.text", "Metal3.text")
                   for t, p in c.texts(m) if t == "VDDH"]
    check(any(m == "Metal3.text" and track.contains(p) for m, p in vddh_labels), "vddh.label",
          "no VDDH label on the Metal3 track")
    stray = [f"{m}@{p.to_dtype(0.001)}" for m, p in vddh_labels if not (m == "Metal3.text" and track.contains(p))]
    check(not stray, "vddh.label", f"VDDH labels off the track: {stray}")
    rail_bands = db.Region()
    for _, y in T.rails:
        rail_bands.insert(_rail_box(y, w, half))
    for names, metal in _net_metal(c, None):
        supplies = sorted(names & set(SUPPLIES))
        check(len(supplies) <= 1, "short", f"one net carries {supplies}")
        if "VDDH" in names:
            for m, shapes in metal.items():
                on_rail = shapes & rail_bands
                check(on_rail.is_empty(), "vddh.rail",
                      f"VDDH-connected {m} on a rail at {_um(on_rail.bbox()) if not on_rail.is_empty() else ''}")

    # --- wells and thick oxide
    nwell = c.region("NWell")
    split = to_dbu((T.nw_lv_y1 + T.nw_hv_y0) / 2)
    lower = nwell & db.Region(db.Box(-10 * site, -10 * site, w + 10 * site, split))
    upper = nwell - lower
    ov = to_dbu(T.nw_edge_overhang)
    lv_box = db.Box(-ov, to_dbu(T.nw_lv_y0), w + ov, to_dbu(T.nw_lv_y1))
    check((lower ^ db.Region(lv_box)).is_empty(), "nwell.lv",
          f"1.2 V NWell {_um(lower.bbox())} differs from template {_um(lv_box)}")
    inset = to_dbu(keepout("3.3 V NWell"))
    hv_box = db.Box(inset, to_dbu(T.nw_hv_y0), w - inset, to_dbu(T.nw_hv_y1))
    check(not upper.is_empty(), "nwell.hv", "no 3.3 V NWell in the upper half")
    check((upper - db.Region(hv_box)).is_empty(), "nwell.hv",
          f"3.3 V NWell {_um(upper.bbox())} outside template box {_um(hv_box)}")
    tgo = c.region("ThickGateOx")
    tgo_box = db.Box(0, to_dbu(T.tgo_y0), w, to_dbu(T.tgo_y1))
    check((tgo - db.Region(tgo_box)).is_empty(), "tgo",
          f"ThickGateOx {_um(tgo.bbox())} outside its band {_um(tgo_box)}")

    # --- edge keep-outs: any kit cell may abut on either side
    for ko in EDGE_KEEPOUTS.values():
        d, y0, y1 = to_dbu(ko.um), to_dbu(ko.y0), to_dbu(ko.y1)
        zone = db.Region(db.Box(-10 * site, y0, d, y1)) + db.Region(db.Box(w - d, y0, w + 10 * site, y1))
        inside = c.region(ko.layer) & zone
        check(inside.is_empty(), "keepout",
              f"{ko.name} within {ko.um} um of a cell edge (y {ko.y0}..{ko.y1}; {ko.binding.rule}: "
              f"{ko.binding.what}) at {_um(inside.bbox()) if not inside.is_empty() else ''}")
    return r


def check_gds(gds, topcell: str | None = None) -> QaResult:
    return check_cell(*read_top(gds, topcell))


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="check a cell against the double-height template")
    ap.add_argument("cell_or_gds")
    ap.add_argument("--topcell")
    args = ap.parse_args(argv)
    result = check_gds(args.cell_or_gds, args.topcell)
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
