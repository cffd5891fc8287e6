"""The converter report in ../shared/reference, read by command: its SPICE decks and figures.

The report (a 2008 student project, "Design of Low Power Voltage Level Shifter", 0.35 um, 1.8 V
-> 3.3 V) is copied into shared/reference unchanged, as text converted from its PDF.  Nothing
of it is retyped in this project: the cells' CDLs name their devices as its decks do (a test
compares them), and the datasheet's report figures come from here.

Each deck starts with its label line (`*LC.FIG3` ... `*LC.FIX`) and ends with `.END`; code
fences and tabs of the conversion are ignored.  Two faults of the text are mended, each named:
- LC.FIG5's subcircuit header reads `N11N16` where its instance line has `N11 N16`;
- LC.FIG7's header names its input N0, while its devices and its instance use N1;
- LC.FIX's ground source reads `V GND VSS 0 0V`, its name split in two.
(Each of LC.FIG5's device lines also ends on a line of its own, `M=1` without a `+`: a line
of nothing but parameters continues the line before it.)  The first two are mended the same way: a subcircuit's ports are the nodes of the deck's own instance
line, in order (the instance's node names are the subcircuit's, as every deck writes them).

    python -m coral.reference            the decks, their devices and figures
"""
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
REFERENCE_DIR = REPO.parent / "shared" / "reference"
# the deck's supply sources by value (V): the input rail, the output rail, ground
SUPPLY_ROLES = {1.8: "VDD", 3.3: "VDDH", 0.0: "VSS"}
POLARITY = {"NCH": "n", "PCH": "p"}


class ReferenceError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    d: str
    g: str
    s: str
    b: str
    polarity: str       # "n" or "p"
    w: float            # um
    l: float            # um

    @property
    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass
class Deck:
    label: str                      # "LC.FIG3"
    subckt: str                     # the subcircuit's name in the deck
    header_ports: list              # as its .SUBCKT line writes them
    ports: list                     # as its instance line connects them (see the module doc)
    devices: list
    sources: dict                   # source name -> (node+, node-, value text)
    tran: tuple                     # (tstep, tstop) in s
    figures: dict = field(default_factory=dict)   # "tr", "tf" (s), "pwr" (W) as the report prints them
    mended: list = field(default_factory=list)    # what of the text was mended, in words

    @property
    def input(self) -> str:
        return self.ports[0]

    @property
    def output(self) -> str:
        return self.ports[1]

    def supply_map(self) -> dict:
        """Deck supply node -> our supply name (VDD, VDDH, VSS), from its DC sources' values."""
        out = {}
        for name, (plus, minus, value) in self.sources.items():
            if value.upper().startswith("PULSE"):
                continue
            volts = _number(value)
            if volts in SUPPLY_ROLES and minus in ("0", "GND"):
                out[plus] = SUPPLY_ROLES[volts]
        return out

    def pulse(self) -> dict:
        """The input source's PULSE(v1 v2 td tr tf pw per) in volts and seconds."""
        for plus, minus, value in self.sources.values():
            if plus == self.input and value.upper().startswith("PULSE"):
                words = value[value.index("(") + 1:value.rindex(")")].split()
                keys = ("v1", "v2", "td", "tr", "tf", "pw", "per")
                return dict(zip(keys, (_number(w) for w in words)))
        raise ReferenceError(f"{self.label}: no PULSE source on its input {self.input}")

    def net_map(self) -> dict:
        """Deck net -> the cell's net: the input A, the output X, supplies by role, the rest
        (internal nets) as the deck names them."""
        m = {self.input: "A", self.output: "X"}
        m.update(self.supply_map())
        return m


_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _number(text: str) -> float:
    """A SPICE number: 0.6U, 350n, 1.8v, 1.2u, 5n, 2.4164e-10."""
    t = text.strip().lower().rstrip("v")
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", t)
    if not m:
        raise ReferenceError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def report_path(directory: Path = REFERENCE_DIR) -> Path:
    found = sorted(Path(directory).glob("*.txt"))
    if len(found) != 1:
        raise ReferenceError(f"{directory}: want the one converter report (*.txt), found {len(found)}")
    return found[0]


def _deck_lines(text: str, start: int) -> list:
    """The SPICE lines of the deck whose label line is at `start`, up to its .END: fences,
    blank lines and tabs dropped, '+' continuations joined."""
    lines = []
    for raw in text[start:].splitlines()[1:]:
        line = raw.replace("\t", " ").strip()
        if not line or line.startswith("```"):
            continue
        if line.upper() == ".END":
            return lines
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif re.fullmatch(r"(\w+=\S+\s*)+", line) and lines:
            lines[-1] += " " + line       # LC.FIG5 writes "M=1" on a line of its own
        else:
            lines.append(line)
    raise ReferenceError(f"deck at offset {start} has no .END")


def _device(words: list, label: str) -> Device:
    if len(words) < 8 or words[5].upper() not in POLARITY:
        raise ReferenceError(f"{label}: not a MOS line: {' '.join(words)}")
    params = {k.upper(): v for k, v in (w.split("=", 1) for w in words[6:] if "=" in w)}
    return Device(words[0].upper(), *(n.upper() for n in words[1:5]), POLARITY[words[5].upper()],
                  round(_number(params["W"]) * 1e6, 4), round(_number(params["L"]) * 1e6, 4))


_FIGURE = re.compile(r"\((t_r|t_f|pwr)\)\s*=\s*\$?\s*([-+0-9.]+[eE][-+]?[0-9]+)")


