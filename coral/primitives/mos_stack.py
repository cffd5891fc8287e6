"""MOS stack with shared diffusion: the geometry (used by cells to route) and its PCell.

Gates run vertically; diffusion columns alternate with gates: d0 g0 d1 g1 ... dN.
Origin: lower-left corner of Activ.  Every diffusion column gets a contact column and a
Metal1 strap; p stacks get their pSD (the NWell and ThickGateOx come from the frame).

Per-gate widths (`widths`, bottom-aligned; w is the tallest): devices of different widths
share diffusion.  A column between two gates of different widths holds its contacts within
the narrower one; the wider Activ reaches Act.c (drain/source extension) past its own gate
and so stops mid_diff - Act.c short of the narrower gate (>= Gat.d from that gate's end cap).
Each gate's poly ends gate_ext_top above its own Activ.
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
    widths: tuple = ()           # per-gate widths (bottom-aligned; w = the largest), e.g. a narrow keeper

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
        if self.widths:
            if len(self.widths) != self.nf:
                problems.append(f"widths has {len(self.widths)} entries for nf={self.nf} gates")
            elif abs(max(self.widths) - self.w) > 1e-9:
                problems.append(f"w={self.w} um must be the largest of widths {self.widths}")
            for gw in self.widths:
                if gw < wmin - 1e-9:
                    problems.append(f"w={gw} um is below the {self.flavor} minimum {wmin} um")
                if not on_grid(gw):
                    problems.append(f"w={gw} um is off the 0.005 um grid")
            if self.mid_diff - rule("Act.c") < rule("Gat.d") - 1e-9:
                problems.append("a shared column is too narrow for a width step (Act.c + Gat.d)")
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

    def gate_w(self, j):
        return self.widths[j] if self.widths else self.w

    def col_w(self, i):
        """Activ height of diffusion column i at its contacts: the narrower neighbour gate."""
        return min(self.gate_w(j) for j in (i - 1, i) if 0 <= j < self.nf)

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
        lo, hi = self.cont_span(i)
        return snap(c - a / 2), snap(lo - rule("M1.c1")), snap(c + a / 2), snap(hi + rule("M1.c1"))

    def cont_span(self, i=None):
        """(y0, y1) of the contacts of diffusion i (any column when all gates share w)."""
        from coral.primitives.draw import cont_positions
        h = self.w if i is None else self.col_w(i)
        ys = cont_positions(0.0, h, rule("Cnt.c.digibnd"))
        return ys[0], ys[-1] + rule("Cnt.a")

    def activ_boxes(self):
        """Activ as (x0, y0, x1, y1) boxes (one when all gates share w)."""
        if not self.widths:
            return [(0.0, 0.0, self.length, self.w)]
        boxes = []
        for j in range(self.nf):
            g0, g1 = self.gate_x(j)
            boxes.append((g0, 0.0, g1, self.gate_w(j)))
        step = rule("Act.c")                 # a wider gate's Activ past its edge in a stepped column
        for i in range(self.nf + 1):
            x0, x1 = self.diff_x(i)
            boxes.append((x0, 0.0, x1, self.col_w(i)))
            if 0 < i < self.nf:
                wl, wr = self.gate_w(i - 1), self.gate_w(i)
                if wl > wr:
                    boxes.append((x0, 0.0, snap(x0 + step), wl))
                elif wr > wl:
                    boxes.append((snap(x1 - step), 0.0, x1, wr))
        return boxes

    def draw(self, cell: db.Cell, x0=0.0, y0=0.0):
        """Draw at an offset; returns nothing (use the geometry methods to route)."""
        for bx0, by0, bx1, by1 in self.activ_boxes():
            rect(cell, "Activ", x0 + bx0, y0 + by0, x0 + bx1, y0 + by1)
        for j in range(self.nf):
            g0, g1 = self.gate_x(j)
            rect(cell, "GatPoly", x0 + g0, y0 - self.gate_ext_bot, x0 + g1,
                 y0 + self.gate_w(j) + self.gate_ext_top)
        for i in range(self.nf + 1):
            c = self.diff_center(i)
            cont_column(cell, x0 + c, y0, y0 + self.col_w(i), rule("Cnt.c.digibnd"))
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
        self.param("widths", self.TypeString, "per-gate widths, comma separated (um; empty: w)", default="")

    def display_text_impl(self):
        return f"MosStack {self.flavor}{self.polarity} w={self.w} l={self.l} nf={self.nf}"

    def geometry(self):
        lengths = tuple(float(x) for x in self.lengths.split(",") if x.strip())
        widths = tuple(float(x) for x in self.widths.split(",") if x.strip())
        return MosStack(self.flavor, self.polarity, self.w, self.l, self.nf, self.gate_ext_bot,
                        self.gate_ext_top, lengths, widths)

    def coerce_parameters_impl(self):
        self.geometry()  # raises a clear error on bad input

    def produce_impl(self):
        self.geometry().draw(self.cell)
