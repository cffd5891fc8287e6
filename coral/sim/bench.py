"""Simulation bench for one coral level-shifter cell at one corner.

The cell is an entry of the cell table (coral.cells): its input and output pins, the rail
each swings on and its supply pins come from there.  The cell netlist is either a
hand-written CDL (pre-layout; `M` device lines become kit subcircuit calls) or a
Magic-extracted spice file.  The bench connects it by pin NAME, because Magic, kpex and CDL
order the ports differently.  Another circuit with the same pins (the kit's LevelUp, renamed
by coral.sim.kitref) is measured on the bench of a table cell with `subckt=`.

measure(...)      delays and transitions of the data arc, static current of each supply in every
                  input state, average power and energy per cycle of each supply (one ngspice)
vectors(...)      a fixed pseudo-random input sequence through ngspice -> sampled output bits
vectors_at(...)   a sequence at several corners of one process section, one ngspice process
                  (temperature, supplies and input levels changed in its .control section)
short_sequence()  few vectors with both output edges and both levels held (coral.sim.ranges)
verilog_vectors() the same sequence through a Verilog model in Icarus -> sampled output bits
clamp_sweep(...)  an isolation cell, enable asserted, data input swept 0..rail: highest output
Transients let ngspice choose its step under tight tolerances (coral.sim.ngspice.tran_lines),
with every input edge and every sample instant a PWL corner, so a breakpoint.
Bench nodes: each signal pin its name in lower case (input a, output x), each supply its own
name in lower case, the ground 0.  Corners: a name of coral.sim.ngspice.CORNERS or a Corner.
"""
import argparse
import random
import re
import subprocess
from dataclasses import dataclass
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
TMAX_S = PERIOD_S / 10   # ngspice's longest step: ten time points a period where nothing moves
CLAMP_LIMIT = 0.10      # an isolation cell, enable on: the output stays below this fraction of its rail
SWING_LIMIT = 0.05      # in steady state the output sits within this fraction of its rail of its level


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


def instance_line(cell, ports: list[str], subckt: str | None = None, load: bool = True) -> str:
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
    return f"Xdut {' '.join(conn)} {subckt or c.name}\n" + (f"Cload {pin_node(c.out)} 0 {LOAD_F}\n" if load else "")


def bench_deck(title: str, cell, netlist: Path, corner: Corner, sources: str, analysis: str,
               subckt: str | None = None, load: bool = True) -> str:
    """A deck of the cell (or `subckt`) at `corner`: models, supplies, the cell by pin name,
    LOAD_F on its output unless load=False, then `sources` and `analysis` (ngspice text)."""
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
            + instance_line(c, ports, subckt, load)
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
def _supplies(c):
    return [s for s in c.pg_pins if s != c.ground]


def state_key(state: dict) -> str:
    """'a0', 'a1_iso0': an input state as a figure key."""
    return "_".join(f"{p.lower()}{v}" for p, v in state.items())


PULSE_PERIODS = 4


def _pulse_train(volts: float) -> list[float]:
    """Time-value pairs of the 100 MHz train: low for half a period, an EDGE_S ramp up, high,
    an EDGE_S ramp down at each period's end.  Written as a PWL, not a PULSE source: PULSE
    computes its corners (k periods plus the delay, in floating point) a hair off the round
    times, and ngspice then failed at one with "Timestep too small" (kit LevelDown, slow)."""
    p, e, pts = PERIOD_S, EDGE_S, [0.0, 0.0]
    for k in range(PULSE_PERIODS):
        pts += [k * p + p / 2, 0.0, k * p + p / 2 + e, volts, (k + 1) * p, volts, (k + 1) * p + e, 0.0]
    return pts


def _measure_sources(c: cells.Cell, corner: Corner) -> str:
    """The data input the pulse train (its DC value is what an .op sees: the static part
    alters it), the other inputs DC sources at their levels of the data arc."""
    a = pin_node(c.inp)
    return (f"V{a} {a} 0 DC 0 PWL({_pwl_text(_pulse_train(pin_volts(c, corner, c.inp)))})\n"
            + _side_sources(c, corner, c.data_arc))


