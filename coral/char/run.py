"""Run the characterisation sweeps: one transient deck per (slew, load) point, one
operating-point deck per input state; parallel over a pool of workers, each in its own
run folder (ngspice with one thread, kit .spiceinit beside the deck: coral.sim.ngspice)."""
import queue
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from coral import cells
from coral.cells import Cell
from coral.sim.netlist import load_subckt
from coral.cells import logic
from coral.char.result import DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT, ArcChar, CellChar
from coral import kit
from coral.sim import ngspice

# Table indices: input slews (20-80 %, ns) from a fast kit driver to a weak, long-wired one;
# loads (pF) from one kit input to a 3.3 V net with a few fanouts and wire.
SLEWS_NS = (0.02, 0.06, 0.15, 0.35, 0.8)
LOADS_PF = (0.002, 0.005, 0.012, 0.025, 0.05)

TSTEP_PS = 2          # 5 ps moves delays by ~0.1 ps, 20 ps by ~2 ps: 2 ps keeps well inside 0.5 ps
SETTLE_NS = 8.0       # after an input edge: slow corner, 50 fF load settles in ~3 ns
SETTLE_TRIES = 3      # a weak output (an isolation cell's series pmos into 50 fF at slow) gets
                      # the settle time doubled, up to twice: the 1 % settle check stays as it is
SETTLED_FRAC = 0.01   # output must be within 1 % of its rail when the next edge starts
EDGE_AT_NS = 1.0


class CharError(RuntimeError):
    pass


