"""Magic C-only extraction of one GDS cell into an ngspice subcircuit with parasitic C.

extract(gds, cell, run_dir, cdl=None) -> Path of <run_dir>/<cell>.spice
Coral cells are tapless (the library's tap ties the wells and the substrate beside them), so Magic
leaves the body nets of a lone cell floating (e.g. `dw_0_0#`, `w_n48_350#`, and `sub` for the
substrate side of the capacitors).  The returned
netlist ties each body-only net as the tap would: substrate and nmos bodies to VSS, a pmos body to the one
supply its devices' sources sit on, an NWell with no device to the supply of its half (VDD below
the middle rail, VDDH above); Magic's own output stays in <cell>.magic.spice.
The result is checked: the subckt exists, its devices are kit subcircuits, and (given the
hand-written CDL) it has the CDL's pins and, per device model, the same number of fingers
and total width.  Magic writes one device per finger, so fingers are compared, not lines.
"""
import argparse
import re
import subprocess
from collections import defaultdict
from pathlib import Path

from coral import kit
from coral.tech import TEMPLATE

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
WIDTH_TOL_UM = 0.005
MAGIC_SUBSTRATE = ("sub", "VSUBS")   # Magic's name for an untapped substrate (capacitor lines)     # manufacturing grid: widths are drawn, not computed

_SCRIPT = """\
gds read {gds}
load {cell}
select top cell
extract path {run_dir}
extract do local
extract do capacitance
extract do coupling
extract do adjust
extract all
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice -o {out}
quit -noprompt
"""


class ExtractError(RuntimeError):
    pass


