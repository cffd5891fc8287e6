"""Run the characterisation sweeps: per arc, one transient deck that runs its (slew, load)
points in turn in ngspice's control section (two when some slews run on the fixed grid, see
FIXED_RAMP_STEPS), and one operating-point deck for every input state; parallel over a pool of
workers, each in its own run folder (ngspice with one thread, kit .spiceinit beside the deck:
coral.sim.ngspice).  A deck carries its own .control section, so batch mode runs each analysis
once (a netlist .tran plus an added `run` would simulate everything twice)."""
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

# How the transient steps.  ngspice picks its step under tight tolerances (a breakpoint at every
# input corner), and each charge is the simulator's own: a CCCS copies the source's current into
# a 1 fF capacitor, read at the window ends (.meas integ over adaptive steps was off by twice
# the compare's limit on the small rail: its trapezoid rule over the backward-Euler steps).
# Delays, transitions and energies then land within about half the Liberty compare's limits of
# the committed tables -- except where those tables' own grid (a fixed 2 ps step: TSTEP caps
# ngspice's step without TMAX; charges by .meas integ) resolved the input ramp with few steps.
# There that grid's error on the smallest energies (coupling charge on a rail, ~1e-17 C) reaches
# ~1 %: the backward-Euler step after each input corner, and .meas integ dropping the first
# sample of a window whose corner time rounds one ulp early (0.2 % at 50 steps a ramp).  Ramps of
# fewer than FIXED_RAMP_STEPS steps therefore run on that grid, which reproduces those tables
# exactly; 0 runs everything adaptive (once the tables are made that way).
FIXED_RAMP_STEPS = 25
ADAPTIVE_OPTIONS = "reltol=1e-4 trtol=1 chgtol=1e-19"   # chgtol: rail charges are ~1e-17 C
ADAPTIVE_TMAX_PS = 50  # a weak output's slow tail, read by the settle check to 1e-5 of its rail
                       # (200 ps steps: 1e-4, enough to flip a borderline point's window)
Q_CAP_F = 1e-15        # integrator capacitor: 1 V per fC
TAIL_NS = 0.01         # the run goes this far past the last window, so `find at=end` has a point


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


def _charged(spec):
    """Sources whose charge is measured: the input, then each power rail's supply."""
    return ["vin"] + [f"v{r.lower()}" for r in spec.power_pins]


def _fixed_step(slew_ns):
    """Does this slew run on the committed tables' fixed grid (see FIXED_RAMP_STEPS)?"""
    return _ramp_ns(slew_ns) * 1e3 < FIXED_RAMP_STEPS * TSTEP_PS


def _integrators(spec):
    """A CCCS copies each measured source's current into a 1 fF capacitor held at 0 V in the
    operating point: its voltage is the charge, integrated with the simulator's own steps."""
    lines = []
    for src in _charged(spec):
        lines += [f"fq_{src} 0 q_{src} {src} 1", f"cq_{src} q_{src} 0 {Q_CAP_F}", f".ic v(q_{src})=0"]
    return lines


def _charge_lines(src, key, t0, t1, fixed):
    """Measures of the charge `src` passes from t0 to t1 (ns): one .meas integ on the fixed
    grid; else the integrator's voltage at both ends."""
    if fixed:
        return [f"meas tran {key} integ i({src}) from={t0}n to={t1}n"]
    return [f"meas tran {key}_0 find v(q_{src}) at={t0}n", f"meas tran {key}_1 find v(q_{src}) at={t1}n"]


def _timing(slew_ns, settle_ns):
    """Input corners (rise start, rise end, fall start, fall end), end of the fall window (ns),
    and the window length."""
    ramp = _ramp_ns(slew_ns)
    window = ramp + settle_ns
    t_r = EDGE_AT_NS
    t_f = t_r + window
    return (t_r, t_r + ramp, t_f, t_f + ramp), t_f + window, window


