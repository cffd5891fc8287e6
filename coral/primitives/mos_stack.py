"""MOS stack with shared diffusion: the geometry (used by cells to route) and its PCell.

Gates run vertically; diffusion columns alternate with gates: d0 g0 d1 g1 ... dN.
Origin: lower-left corner of Activ.  Every diffusion column gets a contact column and a
Metal1 strap; p stacks get their pSD (the NWell and ThickGateOx come from the frame).
"""
from dataclasses import dataclass

import klayout.db as db

from coral.primitives.draw import rect, cont_column
from coral.tech import rule, snap, on_grid


@dataclass(frozen=True)
class MosStack:
    flavor: str        # "lv" (thin oxide) or "hv" (ThickGateOx, 3.3 V)
    polarity: str      # "n" or "p"
    w: float           # width of each finger (Activ height), um
    l: float           # gate length, um
    nf: int            # number of gates
    gate_ext_bot: float = 0.18   # GatPoly below Activ (>= Gat.c)
    gate_ext_top: float = 0.18   # GatPoly above Activ (>= Gat.c)
    lengths: tuple = ()          # per-gate lengths overriding l (e.g. a long-L keeper next to a driver)

    def __post_init__(self):
        problems = []
        if self.flavor not in ("lv", "hv"):
            problems.append(f"flavor {self.flavor!r} is not 'lv' or 'hv'")
        if self.polarity not in ("n", "p"):
            problems.append(f"polarity {self.polarity!r} is not 'n' or 'p'")
        lmin = rule("Gat.a") if self.flavor == "lv" else rule("Gat.a3" if self.polarity == "n" else "Gat.a4")
        wmin = rule("Gat.min_w.lv") if self.flavor == "lv" else rule("Gat.min_w.hv")
        for name, value in (("w", self.w), ("l", self.l), ("gate_ext_bot", self.gate_ext_bot),
                            ("gate_ext_top", self.gate_ext_top)):
            if not on_grid(value):
                problems.append(f"{name}={value} um is off the 0.005 um grid")
        if self.lengths and len(self.lengths) != self.nf:
            problems.append(f"lengths has {len(self.lengths)} entries for nf={self.nf} gates")
        for gl in (self.lengths or (self.l,)):
            if gl < lmin - 1e-9:
                problems.append(f"l={gl} um is below the {self.flavor} {self.polarity}mos minimum {lmin} um")
            if not on_grid(gl):
                problems.append(f"l={gl} um is off the 0.005 um grid")
        if self.w < wmin - 1e-9:
            problems.append(f"w={self.w} um is below the {self.flavor} minimum {wmin} um")
        if self.nf < 1:
            problems.append(f"nf={self.nf} must be at least 1")
        for name in ("gate_ext_bot", "gate_ext_top"):
            if getattr(self, name) < rule("Gat.c") - 1e-9:
                problems.append(f"{name}={getattr(self, name)} um is below Gat.c {rule('Gat.c')} um")
        if problems:
            raise ValueError("MosStack: " + "; ".join(problems))

    # diffusion column widths: end columns hold Cont with Cnt.c (in DigiBnd) to the Activ
    # edge, inner columns Cnt.f to the gates on both sides
    @property
    def end_diff(self):
        return snap(rule("Cnt.c.digibnd") + rule("Cnt.a") + rule("Cnt.f"))

    @property
    def mid_diff(self):
        return snap(2 * rule("Cnt.f") + rule("Cnt.a"))

    def gate_l(self, j):
        return self.lengths[j] if self.lengths else self.l

    def diff_x(self, i):
        """(x0, x1) of diffusion column i (0..nf)."""
        x = 0.0
        for k in range(i):
            x += (self.end_diff if k == 0 else self.mid_diff) + self.gate_l(k)
        width = self.end_diff if i in (0, self.nf) else self.mid_diff
        return snap(x), snap(x + width)

    def diff_center(self, i):
        x0, x1 = self.diff_x(i)
        # end columns: the contact sits Cnt.f from the gate, so centre it on the contact
        if i == 0:
            return snap(x1 - rule("Cnt.f") - rule("Cnt.a") / 2)
        if i == self.nf:
            return snap(x0 + rule("Cnt.f") + rule("Cnt.a") / 2)
        return snap((x0 + x1) / 2)

    def gate_x(self, j):
        """(x0, x1) of gate j (0..nf-1)."""
        x0 = self.diff_x(j)[1]
        return x0, snap(x0 + self.gate_l(j))

    @property
    def length(self):
        return self.diff_x(self.nf)[1]

    def m1_strap(self, i):
        """Metal1 strap over the contacts of diffusion i: (x0, y0, x1, y1)."""
        a = rule("Cnt.a")
        c = self.diff_center(i)
        lo, hi = self.cont_span()
        return snap(c - a / 2), snap(lo - rule("M1.c1")), snap(c + a / 2), snap(hi + rule("M1.c1"))

    def cont_span(self):
        from coral.primitives.draw import cont_positions
        ys = cont_positions(0.0, self.w, rule("Cnt.c.digibnd"))
        return ys[0], ys[-1] + rule("Cnt.a")

    def draw(self, cell: db.Cell, x0=0.0, y0=0.0):
        """Draw at an offset; returns nothing (use the geometry methods to route)."""
        rect(cell, "Activ", x0, y0, x0 + self.length, y0 + self.w)
        for j in range(self.nf):
            g0, g1 = self.gate_x(j)
            rect(cell, "GatPoly", x0 + g0, y0 - self.gate_ext_bot, x0 + g1, y0 + self.w + self.gate_ext_top)
        for i in range(self.nf + 1):
            c = self.diff_center(i)
            cont_column(cell, x0 + c, y0, y0 + self.w, rule("Cnt.c.digibnd"))
            sx0, sy0, sx1, sy1 = self.m1_strap(i)
            rect(cell, "Metal1", x0 + sx0, y0 + sy0, x0 + sx1, y0 + sy1)
        if self.polarity == "p":
            gate_enc = rule("pSD.i1" if self.flavor == "hv" else "pSD.i")
            g_lo, g_hi = self.gate_x(0)[0], self.gate_x(self.nf - 1)[1]
            px0 = min(-rule("pSD.c"), g_lo - gate_enc)
            px1 = max(self.length + rule("pSD.c"), g_hi + gate_enc)
            rect(cell, "pSD", x0 + px0, y0 - gate_enc, x0 + px1, y0 + self.w + gate_enc)