def _ramp_ns(slew_ns):
    """Full-swing ramp time of an ideal source whose 20-80 % time is `slew_ns`."""
    return slew_ns / ((SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100.0)


def _node(pin: str) -> str:
    return f"n_{pin.lower()}"


def _nodes(spec: Cell):
    nodes = {p.name: _node(p.name) for p in spec.pins}
    nodes.update({rail: rail.lower() for rail in spec.pg_pins})
    nodes[spec.ground] = "0"
    return nodes


def _supplies(spec, corner):
    """Every supply pin is driven (a rail no signal uses still runs through the cell); energy
    and leakage are measured on the ones the signals use (Cell.power_pins)."""
    level = {"VDD": corner.vdd, "VDDH": corner.vddh}
    return "\n".join(f"v{r.lower()} {r.lower()} 0 {level[r]}" for r in spec.pg_pins if r != spec.ground)


def rail_volts(spec, corner):
    """pg pin -> volts at this corner (the supplies the cell's signals swing on, and the
    ground): VDD is the core supply, VDDH the 3.3 V one."""
    supply = {"VDD": corner.vdd, "VDDH": corner.vddh}
    out = {rail: supply[rail] for rail in spec.power_pins}
    out[spec.ground] = 0.0
    return out


def _pin_volts(spec, corner, pin):
    return rail_volts(spec, corner)[spec.pin(pin).supply]


def _held(spec, corner, arc):
    """DC sources of the side inputs of `arc`."""
    return [f"v{_node(p)} {_node(p)} 0 {v * _pin_volts(spec, corner, p)}" for p, v in arc.side]


def point_deck(subckt, spec: Cell, corner, arc, slew_ns, load_pf, settle_ns=SETTLE_NS):
    """The arc's input rises at EDGE_AT_NS, falls one window later (the other inputs held);
    measures both edges, the charge drawn from each rail and from the input source in each
    window."""
    vin, vout = _pin_volts(spec, corner, arc.pin), _pin_volts(spec, corner, arc.out)
    a, x = _node(arc.pin), _node(arc.out)
    ramp = _ramp_ns(slew_ns)
    window = ramp + settle_ns
    t_r, t_f = EDGE_AT_NS, EDGE_AT_NS + window
    stop = t_f + window
    out_r, out_f = ("fall", "rise") if arc.inverting else ("rise", "fall")
    lo, hi, mid = SLEW_LOW_PCT / 100 * vout, SLEW_HIGH_PCT / 100 * vout, DELAY_PCT / 100
    lines = [
        f"* {spec.name} {corner.name} arc {arc.pin} -> {arc.out} slew {slew_ns} ns load {load_pf} pF",
        ngspice.model_lines(corner),
        subckt.text,
        _supplies(spec, corner),
        f"vin {a} 0 pwl(0 0 {t_r}n 0 {t_r + ramp}n {vin} {t_f}n {vin} {t_f + ramp}n 0)",
        *_held(spec, corner, arc),
        subckt.instance("xdut", _nodes(spec)),
        f"cload {x} 0 {load_pf}p",
        f".tran {TSTEP_PS}p {stop}n",
        f".meas tran d_in_r trig v({a}) val={mid * vin} rise=1 targ v({x}) val={mid * vout} {out_r}=1",
        f".meas tran d_in_f trig v({a}) val={mid * vin} fall=1 targ v({x}) val={mid * vout} {out_f}=1",
        f".meas tran t_out_rise trig v({x}) val={lo} rise=1 targ v({x}) val={hi} rise=1",
        f".meas tran t_out_fall trig v({x}) val={hi} fall=1 targ v({x}) val={lo} fall=1",
        f".meas tran q_in_r integ i(vin) from={t_r}n to={t_f}n",
        f".meas tran q_in_f integ i(vin) from={t_f}n to={stop}n",
        f".meas tran v_out_after_r find v({x}) at={t_f}n",
        f".meas tran v_out_after_f find v({x}) at={stop - 0.01}n",
    ]
    for rail in spec.power_pins:
        r = rail.lower()
        lines += [f".meas tran q_{r}_r integ i(v{r}) from={t_r}n to={t_f}n",
                  f".meas tran q_{r}_f integ i(v{r}) from={t_f}n to={stop}n"]
    lines.append(".end\n")
    return "\n".join(lines), window


def leakage_deck(subckt, spec, corner, state: dict):
    lines = [
        f"* {spec.name} {corner.name} leakage, {logic.when(state)}",
        ngspice.model_lines(corner),
        subckt.text,
        _supplies(spec, corner),
        *[f"v{_node(p)} {_node(p)} 0 {v * _pin_volts(spec, corner, p)}" for p, v in state.items()],
        subckt.instance("xdut", _nodes(spec)),
        ".control", "set num_threads=1", "op",
    ]
    for rail in spec.power_pins:
        r = rail.lower()
        lines += [f"let leak_{r} = -v({r})*i(v{r})*1e12", f"print leak_{r}"]
    lines += ["quit", ".endc", ".end\n"]
    return "\n".join(lines)


def _need(meas, keys, where):
    missing = [k for k in keys if k not in meas]
    if missing:
        raise CharError(f"{where}: ngspice gave no {missing} (see its .log)")


def simulate_point(subckt, spec, corner, arc, slew_ns, load_pf, run_dir, name="point"):
    """One transient of `arc` (coral.cells.logic.Arc) at (slew, load): delays/transitions in
    ns, energy per rail and window in pJ (charge drawn x rail voltage, nothing subtracted
    yet), input charge in pC."""
    for attempt in range(SETTLE_TRIES):
        meas, window, unsettled = _point_run(subckt, spec, corner, arc, slew_ns, load_pf, run_dir, name,
                                             SETTLE_NS * 2 ** attempt)
        if not unsettled:
            break
    if unsettled:
        raise CharError(unsettled)
    volts = rail_volts(spec, corner)
    rails = spec.power_pins
    return {
        "slew": slew_ns, "load": load_pf, "window": window,
        "cell_rise" if not arc.inverting else "cell_fall": meas["d_in_r"] * 1e9,
        "cell_fall" if not arc.inverting else "cell_rise": meas["d_in_f"] * 1e9,
        "rise_transition": meas["t_out_rise"] * 1e9,
        "fall_transition": meas["t_out_fall"] * 1e9,
        "q_in_r": -meas["q_in_r"] * 1e12, "q_in_f": meas["q_in_f"] * 1e12,
        "energy": {r: {"in_rise": -meas[f"q_{r.lower()}_r"] * volts[r] * 1e12,
                       "in_fall": -meas[f"q_{r.lower()}_f"] * volts[r] * 1e12} for r in rails},
    }


def _point_run(subckt, spec, corner, arc, slew_ns, load_pf, run_dir, name, settle_ns):
    """One transient; (measures, window, '' or why the output did not settle in the window)."""
    deck, window = point_deck(subckt, spec, corner, arc, slew_ns, load_pf, settle_ns)
    meas = ngspice.run(deck, run_dir, name)
    rails = spec.power_pins
    keys = ["d_in_r", "d_in_f", "t_out_rise", "t_out_fall", "q_in_r", "q_in_f",
            "v_out_after_r", "v_out_after_f"] + [f"q_{r.lower()}_{e}" for r in rails for e in "rf"]
    where = f"{Path(run_dir) / name}.sp"
    _need(meas, keys, where)
    vout = _pin_volts(spec, corner, arc.out)
    end_r, end_f = (0.0, vout) if arc.inverting else (vout, 0.0)
    for key, want in (("v_out_after_r", end_r), ("v_out_after_f", end_f)):
        if abs(meas[key] - want) > SETTLED_FRAC * vout:
            return meas, window, (f"{where}: output {meas[key]:.3f} V at the end of a window, want {want} V "
                                  f"within {SETTLED_FRAC:.0%}: window {window:.2f} ns too short or cell broken")
    return meas, window, ""


def simulate_leakage(subckt, spec, corner, state, run_dir):
    """Static power per power rail in input state `state` ({pin: 0/1}), pW."""
    name = "leak_" + "".join(str(v) for v in state.values())
    meas = ngspice.run(leakage_deck(subckt, spec, corner, state), run_dir, name)
    keys = [f"leak_{r.lower()}" for r in spec.power_pins]
    _need(meas, keys, f"{Path(run_dir) / name}.sp")
    return {r: meas[f"leak_{r.lower()}"] for r in spec.power_pins}


def _pool_map(jobs, run_dir, workers, label):
    """Run jobs (callables taking a run folder) on `workers` threads, each thread owning
    its own folder run_dir/w<k>; print a progress line per finished job."""
    folders = queue.Queue()
    for k in range(workers):
        folders.put(Path(run_dir) / f"w{k}")
    done, total, t0 = 0, len(jobs), time.time()

    def run_one(job):
        folder = folders.get()
        try:
            return job(folder)
        finally:
            folders.put(folder)

    results = [None] * total
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, job): i for i, job in enumerate(jobs)}
        for fut in as_completed(futures):
            results[futures[fut]] = fut.result()
            done += 1
            print(f"[char] {label}: {done}/{total} done, {time.time() - t0:.1f} s", flush=True)
    return results


