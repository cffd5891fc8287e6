"""Kit LVS (run_lvs.py --run_mode=deep) against the hand-written CDL.

run_lvs.py exits 0 even on a mismatch, and a cell whose labels are off can "match" with no
pins: pass = the log says the netlists match AND the extracted top cell has exactly the CDL
subckt's pins (same names, same count).

The tap has no devices and the kit deck extracts nothing for a device-less cell, so the tap
is checked inside the context of a partner from the cell table (arrays.tap_partner(): the
first cell with devices; lvs_cell(<the tap>) runs that).  Tapless cells are compared in
context: tap | cell | tap, flattened,
against a wrapper CDL that instantiates cdl/<tap>.cdl and cdl/<cell>.cdl.  Hierarchically the
cell alone cannot match (its NWell/substrate is a separate, unlabelled net until the tap ties
it), so both sides are flat: the layout is flattened and the kit deck's align step flattens the
schematic sub circuits that have no layout counterpart.  Every device of the cell is still
compared against cdl/<cell>.cdl, and the pin check uses the cell's own CDL pins (the taps only
add VDD/VDDH/VSS, which the cell has too).

A CDL pin on no device (VDDH of a down-shifter: only its Metal3 track passes the cell) never
reaches the comparison: the deck's RF MOS mapping purges every device-less net of the extracted
layout netlist (rfmos_model_mapping.lvs: netlist.purge, whatever the run options), and
simplify's purge_nets drops it and its pin from the schematic.  Such a pin is counted from the
cell's own layout instead: a label of that name on a pin shape, on a metal net that carries no
other label (not shorted to another pin).  A device on it in the layout still fails the
comparison (the schematic net has none).

    python -m coral.signoff.lvs CELL --run-dir D            (build/gds + cdl/)
    python -m coral.signoff.lvs X.gds --cdl X.cdl [--topcell T] --run-dir D
"""
import argparse
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from coral import cells, kit
from coral.signoff.arrays import GDS_DIR, REPO, in_context, read_top, resolve_gds, tap_name, tap_partner
from coral.signoff.template_qa import _Cell, _net_metal

CDL_DIR = REPO / "cdl"
MATCH = "Netlists match"
NO_MATCH = "Netlists don't match"


@dataclass
class LvsResult:
    topcell: str
    run_dir: Path
    log_match: bool = False
    log_mismatch: bool = False
    expected_pins: list = field(default_factory=list)   # from the cell's CDL subckt
    layout_pins: list = field(default_factory=list)     # named pins of the extracted top cell
    unnamed_pins: list = field(default_factory=list)
    seconds: float = 0.0
    context: str = ""                                   # "" or "tap | cell | tap"
    missing_tap_pins: list = field(default_factory=list)  # tap CDL pins absent in the context
    deviceless_pins: list = field(default_factory=list)   # CDL pins on no device (the deck drops them)
    deviceless_found: list = field(default_factory=list)  # of those, pins of their own net in the layout

    @property
    def counted_pins(self) -> list:
        """Pins of the extracted netlist plus the device-less pins found in the layout."""
        return self.layout_pins + self.deviceless_found

    @property
    def pins_ok(self) -> bool:
        return (sorted(self.counted_pins) == sorted(self.expected_pins)
                and len(self.counted_pins) == len(self.expected_pins) and not self.unnamed_pins
                and not self.missing_tap_pins)

    @property
    def passed(self) -> bool:
        return self.log_match and not self.log_mismatch and self.pins_ok

    def summary(self) -> str:
        verdict = "PASS" if self.passed else "FAIL"
        log = "match" if self.log_match and not self.log_mismatch else "NO MATCH"
        ctx = f" in context ({self.context})" if self.context else ""
        dl = (f" + device-less {sorted(self.deviceless_found)} of {sorted(self.deviceless_pins)} (from the layout)"
              if self.deviceless_pins else "")
        return (f"LVS {self.topcell}{ctx}: {verdict}: log {log}; pins layout "
                f"{sorted(self.layout_pins)}{dl}"
                f"{' + unnamed ' + str(self.unnamed_pins) if self.unnamed_pins else ''}"
                f" vs CDL {sorted(self.expected_pins)}"
                f"{'; tap pins missing ' + str(self.missing_tap_pins) if self.missing_tap_pins else ''}"
                f"; {self.seconds:.1f} s; run dir {self.run_dir}")