def _static_lines(c: cells.Cell, corner: Corner, prefix: str = "") -> list:
    """One .op per input state (a DC sweep would carry a latch's state from point to point),
    under ngspice's default tolerances; then the inputs back at the pulse train's levels.
    Printed: <prefix>s_<state>_<supply> (each supply's source current) and <prefix>o_<state>
    (the output's level)."""
    ins = [p.name for p in c.inputs]
    lines = []
    for state in logic.states(ins):
        key = state_key(state)
        lines += [f"alter V{pin_node(p)} dc={v * pin_volts(c, corner, p)}" for p, v in state.items()]
        lines.append("op")
        for s in _supplies(c):
            lines += [f"let {prefix}s_{key}_{s.lower()} = i(V{s.lower()})", f"print {prefix}s_{key}_{s.lower()}"]
        lines += [f"let {prefix}o_{key} = v({pin_node(c.out)})", f"print {prefix}o_{key}"]
    held = dict(c.data_arc.side)
    lines += [f"alter V{pin_node(p)} dc={held.get(p, 0) * pin_volts(c, corner, p)}" for p in ins]
    return lines


def _pulse_lines(c: cells.Cell, corner: Corner, fixed_step: float | None = None) -> list:
    """The pulse train's transient and its measurements: periods 2 and 3 are measured (the
    first settles a latch from its initial state).  `fixed_step`: the reference way instead,
    every step that long under ngspice's default tolerances."""
    a, x, p = pin_node(c.inp), pin_node(c.out), PERIOD_S
    half_in, v_out = pin_volts(c, corner, c.inp) / 2, _volts(c, corner)[c.out_rail]
    # output rise / fall follow the input's rise / fall (or the reverse through an inverting arc)
    on_rise, on_fall = ("FALL", "RISE") if c.data_arc.inverting else ("RISE", "FALL")
    tran = ([f"tran {fixed_step:.6g} {PULSE_PERIODS * p:.6g}"] if fixed_step
            else ngspice.tran_lines(2e-12, PULSE_PERIODS * p, TMAX_S))
    return tran + [
        f"meas tran tplh TRIG v({a}) VAL={half_in:.6g} {on_rise}=2 TARG v({x}) VAL={v_out / 2:.6g} RISE=2",
        f"meas tran tphl TRIG v({a}) VAL={half_in:.6g} {on_fall}=2 TARG v({x}) VAL={v_out / 2:.6g} FALL=2",
        f"meas tran trise TRIG v({x}) VAL={0.1 * v_out:.6g} RISE=2 TARG v({x}) VAL={0.9 * v_out:.6g} RISE=2",
        f"meas tran tfall TRIG v({x}) VAL={0.9 * v_out:.6g} FALL=2 TARG v({x}) VAL={0.1 * v_out:.6g} FALL=2",
    ] + [f"meas tran i{s.lower()} AVG i(V{s.lower()}) FROM={p:.6g} TO={3 * p:.6g}" for s in _supplies(c)]


def _measure_deck(cell, netlist, corner, subckt=None, fixed_step=None) -> str:
    """One ngspice process for both parts of measure(): the static .op points first (with
    the default tolerances they were always measured with), then the pulse train."""
    c = entry(cell)
    control = [".control", "set num_threads=1", *_static_lines(c, corner), *_pulse_lines(c, corner, fixed_step),
               ".endc", ""]
    return bench_deck("static and pulse train", c, netlist, corner, _measure_sources(c, corner),
                 "\n".join(control), subckt)


def measure(cell, netlist: Path, corner, run_dir: Path, subckt: str | None = None,
            fixed_step: float | None = None) -> dict:
    """Figures of the data arc (coral.cells: the first data input to the output, the other
    inputs held where the output follows it) under a 100 MHz pulse train into 5 fF: delays
    and transitions (s), and per supply (lower-case name s) its average power p_s (W) and
    energy per cycle e_s (J); static current into the cell from each supply in every input
    state, i_<s>_<state> (A; state e.g. a0, a1_iso0).  `subckt`: measure that subcircuit of
    `netlist` (same pins) on this cell's bench.  `fixed_step` (s): the transient takes every
    step that long under ngspice's default tolerances (how the figures were first measured:
    a reference for the adaptive step, ten times the CPU)."""
    c = entry(cell)
    crn = _corner(corner)
    volts = _volts(c, crn)
    run_dir = Path(run_dir) / "measure"
    m = ngspice.run(_measure_deck(c, netlist, crn, subckt, fixed_step), run_dir, "measure")
    out = {"corner": crn.name if isinstance(corner, Corner) else corner, "tplh": m["tplh"], "tphl": m["tphl"],
           "trise": m["trise"], "tfall": m["tfall"]}
    for s in _supplies(c):
        power = -m[f"i{s.lower()}"] * volts[s]
        out[f"p_{s.lower()}"] = power
        out[f"e_{s.lower()}"] = power * PERIOD_S
    out.update(_static_currents(c, m, run_dir / "measure.log"))
    out.update({f"v_{c.out.lower()}_{state_key(st)}": m[f"o_{state_key(st)}"]
                for st in logic.states([p.name for p in c.inputs])})
    return out