def characterise(cell, netlist, corner="typ", run_dir="run/char", slews=SLEWS_NS, loads=LOADS_PF,
                 workers=None) -> CellChar:
    """Characterise `cell` (a name or entry of the cell table) from `netlist` (CDL or SPICE,
    connected by pin name) at `corner` ("typ"/"slow"): every arc of the table's function, the
    leakage of every input state.  workers defaults to the cores we may use."""
    spec = cell if isinstance(cell, Cell) else cells.get(cell)
    cell = spec.name
    if not spec.characterised:
        raise CharError(f"{cell} is a physical-only cell in the cell table: nothing to simulate; "
                        f"characterised cells: {', '.join(cells.characterised())}")
    if not spec.inputs or len(spec.outputs) != 1:
        raise CharError(f"{cell}: the characterisation takes inputs and one output, "
                        f"the table gives {[p.name for p in spec.pins]}")
    if corner not in ngspice.CORNERS:
        raise CharError(f"corner {corner!r}; known: {', '.join(ngspice.CORNERS)}")
    if len(slews) < 3 or len(loads) < 3:
        raise CharError(f"need at least 3 slews and 3 loads, got {len(slews)} x {len(loads)}")
    if list(slews) != sorted(slews) or list(loads) != sorted(loads) or min(slews) <= 0 or min(loads) <= 0:
        raise CharError(f"slews {slews} and loads {loads} must be positive and increasing")
    crn = ngspice.CORNERS[corner]
    subckt = load_subckt(netlist, cell)
    workers = max(1, workers or kit.cores())
    label = f"{cell} {crn.name}"
    arcs = spec.arcs
    input_states = logic.states([p.name for p in spec.inputs])
    grid = [(i, j) for i in range(len(slews)) for j in range(len(loads))]
    print(f"[char] {label}: {len(arcs)} arc(s) x {len(slews)}x{len(loads)} points + {len(input_states)} "
          f"leakage runs on {workers} workers, netlist {netlist}", flush=True)

    def point_job(arc, i, j):
        return lambda folder: simulate_point(subckt, spec, crn, arc, slews[i], loads[j], folder,
                                             f"pt_{arc.pin.lower()}_{i}_{j}")

    def leak_job(state):
        return lambda folder: simulate_leakage(subckt, spec, crn, state, folder)

    jobs = [leak_job(s) for s in input_states] + [point_job(a, i, j) for a in arcs for i, j in grid]
    results = _pool_map(jobs, run_dir, workers, label)
    leakage = {logic.when(s): r for s, r in zip(input_states, results)}
    points = results[len(input_states):]

    volts = rail_volts(spec, crn)
    char = CellChar(cell=cell, corner=corner, corner_name=crn.name, process=crn.mos,
                    temperature=crn.temp, rails=volts, slews=list(slews), loads=list(loads),
                    netlist=str(netlist), leakage=leakage)
    for k, arc in enumerate(arcs):
        pts = {ij: points[k * len(grid) + n] for n, ij in enumerate(grid)}
        char.arcs.append(_arc_char(spec, arc, pts, leakage, volts, len(slews), len(loads)))
        n = len(grid)
        vin = volts[spec.pin(arc.pin).supply]
        char.capacitance[arc.pin] = {"rise": sum(p["q_in_r"] for p in pts.values()) / n / vin,
                                     "fall": sum(p["q_in_f"] for p in pts.values()) / n / vin}
    return char