def points_deck(subckt, spec: Cell, corner, arc, points, settle_ns=SETTLE_NS):
    """One deck for `arc` at each (slew ns, load pF) of `points` in turn (measures suffixed _k,
    k the point's place), all on the fixed grid or all adaptive: the arc's input rises at
    EDGE_AT_NS and falls one window later (the other inputs held); measures both edges, the
    charge drawn from each rail and from the input source in each window, and the output at
    the end of each window.  Returns the deck and each point's window (ns)."""
    fixed = _fixed_step(points[0][0])
    if any(_fixed_step(slew) != fixed for slew, _ in points):
        raise CharError(f"points {points} mix the fixed grid and adaptive steps: one deck each")
    vin, vout = _pin_volts(spec, corner, arc.pin), _pin_volts(spec, corner, arc.out)
    a, x = _node(arc.pin), _node(arc.out)
    out_r, out_f = ("fall", "rise") if arc.inverting else ("rise", "fall")
    lo, hi, mid = SLEW_LOW_PCT / 100 * vout, SLEW_HIGH_PCT / 100 * vout, DELAY_PCT / 100
    charges = list(zip(_charged(spec), ["q_in"] + [f"q_{r.lower()}" for r in spec.power_pins]))

    def pwl(slew_ns, unit):
        corners = _timing(slew_ns, settle_ns)[0]
        return " ".join(["0 0"] + [f"{t}{unit} {level}" for t, level in zip(corners, (0, vin, vin, 0))])

    lines = [
        f"* {spec.name} {corner.name} arc {arc.pin} -> {arc.out}, (slew ns, load pF) {points}",
        ngspice.model_lines(corner),
        subckt.text,
        _supplies(spec, corner),
        f"vin {a} 0 pwl({pwl(points[0][0], 'n')})",
        *_held(spec, corner, arc),
        subckt.instance("xdut", _nodes(spec)),
        f"cload {x} 0 {points[0][1]}p",
        *([] if fixed else _integrators(spec) + [f".option {ADAPTIVE_OPTIONS}"]),
        ".control",
        "set num_threads=1",
        f"save v({a}) v({x}) " + " ".join(f"i({src})" if fixed else f"v(q_{src})" for src, _ in charges),
    ]
    windows = []
    for k, (slew, load) in enumerate(points):
        (t_r, _, t_f, _), stop, window = _timing(slew, settle_ns)
        windows.append(window)
        if k and slew != points[k - 1][0]:
            lines.append(f"alter @vin[pwl] = [ {pwl(slew, 'e-9')} ]")
        lines += [
            f"alter cload c={load}p",
            f"tran {TSTEP_PS}p {stop}n" if fixed else f"tran {TSTEP_PS}p {stop + TAIL_NS}n 0 {ADAPTIVE_TMAX_PS}p",
            f"meas tran d_in_r_{k} trig v({a}) val={mid * vin} rise=1 targ v({x}) val={mid * vout} {out_r}=1",
            f"meas tran d_in_f_{k} trig v({a}) val={mid * vin} fall=1 targ v({x}) val={mid * vout} {out_f}=1",
            f"meas tran t_out_rise_{k} trig v({x}) val={lo} rise=1 targ v({x}) val={hi} rise=1",
            f"meas tran t_out_fall_{k} trig v({x}) val={hi} fall=1 targ v({x}) val={lo} fall=1",
            f"meas tran v_out_after_r_{k} find v({x}) at={t_f}n",
            f"meas tran v_out_after_f_{k} find v({x}) at={stop - 0.01}n",
        ]
        for src, q in charges:
            lines += _charge_lines(src, f"{q}_r_{k}", t_r, t_f, fixed)
            lines += _charge_lines(src, f"{q}_f_{k}", t_f, stop, fixed)
    lines += ["quit", ".endc", ".end\n"]
    return "\n".join(lines), windows


def leakage_deck(subckt, spec, corner, states):
    """Operating point of each input state in turn (suffix _k, k its place in `states`)."""
    inputs = [p.name for p in spec.inputs]
    lines = [
        f"* {spec.name} {corner.name} leakage of {len(states)} input states",
        ngspice.model_lines(corner),
        subckt.text,
        _supplies(spec, corner),
        *[f"v{_node(p)} {_node(p)} 0 0" for p in inputs],
        subckt.instance("xdut", _nodes(spec)),
        ".control", "set num_threads=1",
    ]
    for k, state in enumerate(states):
        lines += [f"alter v{_node(p)} dc={v * _pin_volts(spec, corner, p)}" for p, v in state.items()]
        lines.append("op")
        for rail in spec.power_pins:
            r = rail.lower()
            lines += [f"let leak_{r}_{k} = -v({r})*i(v{r})*1e12", f"print leak_{r}_{k}"]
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
    return simulate_points(subckt, spec, corner, arc, [(slew_ns, load_pf)], run_dir, name)[0]


def simulate_points(subckt, spec, corner, arc, points, run_dir, name="points"):
    """simulate_point for each (slew, load) of `points`, one ngspice run per settle time: a
    point whose output has not settled at the end of a window runs again with the settle
    time doubled (up to SETTLE_TRIES times)."""
    done, todo, why = {}, list(range(len(points))), {}
    for attempt in range(SETTLE_TRIES):
        deck_name = name if attempt == 0 else f"{name}_settle{attempt}"
        runs = _points_run(subckt, spec, corner, arc, [points[k] for k in todo], run_dir, deck_name,
                           SETTLE_NS * 2 ** attempt)
        why = {k: unsettled for k, (point, unsettled) in zip(todo, runs) if unsettled}
        done.update({k: point for k, (point, unsettled) in zip(todo, runs) if not unsettled})
        todo = list(why)
        if not todo:
            break
    if todo:
        raise CharError(why[todo[0]])
    return [done[k] for k in range(len(points))]


