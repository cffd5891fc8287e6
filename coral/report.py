"""Figures of each cell of the cell table (area, delays, static VDDH current, power per
corner), the up-shifters (kind LH) compared with the kit's sg13g2_LevelUp, and the unmet
list.  Tests save figures into build/report/*.json; `python -m coral.report` prints the table.
"""
import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
REPORT_DIR = REPO / "build" / "report"
UNMET = REPO / "UNMET.md"

# kit sg13g2_LevelUp (KIT-NOTES): footprint (NWell box 4.75 x 20.04 um); its delays and power
# are measured on our bench (coral.sim.kitref) at every run
KIT_LEVELUP = {"area_um2": 95.0}


def save(cell: str, corner: str, figures: dict) -> Path:
    REPORT_DIR.mkdir(parents=True, exist_ok=True)
    path = REPORT_DIR / f"{cell}_{corner}.json"
    path.write_text(json.dumps(figures, indent=1, sort_keys=True))
    return path


def unmet_rows() -> list:
    """Table rows of UNMET.md (header and separator excluded)."""
    if not UNMET.exists():
        return []
    rows = [l for l in UNMET.read_text().splitlines() if l.startswith("|")]
    return [r for r in rows[2:] if r.strip("|- ")]


def listed_unmet(key: str) -> bool:
    return any(key in row for row in unmet_rows())


def compared_with_kit(cell: str) -> bool:
    """The kit's LevelUp is an up-shifter: only our up-shifters are held against it."""
    from coral import cells
    return cells.get(cell).kind == cells.UP


def goal_misses(cell: str, figures: dict, kit: dict) -> list:
    """Figures worse than the kit's LevelUp measured on the same bench at the same corner
    (delays, VDDH power) and than its footprint, each a short key for UNMET.md."""
    if not compared_with_kit(cell):
        raise ValueError(f"{cell} is not an up-shifter: the kit's LevelUp is no goal for it")
    misses = []
    if figures["area_um2"] > KIT_LEVELUP["area_um2"]:
        misses.append(f"{cell} area")
    for k in ("tplh_ps", "tphl_ps", "p_vddh_uw"):
        if figures[k] > kit[k]:
            misses.append(f"{cell} {figures['corner']} {k.rsplit('_', 1)[0]}")
    return misses


def _row(f: dict) -> str:
    return (f"| {f['cell']} | {f['corner']} | {f['area_um2']:.1f} | {f['tplh_ps']:.0f} | {f['tphl_ps']:.0f} "
            f"| {f['i_vddh_a_low_pa']:.2f} / {f['i_vddh_a_high_pa']:.2f} "
            f"| {f['p_vdd_uw']:.2f} / {f['p_vddh_uw']:.1f} |")


def table() -> str:
    """Every cell of the table in table order (its measured corners, or its area alone),
    then the kit references measured beside them."""
    from coral import cells
    from coral.views.liberty import cell_area
    saved = [json.loads(p.read_text()) for p in sorted(REPORT_DIR.glob("*.json"))]
    by_cell = {}
    for f in saved:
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
        rows += [_row(f) for f in by_cell[cell]]
    head = ("| cell | corner | area um2 | tpLH ps | tpHL ps | I(VDDH) static A=0 / A=1 pA "
            "| P(VDD) / P(VDDH) uW, 100 MHz 5 fF |\n|---|---|---|---|---|---|---|")
    return "\n".join([head] + rows) if rows else "(no figures: run the tests first)"


if __name__ == "__main__":
    print("Figures after extraction (Magic C), 5 fF load:")
    print(table())
    sys.exit(0)