class MosStackPCell(db.PCellDeclarationHelper):
    """coral.MosStack: lv or hv, n or p, nf gates on shared diffusion."""

    def __init__(self):
        super().__init__()
        self.param("flavor", self.TypeString, "lv or hv", default="hv", choices=[["lv", "lv"], ["hv", "hv"]])
        self.param("polarity", self.TypeString, "n or p", default="n", choices=[["n", "n"], ["p", "p"]])
        self.param("w", self.TypeDouble, "finger width (um)", default=1.0)
        self.param("l", self.TypeDouble, "gate length (um)", default=0.45)
        self.param("nf", self.TypeInt, "gates", default=1)
        self.param("gate_ext_bot", self.TypeDouble, "poly below Activ (um)", default=0.18)
        self.param("gate_ext_top", self.TypeDouble, "poly above Activ (um)", default=0.18)
        self.param("lengths", self.TypeString, "per-gate lengths, comma separated (um; empty: l)", default="")

    def display_text_impl(self):
        return f"MosStack {self.flavor}{self.polarity} w={self.w} l={self.l} nf={self.nf}"

    def geometry(self):
        lengths = tuple(float(x) for x in self.lengths.split(",") if x.strip())
        return MosStack(self.flavor, self.polarity, self.w, self.l, self.nf, self.gate_ext_bot,
                        self.gate_ext_top, lengths)

    def coerce_parameters_impl(self):
        self.geometry()  # raises a clear error on bad input

    def produce_impl(self):
        self.geometry().draw(self.cell)
