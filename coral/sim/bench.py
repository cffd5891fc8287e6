"""Simulation bench for one coral level-shifter cell at one corner.

The cell is an entry of the cell table (coral.cells): its input and output pins, the rail
each swings on and its supply pins come from there.  The cell netlist is either a
hand-written CDL (pre-layout; `M` device lines become kit subcircuit calls) or a
Magic-extracted spice file.  The bench connects it by pin NAME, because Magic, kpex and CDL
order the ports differently.  Another circuit with the same pins (the kit's LevelUp, renamed
by coral.sim.kitref) is measured on the bench of a table cell with `subckt=`.

measure(...)      delays and transitions of the data arc, static current of each supply in every
                  input state, average power and energy per cycle of each supply
vectors(...)      a fixed pseudo-random input sequence through ngspice -> sampled output bits
verilog_vectors() the same sequence through a Verilog model in Icarus -> sampled output bits
clamp_sweep(...)  an isolation cell, enable asserted, data input swept 0..rail: highest output
Bench nodes: each signal pin its name in lower case (input a, output x), each supply its own
name in lower case, the ground 0.  Corners: a name of coral.sim.ngspice.CORNERS or a Corner.
"""
import argparse
import random
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coral import cells, kit
from coral.cells import logic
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
CLAMP_LIMIT = 0.10      # an isolation cell, enable on: the output stays below this fraction of its rail


class BenchError(RuntimeError):
    pass


def entry(cell) -> cells.Cell:
    """The table entry of `cell` (a name or an entry); the bench drives its inputs and samples
    its one output."""
    c = cells.get(cell) if isinstance(cell, str) else cell
    if not c.inputs or len(c.outputs) != 1:
        raise BenchError(f"cell {c.name}: the bench drives inputs and samples one output; the table "
                         f"gives pins {[p.name for p in c.pins] or 'none'} (kind {c.kind})")
    return c


def _node(supply: str) -> str:
    return "0" if supply == GROUND else supply.lower()


def pin_node(pin: str) -> str:
    """Bench node of a signal pin: its name in lower case (output 'x' for X, input 'a' for A)."""
    return pin.lower()


def _volts(c: cells.Cell, corner: Corner) -> dict:
    """Supply -> volts at this corner (VDD the core supply, VDDH the 3.3 V one)."""
    return {"VDD": corner.vdd, "VDDH": corner.vddh, c.ground: 0.0}


def pin_volts(c: cells.Cell, corner: Corner, pin: str) -> float:
    """The high level of a signal pin: the supply it swings on."""
    return _volts(c, corner)[c.pin(pin).supply]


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
    bench nets of the cell's pins: signal pins by their lower-case name, supplies by name,
    ground 0."""
    c = entry(cell)
    nets = {p.name.upper(): pin_node(p.name) for p in c.pins}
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
    return f"Xdut {' '.join(conn)} {subckt or c.name}\nCload {pin_node(c.out)} 0 {LOAD_F}\n"


def _deck(title: str, cell, netlist: Path, corner: Corner, sources: str, analysis: str,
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
            + sources + analysis + ".end\n")


def _corner(name) -> Corner:
    if isinstance(name, Corner):
        return name
    if name not in CORNERS:
        raise BenchError(f"corner {name!r} unknown; known: {', '.join(sorted(CORNERS))}")
    return CORNERS[name]


def _side_sources(c: cells.Cell, corner: Corner, arc) -> str:
    """DC sources holding the other inputs where the output follows the arc's pin."""
    return "".join(f"V{pin_node(p)} {pin_node(p)} 0 {v * pin_volts(c, corner, p)}\n"
                   for p, v in arc.side)


# --- measurements ----------------------------------------------------------------------------
def _pulse_deck(cell, netlist, corner, subckt=None):
    c = entry(cell)
    arc = c.data_arc
    a, x = pin_node(c.inp), pin_node(c.out)
    vin, vout = c.in_rail.lower(), c.out_rail.lower()
    p, e = PERIOD_S, EDGE_S
    src = f"V{a} {a} 0 PULSE(0 {{{vin}}} {p / 2} {e} {e} {p / 2 - e} {p})\n" + _side_sources(c, corner, arc)
    # output rise / fall follow the input's rise / fall (or the reverse through an inverting arc)
    on_rise, on_fall = ("FALL", "RISE") if arc.inverting else ("RISE", "FALL")
    # periods 2 and 3 are measured: the first settles a latch from its initial state
    meas = f""".tran 2p {4 * p}
.meas tran tplh TRIG v({a}) VAL='{vin}/2' {on_rise}=2 TARG v({x}) VAL='{vout}/2' RISE=2
.meas tran tphl TRIG v({a}) VAL='{vin}/2' {on_fall}=2 TARG v({x}) VAL='{vout}/2' FALL=2
.meas tran trise TRIG v({x}) VAL='0.1*{vout}' RISE=2 TARG v({x}) VAL='0.9*{vout}' RISE=2
.meas tran tfall TRIG v({x}) VAL='0.9*{vout}' FALL=2 TARG v({x}) VAL='0.1*{vout}' FALL=2
""" + "".join(f".meas tran i{s.lower()} AVG i(V{s.lower()}) FROM={p} TO={3 * p}\n" for s in _supplies(c))
    return _deck("pulse train", c, netlist, corner, src, meas, subckt)


