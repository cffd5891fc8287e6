"""Small drawing helpers shared by the coral PCells and cells (um in, 1 nm database units)."""
import klayout.db as db

from coral.tech import LAYERS, rule, to_dbu, snap


def layer(layout: db.Layout, name: str) -> int:
    ln, dt = LAYERS[name]
    return layout.layer(ln, dt)


def box(x0, y0, x1, y1) -> db.Box:
    return db.Box(to_dbu(min(x0, x1)), to_dbu(min(y0, y1)), to_dbu(max(x0, x1)), to_dbu(max(y0, y1)))


def rect(cell: db.Cell, name: str, x0, y0, x1, y1):
    """Draw a rectangle on kit layer `name`."""
    cell.shapes(layer(cell.layout(), name)).insert(box(x0, y0, x1, y1))


def label(cell: db.Cell, metal: str, text: str, x, y):
    """Pin text on <metal>/25: the kit LVS and our LEF writer take pins from it."""
    t = db.Text(text, db.Trans(to_dbu(x), to_dbu(y)))
    t.size = to_dbu(0.2)
    cell.shapes(layer(cell.layout(), f"{metal}.text")).insert(t)


def pin(cell: db.Cell, metal: str, net: str, x0, y0, x1, y1):
    """A pin: drawn metal, the same rectangle on <metal>/2 (pin purpose) and its label."""
    rect(cell, metal, x0, y0, x1, y1)
    rect(cell, f"{metal}.pin", x0, y0, x1, y1)
    label(cell, metal, net, (x0 + x1) / 2, (y0 + y1) / 2)


def texts(cell: db.Cell, layer_index: int):
    """[(string, point in dbu)] of every text on a layer, through the hierarchy."""
    out = []
    it = cell.begin_shapes_rec(layer_index)
    while not it.at_end():
        if it.shape().is_text():
            t = it.shape().text.transformed(it.trans())
            out.append((t.string, t.position()))
        it.next()
    return out


def cont_count(length: float, enclosure: float) -> int:
    """How many Cont fit along `length` with `enclosure` at both ends (Cnt.a size, Cnt.b space)."""
    a, b = rule("Cnt.a"), rule("Cnt.b")
    room = length - 2 * enclosure
    return 0 if room < a - 1e-9 else int((room - a) // (a + b) + 1e-9) + 1


def cont_positions(lo: float, hi: float, enclosure: float):
    """Lower edges of Cont centred in [lo, hi], spaced at the Cnt.b minimum."""
    a, b = rule("Cnt.a"), rule("Cnt.b")
    n = cont_count(hi - lo, enclosure)
    if n == 0:
        raise ValueError(f"no room for a contact in {hi - lo:.3f} um (needs {a + 2 * enclosure:.3f}: Cnt.a + 2 x enclosure)")
    span = n * a + (n - 1) * b
    start = snap(lo + (hi - lo - span) / 2)
    return [snap(start + i * (a + b)) for i in range(n)]


def cont_column(cell, x_center, lo, hi, enclosure):
    """A vertical column of Cont centred on x, within [lo, hi]; returns (y_first, y_last_top)."""
    a = rule("Cnt.a")
    ys = cont_positions(lo, hi, enclosure)
    x0 = snap(x_center - a / 2)
    for y in ys:
        rect(cell, "Cont", x0, y, x0 + a, y + a)
    return ys[0], ys[-1] + a


def via_stack(cell, x, y, top: str):
    """Via1 (and Via2 when top == 'Metal3') centred on (x, y) with Metal2 landing pad of the
    minimum area (Mn.d); the caller provides Metal1 and Metal3 around it."""
    v = rule("V1.a")
    rect(cell, "Via1", x - v / 2, y - v / 2, x + v / 2, y + v / 2)
    # Metal2 pad: a square of the minimum area Mn.d (covers the Mn.c1 endcap too)
    s = snap(rule("Mn.d") ** 0.5 + 0.0049)
    rect(cell, "Metal2", snap(x - s / 2), snap(y - s / 2), snap(x + s / 2), snap(y + s / 2))
    if top == "Metal3":
        rect(cell, "Via2", x - v / 2, y - v / 2, x + v / 2, y + v / 2)