def swing_misses(cell, figures: dict, corner) -> list:
    """States in which the output's static level (v_<out>_<state> of measure()) is more than
    SWING_LIMIT of its rail away from the level the function gives, each in words."""
    c = entry(cell)
    rail = _volts(c, _corner(corner))[c.out_rail]
    misses = []
    for st in logic.states([p.name for p in c.inputs]):
        want = c.value(st) * rail
        got = figures[f"v_{c.out.lower()}_{state_key(st)}"]
        if abs(got - want) > SWING_LIMIT * rail:
            misses.append(f"{c.name} {state_key(st)}: {c.out} at {got:.4f} V, want {want:.2f} V "
                          f"within {SWING_LIMIT:.0%} of {rail:.2f} V")
    return misses


def static_at(cell, netlist: Path, corners: list, run_dir: Path, name: str = "static") -> list:
    """The static part of measure() alone (one .op per input state: each supply's current and
    the output's level) at each corner of one process section, in one ngspice process (its
    .control changes temperature and supplies).  Returns per corner a dict of i_<s>_<state>
    (A) and v_<out>_<state> (V)."""
    c = entry(cell)
    crns = [_corner(k) for k in corners]
    if len({k.mos for k in crns}) != 1:
        raise BenchError(f"one static run takes one process section; got {sorted({k.mos for k in crns})}")
    ins = [p.name for p in c.inputs]
    src = "".join(f"V{pin_node(p)} {pin_node(p)} 0 0\n" for p in ins)
    control = [".control", "set num_threads=1"]
    for i, crn in enumerate(crns):
        control += [f"echo coral point {i} {crn.name}", f"option temp={crn.temp:g}"]
        control += [f"alter V{s.lower()} dc={_volts(c, crn)[s]}" for s in _supplies(c)]
        control += _static_lines(c, crn, prefix=f"p{i}")
    control += [".endc", ""]
    where = Path(run_dir) / name
    m = ngspice.run(bench_deck("static points", c, netlist, crns[0], src, "\n".join(control)), where, name)
    out = []
    for i, crn in enumerate(crns):
        point = {"corner": crn.name}
        for st in logic.states(ins):
            key = state_key(st)
            point.update({f"i_{s.lower()}_{key}": -m[f"p{i}s_{key}_{s.lower()}"] for s in _supplies(c)})
            point[f"v_{c.out.lower()}_{key}"] = m[f"p{i}o_{key}"]
        out.append(point)
    return out


def _static_currents(c, m: dict, log: Path) -> dict:
    """i_<supply>_<state> from the printed s_<state>_<supply> values of the static part."""
    out = log.read_text()
    if re.search(r"singular matrix|source stepping failed", out, re.I):
        # a floating node (e.g. an untied body or a cut net): the operating point is not real
        raise BenchError(f"the run {log} did not converge cleanly: "
                         + "; ".join(sorted(set(re.findall(r"singular matrix:.*", out)))))
    states = [state_key(st) for st in logic.states([p.name for p in c.inputs])]
    want = {f"s_{st}_{s.lower()}" for st in states for s in _supplies(c)}
    got = {k for k in m if k.startswith("s_")}
    if got != want:
        raise BenchError(f"static part of {log} printed {sorted(got)}, want {sorted(want)}")
    # source current is negative when the source delivers it: report current into the cell
    return {f"i_{s.lower()}_{st}": -m[f"s_{st}_{s.lower()}"] for st in states for s in _supplies(c)}


# --- vector runs -----------------------------------------------------------------------------
def vector_sequence(n: int = N_VECTORS, seed: int = SEED) -> list[int]:
    """Fixed pseudo-random values of one input; both levels and both edges always present."""
    rng = random.Random(seed)
    return [0, 1, 0] + [rng.randint(0, 1) for _ in range(n - 3)]


def _gray_states(ins: list) -> list[dict]:
    """Every state of the inputs `ins`, each one input away from the last (a Gray code)."""
    gray = [k ^ (k >> 1) for k in range(2 ** len(ins))]
    return [{p: (g >> (len(ins) - 1 - i)) & 1 for i, p in enumerate(ins)} for g in gray]