def extract(gds: Path, cell: str, run_dir: Path, cdl: Path = None) -> Path:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise ExtractError(f"GDS {gds} does not exist")
    run_dir.mkdir(parents=True, exist_ok=True)
    raw, out = run_dir / f"{cell}.magic.spice", run_dir / f"{cell}.spice"
    raw.unlink(missing_ok=True)
    out.unlink(missing_ok=True)
    rc = kit.tech_dir("magic") / "ihp-sg13g2.magicrc"
    if not rc.is_file():
        raise kit.NoKit(f"Magic rc file {rc} missing")
    script = run_dir / "extract.tcl"
    script.write_text(_SCRIPT.format(gds=gds, cell=cell, run_dir=run_dir, out=raw))
    proc = subprocess.run([kit.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                          cwd=run_dir, env=kit.kit_env(), capture_output=True, text=True)
    log = run_dir / "magic.log"
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode or not raw.is_file():
        raise ExtractError(f"Magic did not write {raw} (rc {proc.returncode}; is {cell!r} in {gds}?); see {log}")
    for net, to in tie_bodies(raw, out, cell, run_dir / f"{cell}.ext").items():
        print(f"  {cell}: body net {net} tied to {to} (tapless cell)", flush=True)
    check(out, cell, cdl)
    return out


def _bare_wells(ext: Path) -> dict:
    """NWell nodes of Magic's .ext file -> y of their lower-left corner (um)."""
    if ext is None or not Path(ext).is_file():
        return {}
    unit_um, wells = None, {}
    for line in Path(ext).read_text().splitlines():
        words = line.split()
        if words[:1] == ["scale"] and len(words) >= 4:
            unit_um = float(words[3]) / 100.0          # lambda in centimicrons
        elif words[:1] == ["node"] and len(words) >= 7 and words[6] == "nw":
            if unit_um is None:
                raise ExtractError(f"{ext}: a node before the scale line")
            wells[words[1].strip('"')] = int(words[5]) * unit_um
    return wells


def tie_bodies(raw: Path, out: Path, cell: str, ext: Path = None) -> dict:
    """Write `raw` to `out` with each body-only internal net renamed to the supply a tap would
    tie it to; returns {net: supply}.  A body net that mixes nmos and pmos, or whose pmos
    sit on no single supply pin, is an error (the layout is broken, not the bench).  An NWell
    with no device in it at all (the frame's 1.2 V NWell of a cell with no lv pmos) only has
    capacitors: the tap ties the lower half's NWell to VDD and the upper half's to VDDH (its
    place comes from Magic's .ext file `ext`)."""
    text = Path(raw).read_text()
    ports, calls = _ports_and_calls(text, cell)
    port_of = {p.upper(): p for p in ports}
    channel = {n for c in calls for n in c[1:4]}
    bodies = {}
    for c in calls:
        if c[4] not in port_of.values() and c[4] not in channel:
            bodies.setdefault(c[4], []).append(c)
    on_devices = channel | {c[4] for c in calls}
    bare = {}
    for net, y in _bare_wells(ext).items():
        if net not in on_devices and net not in ports and re.search(rf"\s{re.escape(net)}\s", text + " "):
            bare[net] = "VDD" if y < TEMPLATE.row_h else "VDDH"
    ties = {n: port_of["VSS"] for n in MAGIC_SUBSTRATE
            if "VSS" in port_of and n not in ports and re.search(rf"\s{n}\s", text)}
    for net, devs in bodies.items():
        kinds = {c[5].endswith("nmos") for c in devs}
        if kinds == {True}:
            supplies = {"VSS"}
        elif kinds == {False}:
            supplies = {n.upper() for c in devs for n in (c[1], c[3])} & {"VDD", "VDDH"}
        else:
            supplies = set()
        if len(supplies) != 1 or next(iter(supplies)) not in port_of:
            raise ExtractError(f"{raw}: body net {net} of {[c[0] for c in devs]} has no single supply "
                               f"pin to tie to (candidates {sorted(supplies)}, pins {ports})")
        ties[net] = port_of[supplies.pop()]
    for net, supply in bare.items():
        if supply not in port_of:
            raise ExtractError(f"{raw}: bare NWell {net} has no {supply} pin to tie to (pins {ports})")
        ties[net] = port_of[supply]
    lines = []
    for line in text.splitlines():
        words = [ties.get(w, w) for w in line.split()]
        if words and words[0][:1] in "Cc" and len(words) >= 4 and words[1] == words[2]:
            continue   # a capacitor shorted by the tie
        lines.append(" ".join(words) if any(w in ties for w in line.split()) else line)
    Path(out).write_text("\n".join(lines) + "\n")
    return ties


def _ports_and_calls(text: str, cell: str):
    """Ports of subckt `cell` and its device calls as [name, d, g, s, b, model]."""
    text = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b([^\n]*)\n(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not m:
        raise ExtractError(f"no .subckt {cell} in the extracted netlist")
    calls = [l.split()[:6] for l in m.group(2).splitlines()
             if l[:1] in ("X", "x") and len(l.split()) >= 6 and l.split()[5] in KIT_DEVICES]
    return m.group(1).split(), calls


def read_subckt(path: Path, cell: str) -> tuple[list[str], list[tuple[str, float, int]]]:
    """Ports and devices (model, total width um, fingers) of subckt `cell` in a spice or CDL
    file.  CDL `M` lines and spice `X` lines to kit devices are both read."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    m = re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b([^\n]*)\n(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not m:
        raise ExtractError(f"no .subckt {cell} in {path}")
    ports = m.group(1).split()
    devices = []
    for line in m.group(2).splitlines():
        words = line.split()
        if len(words) < 6 or words[0][0] not in "XxMm" or words[5] not in KIT_DEVICES:
            continue
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        devices.append((words[5], _um(params.get("w", "0")), int(float(params.get("ng", "1")))))
    return ports, devices


def _um(value: str) -> float:
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    v = value.lower()
    return float(v[:-1]) * scale[v[-1]] if v[-1] in scale else float(v) * 1e6


def check(spice: Path, cell: str, cdl: Path = None) -> None:
    """Raise ExtractError unless `spice` holds `cell` with kit devices (and the CDL's pins,
    fingers and widths per model when `cdl` is given)."""
    ports, devices = read_subckt(spice, cell)
    if not devices:
        raise ExtractError(f"{spice}: subckt {cell} has no kit devices ({sorted(KIT_DEVICES)}); "
                           "unknown device lines mean Magic did not recognise a layer (e.g. ThickGateOx)")
    # the model of a subcircuit call is its last word without "=" (Magic: X0 d g s b model k=v..)
    calls = [l.split() for l in Path(spice).read_text().splitlines() if l.startswith(("X", "x"))]
    unknown = [" ".join(c[:6]) for c in calls if [w for w in c if "=" not in w][-1] not in KIT_DEVICES]
    if unknown:
        raise ExtractError(f"{spice}: devices that are not kit devices: {unknown[:3]}")
    if cdl is None:
        return
    ref_ports, ref_devices = read_subckt(cdl, cell)
    if {p.upper() for p in ports} != {p.upper() for p in ref_ports}:
        raise ExtractError(f"{spice}: pins {sorted(ports)} differ from the CDL's {sorted(ref_ports)}")
    got, want = _per_model(devices), _per_model(ref_devices)
    for model in sorted(set(got) | set(want)):
        (gw, gf), (ww, wf) = got.get(model, (0.0, 0)), want.get(model, (0.0, 0))
        if gf != wf or abs(gw - ww) > WIDTH_TOL_UM:
            raise ExtractError(f"{spice}: {model}: {gf} fingers, W {gw:.3f} um; CDL {cdl} has "
                               f"{wf} fingers, W {ww:.3f} um")


def _per_model(devices):
    total = defaultdict(lambda: [0.0, 0])
    for model, w, ng in devices:
        total[model][0] += w
        total[model][1] += ng
    return {m: tuple(v) for m, v in total.items()}


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", type=Path)
    ap.add_argument("cell")
    ap.add_argument("--run-dir", type=Path, required=True)
    ap.add_argument("--cdl", type=Path, help="hand-written CDL to check pins and devices against")
    a = ap.parse_args()
    print(f"extracting {a.cell} from {a.gds} in {a.run_dir}", flush=True)
    out = extract(a.gds, a.cell, a.run_dir, a.cdl)
    ports, devices = read_subckt(out, a.cell)
    print(f"{out}: pins {' '.join(ports)}; {len(devices)} devices: "
          + ", ".join(f"{m} {f} fingers W {w:.2f} um" for m, (w, f) in sorted(_per_model(devices).items())))


if __name__ == "__main__":
    main()