def _supplies(c):
    return [s for s in c.pg_pins if s != c.ground]


def state_key(state: dict) -> str:
    """'a0', 'a1_iso0': an input state as a figure key."""
    return "_".join(f"{p.lower()}{v}" for p, v in state.items())


def _static_deck(cell, netlist, corner, subckt=None):
    # one .op per input state: a DC sweep would carry a latch's state from point to point
    c = entry(cell)
    ins = [p.name for p in c.inputs]
    src = "".join(f"V{pin_node(p)} {pin_node(p)} 0 0\n" for p in ins)
    lines = [".control", "set num_threads=1"]
    for state in logic.states(ins):
        key = state_key(state)
        lines += [f"alter V{pin_node(p)} dc={v * pin_volts(c, corner, p)}" for p, v in state.items()]
        lines.append("op")
        for s in _supplies(c):
            lines += [f"let s_{key}_{s.lower()} = i(V{s.lower()})", f"print s_{key}_{s.lower()}"]
    lines.append(".endc\n")
    return _deck("static", c, netlist, corner, src, "\n" + "\n".join(lines), subckt)


def measure(cell, netlist: Path, corner, run_dir: Path, subckt: str | None = None) -> dict:
    """Figures of the data arc (coral.cells: the first data input to the output, the other
    inputs held where the output follows it) under a 100 MHz pulse train into 5 fF: delays
    and transitions (s), and per supply (lower-case name s) its average power p_s (W) and
    energy per cycle e_s (J); static current into the cell from each supply in every input
    state, i_<s>_<state> (A; state e.g. a0, a1_iso0).  `subckt`: measure that subcircuit of
    `netlist` (same pins) on this cell's bench."""
    c = entry(cell)
    crn = _corner(corner)
    volts = _volts(c, crn)
    run_dir = Path(run_dir)
    with ThreadPoolExecutor(2) as pool:     # one ngspice (one thread) per deck
        pulse = pool.submit(ngspice.run, _pulse_deck(c, netlist, crn, subckt), run_dir / "pulse", "pulse")
        static = pool.submit(_run_static, c, _static_deck(c, netlist, crn, subckt), run_dir / "static")
        m, currents = pulse.result(), static.result()
    out = {"corner": crn.name if isinstance(corner, Corner) else corner, "tplh": m["tplh"], "tphl": m["tphl"],
           "trise": m["trise"], "tfall": m["tfall"]}
    for s in _supplies(c):
        power = -m[f"i{s.lower()}"] * volts[s]
        out[f"p_{s.lower()}"] = power
        out[f"e_{s.lower()}"] = power * PERIOD_S
    out.update(currents)
    return out


def _run_static(c, deck, run_dir):
    ngspice.run(deck, run_dir, "static")
    out = (Path(run_dir) / "static.log").read_text()
    if re.search(r"singular matrix|source stepping failed", out, re.I):
        # a floating node (e.g. an untied body or a cut net): the operating point is not real
        raise BenchError(f"static run in {run_dir} did not converge cleanly: "
                         + "; ".join(sorted(set(re.findall(r"singular matrix:.*", out)))))
    vals = {k: float(v) for k, v in re.findall(r"^s_(\w+)\s*=\s*([-+0-9.eE]+)", out, re.M)}
    want = {f"{state_key(st)}_{s.lower()}" for st in logic.states([p.name for p in c.inputs]) for s in _supplies(c)}
    if set(vals) != want:
        raise BenchError(f"static run in {run_dir} printed {sorted(vals)}, want {sorted(want)}; see static.log")
    # source current is negative when the source delivers it: report current into the cell
    out = {}
    for st in logic.states([p.name for p in c.inputs]):
        for s in _supplies(c):
            out[f"i_{s.lower()}_{state_key(st)}"] = -vals[f"{state_key(st)}_{s.lower()}"]
    return out


