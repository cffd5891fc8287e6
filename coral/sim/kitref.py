"""The kit's own level shifter, sg13g2_LevelUp (IO library), extracted with the same Magic
set-up and renamed to the pin names of one of our up-shifters (kind LH in the cell table),
so the same bench measures it beside that cell."""
import re
from pathlib import Path

import klayout.db as db

from coral import cells, kit
from coral.signoff import extract

KIT_CELL = "sg13g2_LevelUp"


def pin_map(cell) -> dict:
    """kit pin -> pin of `cell` (i: 1.2 V input, o: 3.3 V output, vdd / iovdd: 1.2 / 3.3 V supply)."""
    c = cells.get(cell) if isinstance(cell, str) else cell
    if c.kind != cells.UP:
        raise ValueError(f"{KIT_CELL} is an up-shifter: it compares with cells of kind {cells.UP}, "
                         f"not {c.name} ({c.kind}); up-shifters: {', '.join(cells.names(cells.UP))}")
    return {"i": c.inp, "o": c.out, "vdd": c.in_rail, "iovdd": c.out_rail, "vss": c.ground}


def _cell_gds(run_dir: Path) -> Path:
    """The LevelUp cell tree alone (a run-time copy: Magic reads the whole IO library in 40 s)."""
    src = db.Layout()
    src.read(str(kit.io_gds()))
    cell = src.cell(KIT_CELL)
    if cell is None:
        raise kit.NoKit(f"{KIT_CELL} not in {kit.io_gds()}")
    out = run_dir / f"{KIT_CELL}.gds"
    cell.write(str(out))
    return out


def levelup_netlist(run_dir: Path, cell) -> Path:
    """Extract sg13g2_LevelUp and write it as subckt sg13g2_LevelUp with the pins of `cell`."""
    names = pin_map(cell)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = extract.extract(_cell_gds(run_dir), KIT_CELL, run_dir)
    text = spice.read_text()
    for old, new in names.items():
        text = re.sub(rf"(?<![\w#$]){old}(?![\w#$])", new, text)
    out = Path(run_dir) / f"{KIT_CELL}_coral_pins.spice"
    out.write_text(text)
    return out
