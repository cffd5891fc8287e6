"""The kit's own level shifter, sg13g2_LevelUp (IO library), extracted with the same Magic
set-up and renamed to our pin names, so the same bench measures it beside our cells."""
import re
from pathlib import Path

import klayout.db as db

from coral import kit
from coral.signoff import extract

KIT_CELL = "sg13g2_LevelUp"
# kit pin -> our pin (i: 1.2 V input, o: 3.3 V output, iovdd: 3.3 V supply)
PIN_MAP = {"i": "A", "o": "X", "vdd": "VDD", "iovdd": "VDDH", "vss": "VSS"}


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


def levelup_netlist(run_dir: Path) -> Path:
    """Extract sg13g2_LevelUp and write it as subckt sg13g2_LevelUp with pins A X VDD VDDH VSS."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    spice = extract.extract(_cell_gds(run_dir), KIT_CELL, run_dir)
    text = spice.read_text()
    for old, new in PIN_MAP.items():
        text = re.sub(rf"(?<![\w#$]){old}(?![\w#$])", new, text)
    out = Path(run_dir) / f"{KIT_CELL}_coral_pins.spice"
    out.write_text(text)
    return out
