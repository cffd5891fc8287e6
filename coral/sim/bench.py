"""Simulation bench for one coral level-shifter cell at one corner.

The cell is an entry of the cell table (coral.cells): its input and output pins, the rail
each swings on and its supply pins come from there.  The cell netlist is either a
hand-written CDL (pre-layout; `M` device lines become kit subcircuit calls) or a
Magic-extracted spice file.  The bench connects it by pin NAME, because Magic, kpex and CDL
order the ports differently.  Another circuit with the same pins (the kit's LevelUp, renamed
by coral.sim.kitref) is measured on the bench of a table cell with `subckt=`.

measure(...)      delays, output transitions, static current of the output rail, average supply power
vectors(...)      a fixed pseudo-random input sequence through ngspice -> sampled output bits
verilog_vectors() the same sequence through a Verilog model in Icarus -> sampled output bits
Bench nodes: input a, output x, each supply its own name in lower case, the ground 0.
"""
import argparse
import random
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coral import cells, kit
from coral.cells.table import GROUND
from coral.sim import ngspice
from coral.sim.ngspice import CORNERS, Corner
from coral.sim.netlist import NetlistError, load_subckt

SUBSTRATE_PORTS = ("VSUBS", "SUB", "SUB!")   # Magic may bring the substrate out: it is VSS
LOAD_F = 5e-15
PERIOD_S = 10e-9        # 100 MHz pulse train; also one vector period
EDGE_S = 50e-12         # input edge 0-100 %, as from a 1.2 V-domain driver
SEED = 20261
N_VECTORS = 32
SAMPLE_BEFORE_END_S = 0.5e-9


class BenchError(RuntimeError):
    pass


def entry(cell) -> cells.Cell:
    """The table entry of `cell` (a name or an entry); the bench drives one input and
    samples one output."""
    c = cells.get(cell) if isinstance(cell, str) else cell
    if len(c.inputs) != 1 or len(c.outputs) != 1:
        raise BenchError(f"cell {c.name}: the bench drives one input and samples one output; the table "
                         f"gives pins {[p.name for p in c.pins] or 'none'} (kind {c.kind})")
    return c


def _node(supply: str) -> str:
    return "0" if supply == GROUND else supply.lower()


def _volts(c: cells.Cell, corner: Corner) -> dict:
    """Supply -> volts at this corner (VDD the core supply, VDDH the 3.3 V one)."""
    return {"VDD": corner.vdd, "VDDH": corner.vddh, c.ground: 0.0}


# --- netlist handling -----------------------------------------------------------------------
def cell_subckt(cell: str, netlist: Path) -> tuple[str, list[str]]:
    """The ngspice text of subckt `cell` in `netlist` (CDL M-lines become kit subckt calls)
    and its port names."""
    try:
        sub = load_subckt(netlist, cell)
    except NetlistError as err:
        raise BenchError(str(err)) from None
    return sub.text, list(sub.ports)


def instance_line(cell, ports: list[str], subckt: str | None = None) -> str:
    """X line connecting the ports of `subckt` (default: the cell's own) by name to the
    bench nets of the cell's pins: input a, output x, supplies by name, ground 0."""
    c = entry(cell)
    nets = {c.inp.upper(): "a", c.out.upper(): "x"}
    nets.update({s.upper(): _node(s) for s in c.pg_pins})
    conn = []
    for p in ports:
        up = p.upper()
        if up in nets:
            conn.append(nets[up])
        elif up in SUBSTRATE_PORTS:
            conn.append("0")
        else:
            raise BenchError(f"{subckt or c.name} port {p!r} is not a pin of {c.name} {sorted(nets)} "
                             f"(or a substrate port)")
    missing = set(nets) - {p.upper() for p in ports}
    if missing:
        raise BenchError(f"{subckt or c.name} lacks pins {sorted(missing)} of {c.name}; ports are {ports}")
    return f"Xdut {' '.join(conn)} {subckt or c.name}\nCload x 0 {LOAD_F}\n"


def _deck(title: str, cell, netlist: Path, corner: Corner, source_a: str, analysis: str,
          subckt: str | None = None) -> str:
    c = entry(cell)
    name = subckt or c.name
    text, ports = cell_subckt(name, netlist)
    body = re.sub(r"^\s*\.end\s*$", "", text, flags=re.I | re.M)   # the bench adds its own .end
    volts = _volts(c, corner)
    supplies = [s for s in c.pg_pins if s != c.ground]
    return (f"* {title}: {name} at {corner.name}\n"
            + ngspice.model_lines(corner)
            + ".param " + " ".join(f"{s.lower()}={volts[s]}" for s in supplies) + "\n"
            + body + "\n"
            + instance_line(c, ports, subckt)
            + "".join(f"V{s.lower()} {s.lower()} 0 {{{s.lower()}}}\n" for s in supplies)
            + source_a + analysis + ".end\n")


