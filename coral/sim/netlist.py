"""Load one cell's subcircuit from a CDL or SPICE netlist and make it ngspice-ready.

CDL writes kit devices as M-lines (`MN0 d g s b sg13_lv_nmos w=.. l=..`); in ngspice the kit
devices are subcircuits, so those lines become X-lines (the kit's own spice views do the
same).  Magic/kpex netlists are already X-lines.  Port order differs between CDL, Magic and
kpex, so a bench connects the cell by pin name: `instance()` builds the X-line from a
{pin: node} map in whatever order this netlist declares its ports.
"""
from dataclasses import dataclass
from pathlib import Path

KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple        # as declared, original spelling
    text: str           # ngspice-ready .subckt ... .ends block (with any .option/.param
                        # lines the file gives before it, e.g. Magic's `.option scale`)
    source: Path

    def instance(self, inst: str, nodes: dict) -> str:
        """X-line for this cell; `nodes` maps pin name (any case) -> bench node."""
        by_upper = {k.upper(): v for k, v in nodes.items()}
        missing = [p for p in self.ports if p.upper() not in by_upper]
        extra = set(by_upper) - {p.upper() for p in self.ports}
        if missing or extra:
            raise NetlistError(f"{self.source}: subckt {self.name} ports {list(self.ports)}; "
                               f"bench gives {sorted(nodes)} (missing {missing}, unknown {sorted(extra)})")
        return f"{inst} " + " ".join(by_upper[p.upper()] for p in self.ports) + f" {self.name}"


def _logical_lines(text):
    """Join '+' continuation lines, drop comments and CDL '$' tails."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:].strip()
        else:
            out.append(line.strip())
    return out


def _to_ngspice(line):
    """One element line of the cell body in ngspice form."""
    head = line[0].upper()
    if head == "M":
        words = line.split()
        if len(words) < 6 or words[5].lower() not in KIT_DEVICES:
            raise NetlistError(f"M-line with a non-kit device (need one of {KIT_DEVICES}): {line!r}")
        return "X" + line            # XMN0 d g s b sg13_lv_nmos ... (kit subckt)
    if head == "X":
        return line.replace(" / ", " ")   # CDL puts '/' before the subckt name
    return line


def load_subckt(path, cell: str) -> Subckt:
    """The `.subckt cell ...` block of `path`, converted for ngspice."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    lines = _logical_lines(path.read_text())
    body, preamble, ports, inside = [], [], None, False
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if not inside and ports is None and key in (".option", ".options", ".param"):
            preamble.append(line)
            continue
        if key == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports = tuple(w for w in words[2:] if "=" not in w)
            inside = True
            continue
        if inside:
            if key == ".ends":
                break
            if key.startswith("."):
                raise NetlistError(f"{path}: unexpected {words[0]} inside subckt {cell}")
            body.append(_to_ngspice(line))
    if ports is None:
        raise NetlistError(f"{path}: no .subckt {cell}")
    if not inside or not body:
        raise NetlistError(f"{path}: subckt {cell} is empty or has no .ends")
    text = "\n".join([*preamble, f".subckt {cell} " + " ".join(ports), *body, f".ends {cell}"]) + "\n"
    return Subckt(cell, ports, text, path)
