"""Figures of each cell of the cell table per corner (area, delays of the data arc, static
current per supply and input state, energy per cycle per supply), the kit's level shifters
measured on the same bench beside them, the clamp of each isolation cell, and the unmet list.
Tests save figures into build/report/*.json; `python -m coral.report` prints the tables.

Goals (a miss is allowed only as a row of UNMET.md):
- a shifter against the kit's shifter of its kind (coral.sim.kitref) at the same corner:
  area, tpLH, tpHL and the energy per cycle of its output supply;
- a cell's `below` goals in the cell table: figures below another cell's on the same bench.
"""
import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
REPORT_DIR = REPO / "build" / "report"
UNMET = REPO / "UNMET.md"
KIT_SUFFIX = " (kit)"


def save(cell: str, corner: str, figures: dict, kind: str = "figures") -> Path:
    REPORT_DIR.mkdir(parents=True, exist_ok=True)
    path = REPORT_DIR / f"{kind}_{cell}_{corner}.json"
    path.write_text(json.dumps(dict(figures, cell=figures.get("cell", cell), corner=corner), indent=1,
                               sort_keys=True))
    return path


def figures_of(bench_result: dict, area: float, cell: str) -> dict:
    """Report figures (ps, pA, uW, pJ) of one coral.sim.bench.measure result."""
    m = bench_result
    out = {"cell": cell, "corner": m["corner"], "area_um2": area,
           "tplh_ps": m["tplh"] * 1e12, "tphl_ps": m["tphl"] * 1e12,
           "trise_ps": m["trise"] * 1e12, "tfall_ps": m["tfall"] * 1e12}
    for k, v in m.items():
        if k.startswith("i_"):
            out[f"{k}_pa"] = v * 1e12
        elif k.startswith("p_"):
            out[f"{k}_uw"] = v * 1e6
        elif k.startswith("e_"):
            out[f"{k}_pj"] = v * 1e12
        elif k.startswith("v_"):
            out[f"{k}_v"] = v
    return out


def listed_unmet(key: str) -> bool:
    """A missed figure (its key: cell, corner, figure) has its row in UNMET.md's hand-kept part."""
    from coral.unmet import figure_rows
    return any(key in row for row in figure_rows(UNMET))


def kit_misses(cell, figures: dict, kit: dict) -> list:
    """Figures of a shifter worse than the kit shifter's of its kind (same bench, same corner),
    each a short key for UNMET.md."""
    from coral import cells
    c = cells.get(cell) if isinstance(cell, str) else cell
    if not c.is_shifter:
        raise ValueError(f"{c.name} is not a level shifter: the kit's shifters are no goal for it")
    misses = []
    if figures["area_um2"] > kit["area_um2"]:
        misses.append(f"{c.name} area")
    for k in ("tplh_ps", "tphl_ps", f"e_{c.out_rail.lower()}_pj"):
        if figures[k] > kit[k]:
            misses.append(f"{c.name} {figures['corner']} {k.rsplit('_', 1)[0]}")
    return misses


def below_misses(cell: str, figures: dict, reference: dict, goal) -> list:
    """Figures of a `below` goal (coral.cells.Below) not below the reference cell's."""
    return [f"{cell} {figures['corner']} {f} vs {goal.reference}" for f in goal.figures
            if not figures[goal.key(f)] < reference[goal.key(f)]]


def _states(f: dict) -> list:
    return sorted({k.split("_", 2)[2].rsplit("_", 1)[0] for k in f if k.startswith("i_") and k.endswith("_pa")})


def _supplies(f: dict) -> list:
    return sorted({k.split("_")[1] for k in f if k.startswith("e_") and k.endswith("_pj")})


def _row(f: dict) -> str:
    sup = _supplies(f)
    static = "; ".join(f"{st}: " + " / ".join(f"{f.get(f'i_{s}_{st}_pa', float('nan')):.2f}" for s in sup)
                       for st in _states(f))
    energy = " / ".join(f"{f[f'e_{s}_pj']:.4f}" for s in sup)
    return (f"| {f['cell']} | {f['corner']} | {f['area_um2']:.1f} | {f['tplh_ps']:.0f} | {f['tphl_ps']:.0f} "
            f"| {static} | {energy} |")


def _load(prefix):
    return [json.loads(p.read_text()) for p in sorted(REPORT_DIR.glob(f"{prefix}_*.json"))]


def table() -> str:
    """Every cell of the table in table order (its measured corners, or its area alone),
    then the kit references measured beside them."""
    from coral import cells
    from coral.views.liberty import cell_area
    by_cell = {}
    for f in _load("figures"):
        by_cell.setdefault(f["cell"], []).append(f)
    rows = []
    for c in cells.cells():
        figures = by_cell.pop(c.name, [])
        order = list(c.corners)
        for f in sorted(figures, key=lambda f: (order.index(f["corner"]) if f["corner"] in order else len(order),
                                                f["corner"])):
            rows.append(_row(f))
        if not figures and (REPO / "build" / "gds" / f"{c.name}.gds").exists():
            rows.append(f"| {c.name} | - | {cell_area(c.name, REPO / 'build' / 'gds'):.1f} | - | - | - | - |")
    for cell in sorted(by_cell):          # the kit's cells measured on our bench
        rows += [_row(f) for f in sorted(by_cell[cell], key=lambda f: f["corner"], reverse=True)]
    head = ("| cell | corner | area um2 | tpLH ps | tpHL ps | static current pA per input state, VDD / VDDH "
            "| energy per cycle pJ, VDD / VDDH (100 MHz, 5 fF) |\n|---|---|---|---|---|---|---|")
    return "\n".join([head] + rows) if rows else "(no figures: run the tests first)"


def clamp_table() -> str:
    saved = _load("clamp")
    if not saved:
        return ""
    rows = [f"| {f['cell']} | {f['corner']} | {f['xmax'] * 1e3:.3f} mV ({f['xmax_frac'] * 100:.2g} % of VDDH) "
            f"| {f['i_vddh_half'] * 1e6:.2f} uA |" for f in saved]
    return ("| isolation cell | corner | highest X, enable on, A swept 0..VDDH | I(VDDH) at A = VDDH/2 |\n"
            "|---|---|---|---|\n" + "\n".join(rows))


if __name__ == "__main__":
    print("Figures after extraction (Magic C), 5 fF load; data arc (an isolation cell: A -> X, ISO = 0);")
    print("the kit's LevelUp extracted, its LevelDown from the kit CDL without the pad's ESD parts:")
    print(table())
    clamp = clamp_table()
    if clamp:
        print()
        print(clamp)
    sys.exit(0)