def _arc_char(spec, arc, points, leakage, volts, n_slews, n_loads) -> ArcChar:
    """Tables of one arc; internal energy per rail without the leakage over the window (of the
    state the window settles into) and, on an output rise, without the load's C V^2 (the tool
    adds that as switching power)."""
    out = ArcChar(arc.pin, arc.out, arc.sense, arc.when)

    def table(fn):
        return [[fn(points[(i, j)]) for j in range(n_loads)] for i in range(n_slews)]

    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        out.tables[name] = table(lambda p, n=name: p[n])
    after = {"in_rise": logic.when(_state(spec, arc, 1)),
             "in_fall": logic.when(_state(spec, arc, 0))}
    out_edge = {"in_rise": "fall" if arc.inverting else "rise",
                "in_fall": "rise" if arc.inverting else "fall"}
    out_rail = spec.pin(arc.out).supply
    for edge in ("in_rise", "in_fall"):
        group = f"{out_edge[edge]}_power"
        out.power[group] = {}
        for rail in spec.power_pins:
            def internal(p, rail=rail, edge=edge):
                e = p["energy"][rail][edge]
                e -= leakage[after[edge]][rail] * p["window"] * 1e-9        # pW x ns -> pJ
                if rail == out_rail and out_edge[edge] == "rise":
                    e -= p["load"] * volts[rail] ** 2
                return e
            out.power[group][rail] = table(internal)
    return out


def _state(spec, arc, level):
    """The full input state (table order) with the arc's pin at `level`, the others held."""
    held = dict(arc.side)
    return {p.name: (level if p.name == arc.pin else held[p.name]) for p in spec.inputs}
