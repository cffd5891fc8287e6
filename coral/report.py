"""Figures of each cell (area, delays, static VDDH current, power per corner), compared with the
kit's sg13g2_LevelUp, and the unmet list.  Tests save figures into build/report/*.json;
`python -m coral.report` prints the table.
"""
import json
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
REPORT_DIR = REPO / "build" / "report"
UNMET = REPO / "UNMET.md"

# kit sg13g2_LevelUp (KIT-NOTES): footprint, and tt 27 C delays after Magic C extraction, 5 fF
KIT_LEVELUP = {"area_um2": 95.0, "tplh_ps": 636.0, "tphl_ps": 758.0}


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


def goal_misses(cell: str, figures: dict) -> list:
    """Figures worse than the kit's LevelUp (typ corner), each a short key for UNMET.md."""
    misses = []
    if figures["area_um2"] > KIT_LEVELUP["area_um2"]:
        misses.append(f"{cell} area")
    for k in ("tplh_ps", "tphl_ps"):
        if figures[k] > KIT_LEVELUP[k]:
            misses.append(f"{cell} typ {k[:4]}")
    return misses


def table() -> str:
    rows = []
    for path in sorted(REPORT_DIR.glob("*.json")):
        f = json.loads(path.read_text())
        rows.append(f"| {f['cell']} | {f['corner']} | {f['area_um2']:.1f} | {f['tplh_ps']:.0f} | {f['tphl_ps']:.0f} "
                    f"| {f['i_vddh_a_low_pa']:.2f} / {f['i_vddh_a_high_pa']:.2f} "
                    f"| {f['p_vdd_uw']:.2f} / {f['p_vddh_uw']:.1f} |")
    head = ("| cell | corner | area um2 | tpLH ps | tpHL ps | I(VDDH) static A=0 / A=1 pA "
            "| P(VDD) / P(VDDH) uW, 100 MHz 5 fF |\n|---|---|---|---|---|---|---|")
    kit = (f"| sg13g2_LevelUp (kit) | typ | {KIT_LEVELUP['area_um2']:.0f} | {KIT_LEVELUP['tplh_ps']:.0f} "
           f"| {KIT_LEVELUP['tphl_ps']:.0f} | ~1 | - |")
    return "\n".join([head] + rows + [kit]) if rows else "(no figures: run the tests first)"


if __name__ == "__main__":
    print("Figures after extraction (Magic C), 5 fF load:")
    print(table())
    sys.exit(0)