def _corner(name: str) -> Corner:
    if name not in CORNERS:
        raise BenchError(f"corner {name!r} unknown; known: {', '.join(sorted(CORNERS))}")
    return CORNERS[name]


# --- measurements ----------------------------------------------------------------------------
def _pulse_deck(cell, netlist, corner, subckt=None):
    c = entry(cell)
    vin, vout = c.in_rail.lower(), c.out_rail.lower()
    p, e = PERIOD_S, EDGE_S
    src = f"Va a 0 PULSE(0 {{{vin}}} {p / 2} {e} {e} {p / 2 - e} {p})\n"
    # periods 2 and 3 are measured: the first settles the latch from its initial state
    meas = f""".tran 2p {4 * p}
.meas tran tplh TRIG v(a) VAL='{vin}/2' RISE=2 TARG v(x) VAL='{vout}/2' RISE=2
.meas tran tphl TRIG v(a) VAL='{vin}/2' FALL=2 TARG v(x) VAL='{vout}/2' FALL=2
.meas tran trise TRIG v(x) VAL='0.1*{vout}' RISE=2 TARG v(x) VAL='0.9*{vout}' RISE=2
.meas tran tfall TRIG v(x) VAL='0.9*{vout}' FALL=2 TARG v(x) VAL='0.1*{vout}' FALL=2
""" + "".join(f".meas tran i{s} AVG i(V{s}) FROM={p} TO={3 * p}\n" for s in (vin, vout))
    return _deck("pulse train", c, netlist, corner, src, meas, subckt)


def _static_deck(cell, netlist, corner, subckt=None):
    # .op per input level: a DC sweep would carry the latch state from point to point
    c = entry(cell)
    vin, vout = c.in_rail.lower(), c.out_rail.lower()
    return _deck("static", c, netlist, corner, f"Va a 0 {{{vin}}}\n", f"""
.control
set num_threads=1
alter Va dc=0
op
let ilo = i(V{vout})
print ilo
alter Va dc={_volts(c, corner)[c.in_rail]}
op
let ihi = i(V{vout})
print ihi
.endc
""", subckt)


def measure(cell, netlist: Path, corner: str, run_dir: Path, subckt: str | None = None) -> dict:
    """Delays and transitions (s), static current (A, into the cell) of the output rail with
    the input low / high (keys i_vddh_a_low / _high), average power (W) of the input and output
    rails (p_vdd / p_vddh) under a 100 MHz pulse train, 5 fF load.  `subckt`: measure that
    subcircuit of `netlist` (same pins) on this cell's bench."""
    c = entry(cell)
    crn = _corner(corner)
    volts = _volts(c, crn)
    run_dir = Path(run_dir)
    with ThreadPoolExecutor(2) as pool:     # one ngspice (one thread) per deck
        pulse = pool.submit(ngspice.run, _pulse_deck(c, netlist, crn, subckt), run_dir / "pulse", "pulse")
        static = pool.submit(_run_static, _static_deck(c, netlist, crn, subckt), run_dir / "static")
        m, (ilo, ihi) = pulse.result(), static.result()
    return {"corner": corner, "tplh": m["tplh"], "tphl": m["tphl"],
            "trise": m["trise"], "tfall": m["tfall"],
            "i_vddh_a_low": ilo, "i_vddh_a_high": ihi,
            "p_vdd": -m[f"i{c.in_rail.lower()}"] * volts[c.in_rail],
            "p_vddh": -m[f"i{c.out_rail.lower()}"] * volts[c.out_rail]}