def _parse(label: str, lines: list, after: str) -> Deck:
    devices, sources, header, inside, instance, tran = [], {}, None, False, None, None
    subckt = None
    for line in lines:
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            subckt, header, inside = words[1].upper(), [w.upper() for w in words[2:]], True
        elif head == ".ENDS":
            inside = False
        elif inside and head.startswith("M"):
            devices.append(_device(words, label))
        elif not inside and head.startswith("V"):
            value = " ".join(words[3:])
            sources[words[0].upper()] = (words[1].upper(), words[2].upper(), value)
        elif not inside and head.startswith("X"):
            instance = words
        elif head == ".TRAN":
            tran = (_number(words[1]), _number(words[2]))
    if subckt is None or instance is None or tran is None:
        raise ReferenceError(f"{label}: no .SUBCKT, instance line or .TRAN")
    if instance[-1].upper() != subckt:
        raise ReferenceError(f"{label}: the instance calls {instance[-1]}, the subcircuit is {subckt}")
    ports = [w.upper() for w in instance[1:-1]]
    mended = []
    if ports != header:
        mended.append(f"ports {' '.join(header)} of the .SUBCKT line read as {' '.join(ports)}, "
                      "as its instance line connects them")
    # LC.FIX's ground source reads "V GND VSS 0 0V": its name split in two
    if "V" in sources:
        plus, minus, value = sources.pop("V")
        sources["V" + plus] = (minus, *value.split(maxsplit=1))
        mended.append(f"source 'V {plus}' read as V{plus}")
    figures = {("tr" if k == "t_r" else "tf" if k == "t_f" else k): float(v) for k, v in _FIGURE.findall(after)}
    return Deck(label, subckt, header, ports, devices, sources, tran, figures, mended)


def decks(path: Path | None = None) -> dict:
    """Every deck of the report, label -> Deck, in the report's order."""
    text = Path(path or report_path()).read_text()
    starts = [(m.start(), m.group(1)) for m in re.finditer(r"^\*(LC\.[A-Z0-9]+)\s*$", text, re.M)]
    if not starts:
        raise ReferenceError("the report holds no deck (*LC.... label lines)")
    out = {}
    for k, (pos, label) in enumerate(starts):
        lines = _deck_lines(text, pos)
        end = starts[k + 1][0] if k + 1 < len(starts) else len(text)
        out[label] = _parse(label, lines, text[pos:end])
    return out


def deck(label: str, path: Path | None = None) -> Deck:
    found = decks(path)
    if label not in found:
        raise ReferenceError(f"no deck {label!r} in the report; it has {', '.join(found)}")
    return found[label]


def claimed_saving(path: Path | None = None) -> float:
    """The saving the report's abstract claims for its circuit ("達 20% 以上": 20 % or more),
    as a fraction."""
    text = Path(path or report_path()).read_text()
    m = re.search(r"達\s*([0-9]+)\s*%\s*以上", text)
    if not m:
        raise ReferenceError("the report's abstract states no saving")
    return int(m.group(1)) / 100


def cdl_devices(cdl: Path, cell: str) -> dict:
    """Device name -> Device (terminals, polarity, total W and L in um) of `.SUBCKT cell` in a
    hand-written CDL."""
    from coral.sim.netlist import _logical_lines
    out, inside = {}, False
    for line in _logical_lines(Path(cdl).read_text()):
        words = line.split()
        head = words[0].upper()
        if head == ".SUBCKT":
            inside = len(words) > 1 and words[1] == cell
        elif head == ".ENDS":
            inside = False
        elif inside and head.startswith("M"):
            model = words[5].lower()
            pol = "n" if model.endswith("nmos") else "p" if model.endswith("pmos") else model
            kv = {k.lower(): v for k, v in (w.split("=", 1) for w in words[6:] if "=" in w)}
            out[head] = Device(head, *(n.upper() for n in words[1:5]), pol,
                               round(_number(kv["w"]) * 1e6, 4), round(_number(kv["l"]) * 1e6, 4))
    if not out:
        raise ReferenceError(f"{cdl}: no devices in .SUBCKT {cell}")
    return out


def compare_cdl(d: Deck, cdl: Path, cell: str) -> list:
    """How the cell's CDL differs from the deck's circuit, each in words: the same device names,
    each with the deck's polarity and terminals (deck nets renamed by Deck.net_map: input A,
    output X, supplies by role, internal nets as the deck names them).  Sizes are ours."""
    ours = {n: (*dev.nets, dev.polarity) for n, dev in cdl_devices(cdl, cell).items()}
    nets = d.net_map()
    theirs = {dev.name: (*(nets.get(n, n) for n in dev.nets), dev.polarity) for dev in d.devices}
    diff = [f"{n}: in {d.label}, not in {Path(cdl).name}" for n in sorted(set(theirs) - set(ours))]
    diff += [f"{n}: in {Path(cdl).name}, not in {d.label}" for n in sorted(set(ours) - set(theirs))]
    for n in sorted(set(ours) & set(theirs)):
        if ours[n] != theirs[n]:
            diff.append(f"{n}: d g s b polarity {' '.join(ours[n])} in {Path(cdl).name}, "
                        f"{' '.join(theirs[n])} in {d.label}")
    return diff


def main():
    for label, d in decks().items():
        print(f"{label}: .SUBCKT {d.subckt} {' '.join(d.ports)}  ({len(d.devices)} devices)")
        for why in d.mended:
            print(f"  mended: {why}")
        for dev in d.devices:
            print(f"  {dev.name:5s} {' '.join(dev.nets):24s} {dev.polarity}ch W {dev.w:g} L {dev.l:g}")
        print("  figures: " + (", ".join(f"{k} {v:.4g}" for k, v in d.figures.items()) or "none"))
    print(f"claimed saving: {claimed_saving():.0%} or more")
    return 0


if __name__ == "__main__":
    sys.exit(main())