class LvsToolError(RuntimeError):
    """run_lvs.py gave no verdict: the run itself failed."""


def lvs_script() -> Path:
    script = kit.tech_dir("klayout") / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise kit.NoKit(f"kit LVS script missing: {script}")
    return script


def _logical_lines(text: str):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    return lines


def subckt_pins(text: str, name: str) -> list:
    """Pins of `.SUBCKT name ...` in a netlist text (case-insensitive keyword and name)."""
    for line in _logical_lines(text):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1].lower() == name.lower():
            return [w for w in words[2:] if "=" not in w]
    raise ValueError(f"no .SUBCKT {name} in the netlist")


def deviceless_pins(text: str, name: str) -> list:
    """Pins of `.SUBCKT name` that no device or instance line of that subckt touches."""
    inside, used = False, set()
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = len(words) > 1 and words[1].lower() == name.lower()
        elif head == ".ENDS":
            inside = False
        elif inside and head[0] in "MX":
            nodes = [w for w in words[1:] if "=" not in w and w != "/"]
            used |= set(nodes[:4] if head[0] == "M" else nodes[:-1])
    return [p for p in subckt_pins(text, name) if p not in used]


def layout_pins_alone(gds, topcell: str, names) -> list:
    """Of `names`, those the layout carries as a pin of a net of its own: a label on a
    <metal>/25 text inside a <metal>/2 pin shape, on a metal net with no other label."""
    c = _Cell(*read_top(gds, topcell))
    found = []
    for name in names:
        on_pin = False
        for m in ("Metal1", "Metal2", "Metal3"):
            pins = c.region(m + ".pin")
            on_pin |= any(t == name and pins.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count()
                          for t, p in c.texts(m + ".text"))   # a 2 nm box: a point region is empty
        nets = [labels for labels, _ in _net_metal(c, name)]
        if on_pin and nets and all(labels == {name} for labels in nets):
            found.append(name)
    return found


def _unescape(pin: str) -> str:
    return pin.replace("\\", "")


def wrapper_cdl(cell: str, cell_cdl: Path, tap: str, tap_cdl: Path, top: str) -> str:
    """CDL of tap | cell | tap: both subckts as written, plus a top subckt wiring them by name."""
    cell_text, tap_text = Path(cell_cdl).read_text(), Path(tap_cdl).read_text()
    cell_pins, tap_pins = subckt_pins(cell_text, cell), subckt_pins(tap_text, tap)
    missing = set(tap_pins) - set(cell_pins)
    if missing:
        raise ValueError(f"tap pins {sorted(missing)} are not pins of {cell}: cannot wire the context")
    return "\n".join([
        f"* {top}: {tap} | {cell} | {tap} (generated by coral.signoff.lvs from cdl/)",
        tap_text.strip(), cell_text.strip(),
        f".SUBCKT {top} {' '.join(cell_pins)}",
        f"XTAPL {' '.join(tap_pins)} {tap}",
        f"XCELL {' '.join(cell_pins)} {cell}",
        f"XTAPR {' '.join(tap_pins)} {tap}",
        ".ENDS", ""])