def _run_static(deck, run_dir):
    ngspice.run(deck, run_dir, "static")
    out = (Path(run_dir) / "static.log").read_text()
    if re.search(r"singular matrix|source stepping failed", out, re.I):
        # a floating node (e.g. an untied body or a cut net): the operating point is not real
        raise BenchError(f"static run in {run_dir} did not converge cleanly: "
                         + "; ".join(sorted(set(re.findall(r"singular matrix:.*", out)))))
    vals = {k: float(v) for k, v in re.findall(r"^(ilo|ihi)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    if set(vals) != {"ilo", "ihi"}:
        raise BenchError(f"static run in {run_dir} printed no ilo/ihi; see static.log")
    # source current is negative when the source delivers it: report current into the cell
    return -vals["ilo"], -vals["ihi"]


# --- vector runs -----------------------------------------------------------------------------
def vector_sequence(n: int = N_VECTORS, seed: int = SEED) -> list[int]:
    """Fixed pseudo-random A values; both levels and both edges always present."""
    rng = random.Random(seed)
    return [0, 1, 0] + [rng.randint(0, 1) for _ in range(n - 3)]


def vectors(cell, netlist: Path, corner: str, run_dir: Path, seq=None) -> list:
    """Apply `seq` (one input value per 10 ns), sample the output 0.5 ns before each period
    ends.  Returns 0/1 per vector, or 'x' when it sits between 10 % and 90 % of its rail."""
    cell = entry(cell)
    c = _corner(corner)
    v_in, v_out = _volts(cell, c)[cell.in_rail], _volts(cell, c)[cell.out_rail]
    seq = vector_sequence() if seq is None else seq
    pts, level = ["0 0"], 0
    for k, v in enumerate(seq):
        t = k * PERIOD_S
        pts += [f"{t} {level * v_in}", f"{t + EDGE_S} {v * v_in}"]
        level = v
    src = f"Va a 0 PWL({' '.join(pts[1:])})\n"
    meas = f".tran 5p {len(seq) * PERIOD_S}\n" + "".join(
        f".meas tran x{k} FIND v(x) AT={(k + 1) * PERIOD_S - SAMPLE_BEFORE_END_S}\n"
        for k in range(len(seq)))
    m = ngspice.run(_deck("vectors", cell, netlist, c, src, meas), Path(run_dir) / "vectors", "vectors")
    bits = []
    for k in range(len(seq)):
        v = m[f"x{k}"] / v_out
        bits.append(1 if v > 0.9 else 0 if v < 0.1 else "x")
    return bits


def verilog_vectors(cell, model: Path, run_dir: Path, seq=None) -> list:
    """The same sequence through the Verilog model `model` in Icarus; the output sampled at
    the same times. Returns 0/1 per vector, or 'x' for x/z."""
    cell = entry(cell)
    model = Path(model)
    if not model.is_file():
        raise BenchError(f"Verilog model {model} does not exist")
    seq = vector_sequence() if seq is None else seq
    run_dir = Path(run_dir).resolve() / "verilog"
    run_dir.mkdir(parents=True, exist_ok=True)
    period, sample = PERIOD_S * 1e9, (PERIOD_S - SAMPLE_BEFORE_END_S) * 1e9
    steps = "".join(f"    a = 1'b{v}; #{sample:g} $display(\"X=%b\", x); #{period - sample:g};\n" for v in seq)
    # tb first so its `timescale also covers a model file that has none
    (run_dir / "tb.v").write_text(f"""`timescale 1ns/1ps
module tb;
  reg a; wire x;
  {cell.name} dut (.{cell.inp}(a), .{cell.out}(x));
  initial begin
{steps}    $finish;
  end
endmodule
""")
    exe = run_dir / "tb.vvp"
    comp = subprocess.run([kit.tool("iverilog"), "-g2012", "-s", "tb", "-o", str(exe), str(run_dir / "tb.v"),
                           str(model.resolve())], capture_output=True, text=True)
    if comp.returncode:
        raise BenchError(f"iverilog failed on {model}:\n{comp.stderr}")
    sim = subprocess.run([kit.tool("vvp"), "-n", str(exe)], cwd=run_dir, capture_output=True, text=True)
    (run_dir / "vvp.log").write_text(sim.stdout + sim.stderr)
    got = re.findall(r"^X=(\S)", sim.stdout, re.M)
    if sim.returncode or len(got) != len(seq):
        raise BenchError(f"vvp gave {len(got)} samples for {len(seq)} vectors (rc {sim.returncode}); see {run_dir}/vvp.log")
    return [int(b) if b in "01" else "x" for b in got]


# --- CLI -------------------------------------------------------------------------------------
def table(r: dict) -> str:
    return "\n".join([
        f"corner {r['corner']}",
        f"  tpLH / tpHL       {r['tplh'] * 1e12:8.1f} / {r['tphl'] * 1e12:8.1f} ps",
        f"  trise / tfall     {r['trise'] * 1e12:8.1f} / {r['tfall'] * 1e12:8.1f} ps",
        f"  I(VDDH) A lo / hi {r['i_vddh_a_low'] * 1e12:8.2f} / {r['i_vddh_a_high'] * 1e12:8.2f} pA",
        f"  P(VDD) / P(VDDH)  {r['p_vdd'] * 1e6:8.3f} / {r['p_vddh'] * 1e6:8.3f} uW (100 MHz, 5 fF)"])


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", help=f"a characterised cell of the table: {', '.join(cells.characterised())}")
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    ap.add_argument("--run-dir", type=Path, required=True)
    ap.add_argument("--verilog", type=Path, help="also compare vectors against this Verilog model")
    a = ap.parse_args()
    print(f"simulating {a.cell} ({a.netlist}) at {a.corner} in {a.run_dir}", flush=True)
    print(table(measure(a.cell, a.netlist, a.corner, a.run_dir)))
    bits = vectors(a.cell, a.netlist, a.corner, a.run_dir)
    print("  vectors (spice)  ", "".join(map(str, bits)))
    if a.verilog:
        ref = verilog_vectors(a.cell, a.verilog, a.run_dir)
        print("  vectors (verilog)", "".join(map(str, ref)), "match" if ref == bits else "MISMATCH")


if __name__ == "__main__":
    from coral.cli import run
    run(main)