def input_sequence(cell, n: int = N_VECTORS, seed: int = SEED) -> list[dict]:
    """Fixed input states, one per vector: a one-input cell gets vector_sequence(); a cell with
    more inputs walks every state first (a Gray code, so each step moves one input), then takes
    pseudo-random states."""
    c = entry(cell)
    ins = [p.name for p in c.inputs]
    if len(ins) == 1:
        return [{ins[0]: v} for v in vector_sequence(n, seed)]
    seq = _gray_states(ins)
    rng = random.Random(seed)
    while len(seq) < n:
        seq.append({p: rng.randint(0, 1) for p in ins})
    return seq[:n]


# a short check of one operating point: a one-period pulse each way (the fastest toggling of
# vector_sequence) and each level held four periods (its longest run)
SHORT_PATTERN = (0, 1, 0, 1, 1, 1, 1, 0, 0, 0, 0)
SHORT_HOLD = 2          # a cell with more inputs: periods each input state is held


def short_sequence(cell) -> list[dict]:
    """Few vectors that still show both output edges and both output levels held: a one-input
    cell SHORT_PATTERN; a cell with more inputs every input state (Gray order, each held
    SHORT_HOLD periods), then back to the first.  A function that this leaves without both
    edges raises BenchError."""
    c = entry(cell)
    ins = [p.name for p in c.inputs]
    if len(ins) == 1:
        seq = [{ins[0]: v} for v in SHORT_PATTERN]
    else:
        walk = _gray_states(ins)
        seq = [st for st in walk for _ in range(SHORT_HOLD)] + [walk[0]] * SHORT_HOLD
    out = expected(c, seq)
    pairs = set(zip(out, out[1:]))
    if not {(0, 1), (1, 0), (0, 0), (1, 1)} <= pairs:
        raise BenchError(f"{c.name}: the short sequence gives output {out}: not both edges and both "
                         "levels held")
    return seq


def _states(c, seq):
    """seq as input-state dicts (a one-input cell may give plain 0/1 values)."""
    seq = input_sequence(c) if seq is None else seq
    return [s if isinstance(s, dict) else {c.inp: s} for s in seq]


def expected(cell, seq=None) -> list:
    """The output the cell's function gives for each vector."""
    c = entry(cell)
    return [c.value(s) for s in _states(c, seq)]


def sample_times(n: int) -> list[float]:
    """The output is sampled SAMPLE_BEFORE_END_S before each vector's period ends."""
    return [(k + 1) * PERIOD_S - SAMPLE_BEFORE_END_S for k in range(n)]


def _pwl(levels: list, volts: float) -> list[float]:
    """Time-value pairs of one input: an EDGE_S ramp at the start of each period to its level,
    and a corner on the flat part at each sample time (the waveform is unchanged): a PWL corner
    is a breakpoint, so ngspice solves a time point exactly at each sample instead of the
    sample being interpolated between two steps up to TMAX_S apart."""
    pts, level = [], levels[0]
    for k, (new, t_sample) in enumerate(zip(levels, sample_times(len(levels)))):
        t = k * PERIOD_S
        pts += [t, level * volts, t + EDGE_S, new * volts, t_sample, new * volts]
        level = new
    return pts


def _pwl_text(pts: list) -> str:
    return " ".join(f"{v:.6g}" for v in pts)


@dataclass(frozen=True)
class Point:
    """One operating point of a vector run."""
    corner: Corner
    bits: list | None       # output per vector: 0, 1 or 'x' (between 10 % and 90 % of its rail)
    tplh: float | None      # delay of the first rising output edge from its input edge (s)
    tphl: float | None      # the same, first falling edge; None where the output does not cross
    error: str | None = None    # why there are no bits: ngspice gave up on this point


# a resistor whose model has TNOM 0 C: 1 mA through it reads 1 V + 1 mV per degree C of the
# analysis temperature, a probe that the point's temperature is the one the run was asked for
THERMOMETER = (".model coral_thermometer r (tc1=1e-3 tnom=0)\n"
               "Rtherm therm 0 1k coral_thermometer\nItherm 0 therm 1m\n")