def run_lvs(gds, cdl, run_dir, topcell: str | None = None, pins_of: str | None = None,
            pin_layout=None) -> LvsResult:
    """Kit LVS of `gds` (top `topcell`) against `cdl`; the pin check expects the pins of
    subckt `pins_of` (default: the top cell) in `cdl`.  Its device-less pins are looked for in
    `pin_layout` ((gds, topcell); default the compared layout)."""
    gds, topcell = resolve_gds(gds, topcell)
    cdl = Path(cdl).resolve()
    if not cdl.is_file():
        raise FileNotFoundError(f"CDL {cdl} does not exist")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in [*run_dir.glob("*_extracted.cir"), *run_dir.glob("*.lvsdb"), *run_dir.glob("*.log")]:
        old.unlink()
    cmd = [kit.kit_python(), str(lvs_script()), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={topcell}", f"--run_dir={run_dir}", "--run_mode=deep"]
    print(f"lvs: {topcell} ({gds.name}) vs {cdl.name} -> {run_dir}", flush=True)
    t0 = time.time()
    proc = subprocess.run(cmd, capture_output=True, text=True, env=kit.kit_env(), cwd=run_dir)
    (run_dir / "run_lvs.out").write_text(proc.stdout + proc.stderr)
    result = LvsResult(topcell, run_dir, seconds=time.time() - t0)
    log = proc.stdout + proc.stderr + "".join(p.read_text(errors="replace") for p in run_dir.glob("*.log"))
    result.log_match = MATCH in log
    result.log_mismatch = NO_MATCH in log
    if not (result.log_match or result.log_mismatch):
        raise LvsToolError(f"run_lvs.py exit {proc.returncode}, no verdict in its log: "
                           f"see {run_dir / 'run_lvs.out'}")
    result.expected_pins = subckt_pins(cdl.read_text(), pins_of or topcell)
    result.deviceless_pins = deviceless_pins(cdl.read_text(), pins_of or topcell)
    if result.deviceless_pins:
        result.deviceless_found = layout_pins_alone(*(pin_layout or (gds, topcell)), result.deviceless_pins)
    extracted = sorted(run_dir.glob("*_extracted.cir"))
    if extracted:
        pins = [_unescape(p) for p in subckt_pins(extracted[0].read_text(), topcell)]
        result.layout_pins = [p for p in pins if not p.startswith("$")]
        result.unnamed_pins = [p for p in pins if p.startswith("$")]
    return result


def lvs_cell(cell: str, run_dir, gds_dir: Path = GDS_DIR, cdl_dir: Path = CDL_DIR,
             tap: str | None = None, partner: str | None = None) -> LvsResult:
    """A tapless cell in context (tap | cell | tap, flat), pins checked against its own CDL.

    The tap has no devices, and the kit deck extracts no circuit at all for a device-less
    cell (even the kit's sg13g2_fill_1 gives "don't match"), so the tap is compared where its
    ties matter: tap | partner | tap (partner: arrays.tap_partner() unless given).  Its pins
    must then also be among the context's pins."""
    run_dir = Path(run_dir)
    entry, tap = cells.get(cell), tap_name(tap)
    if cell == tap:
        result = lvs_cell(partner or tap_partner(), run_dir, gds_dir, cdl_dir, tap)
        tap_pins = subckt_pins((Path(cdl_dir) / f"{tap}.cdl").read_text(), tap)
        result.missing_tap_pins = sorted(set(tap_pins) - set(result.layout_pins))
        return result
    if not entry.has_devices:
        # the deck would extract nothing and report a mismatch whatever the layout holds
        raise ValueError(f"{cell} ({entry.kind}) has no devices in {entry.cdl}: the kit LVS has "
                         "nothing to compare; only the tap has a context (its partner) for that")
    cell_cdl = Path(cdl_dir) / f"{cell}.cdl"
    run_dir.mkdir(parents=True, exist_ok=True)
    gds = in_context(cell, run_dir, tap=tap, flat=True, gds_dir=Path(gds_dir))
    top = f"ctx_{cell}"
    cdl = run_dir / f"{top}.cdl"
    cdl.write_text(wrapper_cdl(cell, cell_cdl, tap, Path(cdl_dir) / f"{tap}.cdl", top))
    result = run_lvs(gds, cdl, run_dir, top, pins_of=cell, pin_layout=(Path(gds_dir) / f"{cell}.gds", cell))
    result.context = f"{tap} | {cell} | {tap}"
    return result


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="kit LVS: log says match AND pins right")
    ap.add_argument("cell_or_gds")
    ap.add_argument("--cdl", help="reference CDL (default cdl/<cell>.cdl; a GDS needs it)")
    ap.add_argument("--topcell")
    ap.add_argument("--pins-of", help="subckt whose pins the top must have (default: top cell)")
    ap.add_argument("--run-dir", required=True)
    ap.add_argument("--gds-dir", default=str(GDS_DIR))
    ap.add_argument("--cdl-dir", default=str(CDL_DIR))
    args = ap.parse_args(argv)
    if Path(args.cell_or_gds).suffix:
        if not args.cdl:
            ap.error("a GDS path needs --cdl")
        result = run_lvs(args.cell_or_gds, args.cdl, args.run_dir, args.topcell, args.pins_of)
    else:
        result = lvs_cell(args.cell_or_gds, args.run_dir, Path(args.gds_dir), Path(args.cdl_dir))
    print(result.summary())
    return 0 if result.passed else 1


if __name__ == "__main__":
    from coral.cli import run
    run(main)