# --- vector runs -----------------------------------------------------------------------------
def vector_sequence(n: int = N_VECTORS, seed: int = SEED) -> list[int]:
    """Fixed pseudo-random values of one input; both levels and both edges always present."""
    rng = random.Random(seed)
    return [0, 1, 0] + [rng.randint(0, 1) for _ in range(n - 3)]


def input_sequence(cell, n: int = N_VECTORS, seed: int = SEED) -> list[dict]:
    """Fixed input states, one per vector: a one-input cell gets vector_sequence(); a cell with
    more inputs walks every state first (a Gray code, so each step moves one input), then takes
    pseudo-random states."""
    c = entry(cell)
    ins = [p.name for p in c.inputs]
    if len(ins) == 1:
        return [{ins[0]: v} for v in vector_sequence(n, seed)]
    gray = [k ^ (k >> 1) for k in range(2 ** len(ins))]
    seq = [{p: (g >> (len(ins) - 1 - i)) & 1 for i, p in enumerate(ins)} for g in gray]
    rng = random.Random(seed)
    while len(seq) < n:
        seq.append({p: rng.randint(0, 1) for p in ins})
    return seq[:n]


def _states(c, seq):
    """seq as input-state dicts (a one-input cell may give plain 0/1 values)."""
    seq = input_sequence(c) if seq is None else seq
    return [s if isinstance(s, dict) else {c.inp: s} for s in seq]


def expected(cell, seq=None) -> list:
    """The output the cell's function gives for each vector."""
    c = entry(cell)
    return [c.value(s) for s in _states(c, seq)]