def _point_lines(c, i: int, crn: Corner, states: list, first: bool) -> list:
    """Control lines of point i: its temperature; unless it is the point the deck was written
    for, its supplies and input waveforms; the transient; the samples; the first edges; and
    probes of what the circuit really saw (supplies, input highs, temperature)."""
    volts, n = _volts(c, crn), len(states)
    tstop = n * PERIOD_S
    x, half = pin_node(c.out), volts[c.out_rail] / 2
    lines = [f"echo coral point {i} {crn.name}", f"option temp={crn.temp:g}"]
    if not first:
        lines += [f"alter V{s.lower()} dc={volts[s]}" for s in _supplies(c)]
        lines += [f"alter @V{pin_node(p.name)}[pwl] = [ "
                  f"{_pwl_text(_pwl([st[p.name] for st in states], pin_volts(c, crn, p.name)))} ]"
                  for p in c.inputs]
    lines += ngspice.tran_lines(5e-12, tstop, TMAX_S)
    lines += [f"meas tran p{i}_x{k} FIND v({x}) AT={t:.6g}" for k, t in enumerate(sample_times(n))]
    lines += [f"meas tran p{i}_xrise WHEN v({x})={half:.6g} RISE=1",
              f"meas tran p{i}_xfall WHEN v({x})={half:.6g} FALL=1"]
    lines += [f"meas tran p{i}_v{s.lower()} FIND v({s.lower()}) AT={tstop:.6g}" for s in _supplies(c)]
    lines += [f"meas tran p{i}_in_{pin_node(p.name)} MAX v({pin_node(p.name)})" for p in c.inputs]
    lines.append(f"meas tran p{i}_therm FIND v(therm) AT={tstop:.6g}")
    return lines


def _first_edge_delay(times: dict, key: str, out: list, rising: bool) -> float | None:
    """Delay of the first output edge of one direction: its 50 % crossing (measured) minus the
    50 % point of the input edge that causes it (the start of that vector plus half a ramp)."""
    if key not in times:
        return None
    ks = [k for k in range(1, len(out)) if (out[k - 1], out[k]) == ((0, 1) if rising else (1, 0))]
    return times[key] - (ks[0] * PERIOD_S + EDGE_S / 2) if ks else None


def _probes(c, i: int, crn: Corner, states: list) -> dict:
    """Probe measurement of point i -> the volts it must read: each supply, each input's
    highest level, and the thermometer."""
    volts = _volts(c, crn)
    want = {f"p{i}_v{s.lower()}": volts[s] for s in _supplies(c)}
    want.update({f"p{i}_in_{pin_node(p.name)}": max(st[p.name] for st in states) * pin_volts(c, crn, p.name)
                 for p in c.inputs})
    want[f"p{i}_therm"] = 1.0 + crn.temp * 1e-3
    return want


def _check_probes(c, i: int, crn: Corner, states: list, m: dict, deck: Path):
    """The circuit of point i ran at that point's supplies, input levels and temperature (a
    loop that silently re-ran one point would fail here).  1e-5 V: 0.01 C on the thermometer."""
    wrong = [f"{k} {m[k]:.6g} V (want {v:.6g})" for k, v in _probes(c, i, crn, states).items()
             if abs(m[k] - v) > 1e-5]
    if wrong:
        raise BenchError(f"{deck}: point {i} ({crn.name}) did not run where it was set: {', '.join(wrong)}")


def _point(c, i: int, crn: Corner, states: list, run: ngspice.Outcome, deck: Path) -> Point:
    """Point i read from the run: its samples as bits and its first edges' delays; a point
    missing any sample or probe (ngspice gave up on it) comes back with an error instead."""
    m, n = run.values, len(states)
    missing = [k for k in [f"p{i}_x{k}" for k in range(n)] + list(_probes(c, i, crn, states)) if k not in m]
    if missing:
        return Point(crn, None, None, None, f"no {', '.join(missing[:3])}{' ...' if len(missing) > 3 else ''} "
                                            f"(ngspice gave up on this point: see {deck.with_suffix('.log')})")
    _check_probes(c, i, crn, states, m, deck)
    v_out = _volts(c, crn)[c.out_rail]
    out = expected(c, states)
    times = {k: m[f"p{i}_{k}"] for k in ("xrise", "xfall") if f"p{i}_{k}" in m}
    return Point(crn, [_bit(m[f"p{i}_x{k}"] / v_out) for k in range(n)],
                 _first_edge_delay(times, "xrise", out, True), _first_edge_delay(times, "xfall", out, False))