def _points_run(subckt, spec, corner, arc, points, run_dir, name, settle_ns):
    """One deck; per point (the point as simulate_point gives it, '' or why the output did
    not settle in the window)."""
    deck, windows = points_deck(subckt, spec, corner, arc, points, settle_ns)
    meas = ngspice.run(deck, run_dir, name)
    where = f"{Path(run_dir) / name}.sp"
    fixed = _fixed_step(points[0][0])
    vout = _pin_volts(spec, corner, arc.out)
    volts = rail_volts(spec, corner)
    end_r, end_f = (0.0, vout) if arc.inverting else (vout, 0.0)
    out = []
    for k, ((slew, load), window) in enumerate(zip(points, windows)):
        keys = ["d_in_r", "d_in_f", "t_out_rise", "t_out_fall", "v_out_after_r", "v_out_after_f"]
        _need(meas, [f"{key}_{k}" for key in keys], where)
        m = {key: meas[f"{key}_{k}"] for key in keys}
        m.update({key: _charge(meas, f"{key}_{k}", where, fixed) for key in
                  ["q_in_r", "q_in_f"] + [f"q_{r.lower()}_{e}" for r in spec.power_pins for e in "rf"]})
        unsettled = ""
        for key, want in (("v_out_after_r", end_r), ("v_out_after_f", end_f)):
            if abs(m[key] - want) > SETTLED_FRAC * vout and not unsettled:
                unsettled = (f"{where}: slew {slew} ns, load {load} pF: output {m[key]:.3f} V at the end of a "
                             f"window, want {want} V within {SETTLED_FRAC:.0%}: window {window:.2f} ns too short "
                             f"or cell broken")
        out.append(({
            "slew": slew, "load": load, "window": window,
            "cell_rise" if not arc.inverting else "cell_fall": m["d_in_r"] * 1e9,
            "cell_fall" if not arc.inverting else "cell_rise": m["d_in_f"] * 1e9,
            "rise_transition": m["t_out_rise"] * 1e9,
            "fall_transition": m["t_out_fall"] * 1e9,
            "q_in_r": -m["q_in_r"] * 1e12, "q_in_f": m["q_in_f"] * 1e12,
            "energy": {r: {"in_rise": -m[f"q_{r.lower()}_r"] * volts[r] * 1e12,
                           "in_fall": -m[f"q_{r.lower()}_f"] * volts[r] * 1e12} for r in spec.power_pins},
        }, unsettled))
    return out


def _charge(meas, key, where, fixed):
    """Charge (C) of measure `key`: .meas integ, or the difference of the integrator's ends."""
    if fixed:
        _need(meas, [key], where)
        return meas[key]
    _need(meas, [f"{key}_0", f"{key}_1"], where)
    return (meas[f"{key}_1"] - meas[f"{key}_0"]) * Q_CAP_F


def simulate_leakage(subckt, spec, corner, states, run_dir):
    """Static power per power rail (pW) in each input state of `states` ({pin: 0/1} each)."""
    name = "leakage"
    meas = ngspice.run(leakage_deck(subckt, spec, corner, states), run_dir, name)
    keys = [f"leak_{r.lower()}_{k}" for k in range(len(states)) for r in spec.power_pins]
    _need(meas, keys, f"{Path(run_dir) / name}.sp")
    return [{r: meas[f"leak_{r.lower()}_{k}"] for r in spec.power_pins} for k in range(len(states))]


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
    # one deck per arc and kind of step (the fixed grid, adaptive), each point in turn
    decks = [(arc, [ij for ij in grid if _fixed_step(slews[ij[0]]) == fixed])
             for arc in arcs for fixed in (True, False)]
    decks = [(arc, ijs) for arc, ijs in decks if ijs]
    print(f"[char] {label}: {len(arcs)} arc(s) x {len(slews)}x{len(loads)} points in {len(decks)} decks + leakage "
          f"of {len(input_states)} input states on {workers} workers, netlist {netlist}", flush=True)

    def points_job(arc, ijs):
        kind = "fixed" if _fixed_step(slews[ijs[0][0]]) else "adaptive"
        return lambda folder: simulate_points(subckt, spec, crn, arc, [(slews[i], loads[j]) for i, j in ijs],
                                              folder, f"{arc.pin.lower()}_{kind}")

    jobs = [lambda folder: simulate_leakage(subckt, spec, crn, input_states, folder)]
    jobs += [points_job(arc, ijs) for arc, ijs in decks]
    results = _pool_map(jobs, run_dir, workers, label)
    leakage = {logic.when(s): r for s, r in zip(input_states, results[0])}
    points = {(arc.pin, ij): p for (arc, ijs), ps in zip(decks, results[1:]) for ij, p in zip(ijs, ps)}

    volts = rail_volts(spec, crn)
    char = CellChar(cell=cell, corner=corner, corner_name=crn.name, process=crn.mos,
                    temperature=crn.temp, rails=volts, slews=list(slews), loads=list(loads),
                    netlist=str(netlist), leakage=leakage)
    for arc in arcs:
        pts = {ij: points[(arc.pin, ij)] for ij in grid}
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
