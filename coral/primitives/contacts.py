"""Contact rows: a gate contact (poly pad, Cont, Metal1) and a tie row (Activ strip with
Cont at a fixed pitch, pSD for a substrate tie), each as geometry plus a PCell."""
import klayout.db as db

from coral.primitives.draw import rect
from coral.tech import rule, snap, on_grid


def gate_contact(cell, xc, yc, m1_ext_x=0.0):
    """Poly pad (Cnt.d around Cont) with one Cont and a Metal1 patch (endcaps M1.c1 in x,
    widened by m1_ext_x on both sides).  Returns the Metal1 box (x0, y0, x1, y1)."""
    a, d = rule("Cnt.a"), rule("Cnt.d")
    rect(cell, "GatPoly", xc - a / 2 - d, yc - a / 2 - d, xc + a / 2 + d, yc + a / 2 + d)
    rect(cell, "Cont", xc - a / 2, yc - a / 2, xc + a / 2, yc + a / 2)
    e = rule("M1.c1") + m1_ext_x
    m1 = (snap(xc - a / 2 - e), snap(yc - a / 2), snap(xc + a / 2 + e), snap(yc + a / 2))
    rect(cell, "Metal1", *m1)
    return m1


def tie_row(cell, kind, x0, y0, length, height, pitch, first, psd=True, vertical=False):
    """A tie: Activ from (x0, y0), `length` along its axis (x, or y when vertical) and
    `height` across it; Cont centred across it at first + k*pitch along it.  kind 'ptap'
    adds pSD (pSD.c around Activ) unless psd is False (rail taps sit in the frame's pSD
    strips); 'ntap' needs an NWell from the caller.  Returns the number of contacts."""
    if kind not in ("ptap", "ntap"):
        raise ValueError(f"tie kind {kind!r} is not 'ptap' or 'ntap'")
    a, c = rule("Cnt.a"), rule("Cnt.c.digibnd")
    if height < a + 2 * c - 1e-9:
        raise ValueError(f"tie width {height:.3f} um is below Cnt.a + 2 x Cnt.c.digibnd = {a + 2 * c:.3f} um")
    def put(ax0, ay0, ax1, ay1, layer_name):
        if vertical:
            rect(cell, layer_name, x0 + ay0, y0 + ax0, x0 + ay1, y0 + ax1)
        else:
            rect(cell, layer_name, x0 + ax0, y0 + ay0, x0 + ax1, y0 + ay1)
    put(0, 0, length, height, "Activ")
    n, s = 0, first
    while s + a / 2 <= length - c + 1e-9:
        if s - a / 2 >= c - 1e-9:
            put(snap(s - a / 2), snap(height / 2 - a / 2), snap(s + a / 2), snap(height / 2 + a / 2), "Cont")
            n += 1
        s = snap(s + pitch)
    if n == 0:
        raise ValueError(f"tie of {length} um holds no contact at {first} + k x {pitch} um")
    if kind == "ptap" and psd:
        e = rule("pSD.c")
        put(-e, -e, length + e, height + e, "pSD")
    return n


class TieRowPCell(db.PCellDeclarationHelper):
    """coral.TieRow: a substrate (ptap) or NWell (ntap) tie with Cont at a fixed pitch."""

    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "ptap or ntap", default="ptap",
                   choices=[["ptap", "ptap"], ["ntap", "ntap"]])
        self.param("length", self.TypeDouble, "Activ length (um)", default=0.48)
        self.param("height", self.TypeDouble, "Activ height (um)", default=0.30)
        self.param("pitch", self.TypeDouble, "contact pitch (um)", default=0.48)
        self.param("first", self.TypeDouble, "first contact centre x (um)", default=0.24)
        self.param("psd", self.TypeBoolean, "draw pSD around a ptap", default=True)
        self.param("vertical", self.TypeBoolean, "run along y", default=False)

    def display_text_impl(self):
        return f"TieRow {self.kind} {self.length}x{self.height}"

    def coerce_parameters_impl(self):
        for name in ("length", "height", "pitch", "first"):
            if not on_grid(getattr(self, name)):
                raise ValueError(f"TieRow: {name}={getattr(self, name)} um is off the 0.005 um grid")
        if self.height < rule("Act.a"):
            raise ValueError(f"TieRow: height {self.height} um is below Act.a {rule('Act.a')} um")
        if self.pitch < rule("Cnt.a") + rule("Cnt.b") - 1e-9:
            raise ValueError(f"TieRow: pitch {self.pitch} um is below Cnt.a + Cnt.b = "
                             f"{rule('Cnt.a') + rule('Cnt.b'):.2f} um")

    def produce_impl(self):
        tie_row(self.cell, self.kind, 0.0, 0.0, self.length, self.height, self.pitch, self.first,
                self.psd, self.vertical)


class GateContactPCell(db.PCellDeclarationHelper):
    """coral.GateContact: one poly contact with its pad and Metal1."""

    def __init__(self):
        super().__init__()
        self.param("m1_ext_x", self.TypeDouble, "extra Metal1 each side in x (um)", default=0.0)

    def display_text_impl(self):
        return "GateContact"

    def produce_impl(self):
        gate_contact(self.cell, 0.0, 0.0, self.m1_ext_x)