def vectors_at(cell, netlist: Path, corners: list, run_dir: Path, seq=None, name: str = "vectors") -> list:
    """Apply `seq` (one input state per 10 ns; default input_sequence) at each corner in turn,
    all in one ngspice process (the corners share one process section: the deck loads one
    section of the model libraries); sample the output 0.5 ns before each period ends.
    Returns a Point per corner.  The deck is written for the first corner; each further one
    changes the temperature, the supplies and the input levels in the .control section."""
    c = entry(cell)
    crns = [_corner(k) for k in corners]
    if len({k.mos for k in crns}) != 1:
        raise BenchError(f"one vector run takes one process section; got {sorted({k.mos for k in crns})}")
    states = _states(c, seq)
    src = "".join(f"V{pin_node(p.name)} {pin_node(p.name)} 0 PWL("
                  f"{_pwl_text(_pwl([st[p.name] for st in states], pin_volts(c, crns[0], p.name)))})\n"
                  for p in c.inputs) + THERMOMETER
    control = [".control", "set num_threads=1"]
    for i, crn in enumerate(crns):
        control += _point_lines(c, i, crn, states, first=i == 0)
    control += [".endc", ""]
    where = Path(run_dir) / name
    run = ngspice.simulate(bench_deck("vectors", c, netlist, crns[0], src, "\n".join(control)), where, name)
    points = [_point(c, i, crn, states, run, where / f"{name}.sp") for i, crn in enumerate(crns)]
    if run.rc != 0 and not any(p.error for p in points):
        raise ngspice.failure(run, where, name)     # ngspice failed, and not on a point: say so
    return points


def waveforms(cell, netlist: Path, corner, seq: list, run_dir: Path) -> dict:
    """Every input and the output of the cell over `seq` (one input state per period, as
    vectors()) at one corner: {"time": [s], "a": [V], ..., "x": [V]}."""
    c = entry(cell)
    crn = _corner(corner)
    states = _states(c, seq)
    src = "".join(f"V{pin_node(p.name)} {pin_node(p.name)} 0 PWL("
                  f"{_pwl_text(_pwl([st[p.name] for st in states], pin_volts(c, crn, p.name)))})\n"
                  for p in c.inputs)
    nodes = [pin_node(p.name) for p in c.inputs] + [pin_node(c.out)]
    where = Path(run_dir).resolve()
    data = where / "waves.txt"
    control = [".control", "set num_threads=1", *ngspice.tran_lines(5e-12, len(states) * PERIOD_S, TMAX_S / 10),
               "set wr_singlescale", f"wrdata {data} " + " ".join(f"v({n})" for n in nodes), ".endc", ""]
    ngspice.run(bench_deck("waveforms", c, netlist, crn, src, "\n".join(control)), where, "waves")
    rows = [[float(v) for v in line.split()] for line in data.read_text().splitlines() if line.strip()]
    out = {"time": [r[0] for r in rows]}
    out.update({n: [r[k + 1] for r in rows] for k, n in enumerate(nodes)})
    return out


def _bit(frac: float):
    """A sampled output as a logic value: above 90 % of its rail 1, below 10 % 0, else 'x'."""
    return 1 if frac > 0.9 else 0 if frac < 0.1 else "x"


def vectors(cell, netlist: Path, corner, run_dir: Path, seq=None) -> list:
    """Apply `seq` (one input state per 10 ns; default input_sequence), sample the output 0.5 ns
    before each period ends.  Returns 0/1 per vector, or 'x' when it sits between 10 % and 90 %
    of its rail."""
    point, = vectors_at(cell, netlist, [corner], run_dir, seq)
    if point.error:
        raise ngspice.SimError(point.error)
    return point.bits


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
    m = ngspice.run(bench_deck("clamp sweep", c, netlist, crn, src, analysis), Path(run_dir) / "clamp", "clamp")
    out = {"xmax": m["xmax"], "xmax_frac": m["xmax"] / v_out, "enable_level": active[0]}
    out.update({f"i_{s.lower()}_half": -m[f"ihalf_{s.lower()}"] for s in sup})
    return out


# --- CLI -------------------------------------------------------------------------------------
def table(r: dict) -> str:
    lines = [f"corner {r['corner']}",
             f"  tpLH / tpHL       {r['tplh'] * 1e12:8.1f} / {r['tphl'] * 1e12:8.1f} ps",
             f"  trise / tfall     {r['trise'] * 1e12:8.1f} / {r['tfall'] * 1e12:8.1f} ps"]
    lines += [f"  I {k[2:]:<16s}{r[k] * 1e12:8.2f} pA" for k in sorted(r) if k.startswith("i_")]
    lines += [f"  V {k[2:]:<16s}{r[k]:8.4f} V" for k in sorted(r) if k.startswith("v_")]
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