def vectors(cell, netlist: Path, corner, run_dir: Path, seq=None) -> list:
    """Apply `seq` (one input state per 10 ns; default input_sequence), sample the output 0.5 ns
    before each period ends.  Returns 0/1 per vector, or 'x' when it sits between 10 % and 90 %
    of its rail."""
    cell = entry(cell)
    c = _corner(corner)
    states = _states(cell, seq)
    v_out = _volts(cell, c)[cell.out_rail]
    src = ""
    for p in cell.inputs:
        v_in = pin_volts(cell, c, p.name)
        pts, level = [], states[0][p.name]
        for k, st in enumerate(states):
            t = k * PERIOD_S
            pts += [f"{t} {level * v_in}", f"{t + EDGE_S} {st[p.name] * v_in}"]
            level = st[p.name]
        src += f"V{pin_node(p.name)} {pin_node(p.name)} 0 PWL({' '.join(pts)})\n"
    x = pin_node(cell.out)
    meas = f".tran 5p {len(states) * PERIOD_S}\n" + "".join(
        f".meas tran x{k} FIND v({x}) AT={(k + 1) * PERIOD_S - SAMPLE_BEFORE_END_S}\n"
        for k in range(len(states)))
    m = ngspice.run(_deck("vectors", cell, netlist, c, src, meas), Path(run_dir) / "vectors", "vectors")
    bits = []
    for k in range(len(states)):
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
    states = _states(cell, seq)
    run_dir = Path(run_dir).resolve() / "verilog"
    run_dir.mkdir(parents=True, exist_ok=True)
    period, sample = PERIOD_S * 1e9, (PERIOD_S - SAMPLE_BEFORE_END_S) * 1e9
    regs = {p.name: f"r_{p.name.lower()}" for p in cell.inputs}
    steps = "".join("    " + " ".join(f"{regs[p]} = 1'b{v};" for p, v in st.items())
                    + f" #{sample:g} $display(\"X=%b\", x); #{period - sample:g};\n" for st in states)
    conns = ", ".join([f".{p}({r})" for p, r in regs.items()] + [f".{cell.out}(x)"])
    # tb first so its `timescale also covers a model file that has none
    (run_dir / "tb.v").write_text(f"""`timescale 1ns/1ps
module tb;
  reg {', '.join(regs.values())}; wire x;
  {cell.name} dut ({conns});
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
    if sim.returncode or len(got) != len(states):
        raise BenchError(f"vvp gave {len(got)} samples for {len(states)} vectors (rc {sim.returncode}); "
                         f"see {run_dir}/vvp.log")
    return [int(b) if b in "01" else "x" for b in got]


def clamp_sweep(cell, netlist: Path, corner, run_dir: Path, points: int = 34) -> dict:
    """An isolation cell with its enable asserted: a DC sweep of the data input from 0 to its
    rail.  Returns the highest output (V) and its fraction of the output rail, and the current
    into the cell from each supply with the data input at half its rail (A)."""
    c = entry(cell)
    if c.enable is None:
        raise BenchError(f"{c.name} has no enable input (role 'enable' in the cell table)")
    crn = _corner(corner)
    en = c.enable.name
    # the enable's asserted level: the one that makes the output constant
    active = [v for v in (0, 1) if len({c.value({**s, en: v}) for s in logic.states([p.name for p in c.inputs if p.name != en])}) == 1]
    if len(active) != 1:
        raise BenchError(f"{c.name}: no single level of {en} clamps {c.out}")
    a, x = pin_node(c.inp), pin_node(c.out)
    v_in, v_out = pin_volts(c, crn, c.inp), _volts(c, crn)[c.out_rail]
    others = [p.name for p in c.inputs if p.name not in (en, c.inp)]
    src = (f"V{pin_node(en)} {pin_node(en)} 0 {active[0] * pin_volts(c, crn, en)}\n"
           + "".join(f"V{pin_node(p)} {pin_node(p)} 0 0\n" for p in others)
           + f"V{a} {a} 0 0\n")
    step = v_in / (points - 1)
    sup = _supplies(c)
    analysis = (f".dc V{a} 0 {v_in} {step:.6g}\n"
                f".meas dc xmax MAX v({x})\n"
                + "".join(f".meas dc ihalf_{s.lower()} FIND i(V{s.lower()}) AT={v_in / 2:.6g}\n" for s in sup))
    m = ngspice.run(_deck("clamp sweep", c, netlist, crn, src, analysis), Path(run_dir) / "clamp", "clamp")
    out = {"xmax": m["xmax"], "xmax_frac": m["xmax"] / v_out, "enable_level": active[0]}
    out.update({f"i_{s.lower()}_half": -m[f"ihalf_{s.lower()}"] for s in sup})
    return out


# --- CLI -------------------------------------------------------------------------------------
def table(r: dict) -> str:
    lines = [f"corner {r['corner']}",
             f"  tpLH / tpHL       {r['tplh'] * 1e12:8.1f} / {r['tphl'] * 1e12:8.1f} ps",
             f"  trise / tfall     {r['trise'] * 1e12:8.1f} / {r['tfall'] * 1e12:8.1f} ps"]
    lines += [f"  I {k[2:]:<16s}{r[k] * 1e12:8.2f} pA" for k in sorted(r) if k.startswith("i_")]
    lines += [f"  P / E({k[2:].upper()})      {r[k] * 1e6:8.3f} uW / {r['e_' + k[2:]] * 1e12:.4f} pJ per cycle"
              for k in sorted(r) if k.startswith("p_")]
    return "\n".join(lines)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell", help=f"a characterised cell of the table: {', '.join(cells.characterised())}")
    ap.add_argument("netlist", type=Path)
    ap.add_argument("--corner", choices=sorted(CORNERS), default="typ")
    ap.add_argument("--run-dir", type=Path, required=True)
    ap.add_argument("--verilog", type=Path, help="also compare vectors against this Verilog model")
    ap.add_argument("--clamp", action="store_true", help="an isolation cell: only the clamp sweep")
    a = ap.parse_args()
    if a.clamp:
        r = clamp_sweep(a.cell, a.netlist, a.corner, a.run_dir)
        ok = r["xmax_frac"] < CLAMP_LIMIT
        print(f"clamp {a.cell} at {a.corner}: highest output {r['xmax'] * 1e3:.3f} mV ({r['xmax_frac']:.2%} of "
              f"its rail; limit {CLAMP_LIMIT:.0%}) {'PASS' if ok else 'FAIL'}; supply currents at half swing: "
              + ", ".join(f"{k[2:-5].upper()} {v * 1e6:.2f} uA" for k, v in r.items() if k.endswith("_half")))
        return 0 if ok else 1
    print(f"simulating {a.cell} ({a.netlist}) at {a.corner} in {a.run_dir}", flush=True)
    print(table(measure(a.cell, a.netlist, a.corner, a.run_dir)))
    bits = vectors(a.cell, a.netlist, a.corner, a.run_dir)
    print("  vectors (spice)  ", "".join(map(str, bits)), "function", "".join(map(str, expected(a.cell))))
    if a.verilog:
        ref = verilog_vectors(a.cell, a.verilog, a.run_dir)
        print("  vectors (verilog)", "".join(map(str, ref)), "match" if ref == bits else "MISMATCH")


if __name__ == "__main__":
    from coral.cli import run
    run(main)
