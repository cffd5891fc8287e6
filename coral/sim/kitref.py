"""The kit's own level shifters as references, renamed to the pins of a cell of the same kind
(cell table: LH up, HL down), so the same bench measures them beside our cells.

- sg13g2_LevelUp (IO library): extracted from its layout with our Magic set-up.
- sg13g2_LevelDown (IO library): its core from the kit CDL, without the pad's ESD parts
  (the sg13g2_SecondaryProtection instance, a series rppd resistor with two antenna diodes,
  and a ptap resistor to the substrate): the protection's core and pad sides become one net,
  the substrate VSS.  Magic extracts the rppd resistor as an unknown subcircuit (KIT-NOTES),
  so this one is benched from its schematic.
Footprints: the bounding box of the kit cell's own device layers (Activ, GatPoly, NWell),
without child cells (the LevelDown's protection is one).
"""
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from coral import cells, kit
from coral.signoff import extract
from coral.tech import LAYERS


@dataclass(frozen=True)
class KitShifter:
    name: str
    kind: str
    pins: dict             # kit pin -> role: "in", "out" or a supply of ours
    source: str            # "layout" (extracted) or "cdl" (kit schematic core)


KIT_SHIFTERS = {
    cells.UP: KitShifter("sg13g2_LevelUp", cells.UP,
                         {"i": "in", "o": "out", "vdd": "VDD", "iovdd": "VDDH", "vss": "VSS"}, "layout"),
    cells.DOWN: KitShifter("sg13g2_LevelDown", cells.DOWN,
                           {"pad": "in", "core": "out", "vdd": "VDD", "iovdd": "VDDH", "vss": "VSS",
                            "iovss": "VSS"}, "cdl"),
}
# the ESD parts left out of the LevelDown core: the protection (its `core` and `pad` ports
# are joined) and the substrate resistor (its two ends are joined)
PROTECTION = "sg13g2_SecondaryProtection"
SUBSTRATE_RESISTOR = "ptap1"


class KitRefError(RuntimeError):
    pass


def for_cell(cell) -> KitShifter:
    """The kit shifter of the same kind as `cell`."""
    c = cells.get(cell) if isinstance(cell, str) else cell
    if c.kind not in KIT_SHIFTERS:
        raise KitRefError(f"the kit has level shifters of kinds {sorted(KIT_SHIFTERS)}; {c.name} is {c.kind}")
    return KIT_SHIFTERS[c.kind]


def pin_map(cell) -> dict:
    """kit pin -> pin of `cell`."""
    c = cells.get(cell) if isinstance(cell, str) else cell
    ref = for_cell(c)
    return {k: c.inp if v == "in" else c.out if v == "out" else v for k, v in ref.pins.items()}


def _rename(text: str, names: dict) -> str:
    for old, new in names.items():
        text = re.sub(rf"(?<![\w#$!]){re.escape(old)}(?![\w#$!])", new, text)
    return text


def _cell_gds(run_dir: Path, name: str) -> Path:
    """The kit cell's tree alone (a run-time copy: Magic reads the whole IO library in 40 s)."""
    src = db.Layout()
    src.read(str(kit.io_gds()))
    cell = src.cell(name)
    if cell is None:
        raise kit.NoKit(f"{name} not in {kit.io_gds()}")
    out = run_dir / f"{name}.gds"
    cell.write(str(out))
    return out


def _extracted(run_dir: Path, ref: KitShifter, names: dict) -> Path:
    spice = extract.extract(_cell_gds(run_dir, ref.name), ref.name, run_dir)
    out = run_dir / f"{ref.name}_coral_pins.spice"
    out.write_text(_rename(spice.read_text(), names))
    return out


def io_cdl() -> Path:
    return kit.pdk_root() / "libs.ref" / "sg13g2_io" / "cdl" / "sg13g2_io.cdl"


def _subckt_lines(text: str, name: str) -> tuple[list, list]:
    """(ports, body lines) of `.SUBCKT name` in a CDL text ('+' lines joined)."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    inside, ports, body = False, None, []
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].upper() == ".SUBCKT" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
        elif inside and words[0].upper() == ".ENDS":
            return ports, body
        elif inside and not words[0].startswith("*"):
            body.append(line.strip())
    raise KitRefError(f"{io_cdl()}: no complete .SUBCKT {name}")


def core_cdl(run_dir: Path, ref: KitShifter, names: dict) -> Path:
    """The kit cell's CDL without its ESD parts, pins renamed to ours (see the module doc)."""
    text = io_cdl().read_text()
    ports, body = _subckt_lines(text, ref.name)
    prot_ports, _ = _subckt_lines(text, PROTECTION)
    joins, kept = {}, []
    for line in body:
        words = line.split()
        if words[0].upper().startswith("X") and "/" in words:
            master = words[words.index("/") + 1]
            nets = words[1:words.index("/")]
            if master == PROTECTION:
                by_port = dict(zip(prot_ports, nets))
                joins[by_port["core"]] = by_port["pad"]
                continue
            if master == SUBSTRATE_RESISTOR:
                joins[nets[1]] = nets[0]
                continue
        kept.append(line)
    if set(joins) == set() or any(w.upper().startswith("X") for w in (l.split()[0] for l in kept)):
        raise KitRefError(f"{ref.name}: expected only devices beside its {PROTECTION} and {SUBSTRATE_RESISTOR}")
    body = [_rename(line, joins) for line in kept]
    body = [_rename(line, names) for line in body]
    ours = list(dict.fromkeys(names[p] for p in ports))
    out = run_dir / f"{ref.name}_core_coral_pins.cdl"
    out.write_text(f"* {ref.name} core from {io_cdl()}: {PROTECTION} and {SUBSTRATE_RESISTOR} left out "
                   f"(nets joined: {joins}); pins renamed {names}\n"
                   f".SUBCKT {ref.name} {' '.join(ours)}\n" + "\n".join(body) + "\n.ENDS\n")
    return out


def netlist(run_dir, cell) -> tuple[str, Path]:
    """(subckt name, netlist) of the kit shifter of `cell`'s kind, with the pins of `cell`."""
    c = cells.get(cell) if isinstance(cell, str) else cell
    ref = for_cell(c)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    names = pin_map(c)
    path = _extracted(run_dir, ref, names) if ref.source == "layout" else core_cdl(run_dir, ref, names)
    return ref.name, path


def footprint_um2(name: str) -> float:
    """Bounding box of the kit cell's own Activ, GatPoly and NWell shapes (child cells left out)."""
    ly = db.Layout()
    ly.read(str(kit.io_gds()))
    cell = ly.cell(name)
    if cell is None:
        raise kit.NoKit(f"{name} not in {kit.io_gds()}")
    box = db.Box()
    for layer in ("Activ", "GatPoly", "NWell"):
        box += db.Region(cell.shapes(ly.layer(*LAYERS[layer]))).bbox()
    return round(box.width() * box.height() * ly.dbu ** 2, 2)
