"""The datasheet: a page per cell of the table and a page for the report's converter family,
Markdown with small PNG pictures, generated from the built cells (`make datasheet`).

Every figure on it is measured here after extraction (Magic C) on the library's bench
(coral.sim.bench, 5 fF, 100 MHz) at each Liberty corner of the cell; input capacitance comes
from the committed Liberty.  The figures also go into docs/datasheet/figures.json, which the
sign-off tests compare with their own fresh measurements (tests/test_sim.py), so a page that is
no longer true fails CI.  The family page runs the converter report's own bench (its PULSE
and .TRAN, read from the report by coral.reference, at our supplies, no load) on the six
up-shifters and sets the report's 0.35 um figures beside ours: compared, not enforced.

    python -m coral.views.datasheet [--cell CELL ...] [--run-dir D] [--out docs/datasheet]
"""
import argparse
import json
import re
from pathlib import Path

from coral import cells, reference, report
from coral.cells import logic
from coral.signoff import extract
from coral.sim import bench, ngspice
from coral.views import liberty
from coral.views.liberty import cell_area

REPO = Path(__file__).resolve().parents[2]
OUT = REPO / "docs" / "datasheet"
FIGURES = "figures.json"
GDS_DIR = REPO / "build" / "gds"
WAVE_PERIODS = 3                    # the waveform plot: A and X over this many bench periods
PICTURE_WIDTH = 700                 # px: small enough to commit
# the static-current table over the kit's process sections (where a circuit held only by
# leakage shows itself), at the typical supplies
PROCESS_TEMPS = (-40.0, 25.0, 125.0)


def progress(msg):
    print(f"[datasheet] {msg}", flush=True)


# --- measuring ---------------------------------------------------------------------------------
def _netlist(cell: str, run_dir: Path) -> Path:
    c = cells.get(cell)
    return extract.extract(GDS_DIR / f"{cell}.gds", cell, Path(run_dir) / f"ext_{cell}", c.cdl)


def corner_figures(cell: str, netlist: Path, corner: str, run_dir: Path) -> dict:
    """The bench's figures of `cell` at one Liberty corner, in report units (coral.report)."""
    return report.figures_of(bench.measure(cell, netlist, corner, Path(run_dir) / f"measure_{corner}"),
                             cell_area(cell, GDS_DIR), cell)


def process_table(cell: str, netlist: Path, run_dir: Path) -> dict:
    """Static currents and output levels per process section and temperature at the typical
    supplies: {"tt -40C": {...}, ...}."""
    typ = ngspice.CORNERS["typ"]
    out = {}
    for process in ngspice.PROCESSES:
        crns = [ngspice.range_corner(process, t, typ.vdd, typ.vddh) for t in PROCESS_TEMPS]
        for t, point in zip(PROCESS_TEMPS, bench.static_at(cell, netlist, crns, Path(run_dir) / f"static_{process}")):
            out[f"{process} {t:g}C"] = {k: v for k, v in point.items() if k != "corner"}
    return out


def report_bench(cell: str, netlist: Path, run_dir: Path) -> dict:
    """The converter report's own bench on `cell` at typ: the input PULSE and .TRAN of its deck
    (read from the report; the high level our VDD), no load; the average power drawn from every
    source (the supplies and the input source: HSPICE's `avg power`) over the whole run, and
    the two delays its LC.FIG3 measures (input at half its swing to output at half of VDDH,
    after 13 ns).  Returns uW and ps."""
    c = cells.get(cell)
    d = reference.deck(c.deck or "LC.FIG3")      # every deck of the report has the same bench
    pulse, (tstep, tstop) = d.pulse(), d.tran
    typ = ngspice.CORNERS["typ"]
    vin, vout = typ.vdd, typ.vddh
    src = (f"V{bench.pin_node(c.inp)} {bench.pin_node(c.inp)} 0 PULSE(0 {vin} {pulse['td']:.6g} {pulse['tr']:.6g} "
           f"{pulse['tf']:.6g} {pulse['pw']:.6g} {pulse['per']:.6g})\n")
    a, x = bench.pin_node(c.inp), bench.pin_node(c.out)
    # source -> the node it drives (the bench names each supply's source V<supply>)
    drives = {"vvdd": "vdd", "vvddh": "vddh", f"v{a}": a}
    power = " + ".join(f"-i({src_}) * v({node})" for src_, node in drives.items())
    control = [".control", "set num_threads=1", *ngspice.tran_lines(tstep, tstop, tstep * 10),
               f"let ptot = {power}",
               "meas tran pwr AVG ptot",
               f"meas tran tr TRIG v({a}) VAL={vin / 2:.6g} RISE=1 TD=13n TARG v({x}) VAL={vout / 2:.6g} RISE=1 TD=13n",
               f"meas tran tf TRIG v({a}) VAL={vin / 2:.6g} FALL=1 TD=13n TARG v({x}) VAL={vout / 2:.6g} FALL=1 TD=13n",
               ".endc", ""]
    deck = bench.bench_deck("report bench", c, netlist, typ, src, "\n".join(control), load=False)
    m = ngspice.run(deck, Path(run_dir) / "report_bench", "report_bench")
    return {"pwr_uw": m["pwr"] * 1e6, "tr_ps": m["tr"] * 1e12, "tf_ps": m["tf"] * 1e12}


def waveform(cell: str, netlist: Path, png: Path, run_dir: Path) -> Path:
    """A and X at typ over WAVE_PERIODS of the bench's pulse train, into png."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    c = cells.get(cell)
    typ = ngspice.CORNERS["typ"]
    seq = [{c.inp: v} for v in ([0, 1] * WAVE_PERIODS)[:2 * WAVE_PERIODS]] if len(c.inputs) == 1 \
        else bench.short_sequence(c)[:2 * WAVE_PERIODS]
    data = bench.waveforms(c, netlist, typ, seq, Path(run_dir) / "wave")
    fig, axes = plt.subplots(len(data) - 1, 1, figsize=(7, 1.2 * (len(data) - 1) + 0.6), sharex=True)
    t = [v * 1e9 for v in data["time"]]
    for ax, (node, values) in zip(axes, [(k, v) for k, v in data.items() if k != "time"]):
        ax.plot(t, values, lw=1.2)
        ax.set_ylabel(f"{node.upper()} (V)")
        ax.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"{cell}, {typ.name}, 5 fF on {c.out}")
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(png, dpi=80)
    plt.close(fig)
    return png


def layout_picture(cell: str, png: Path) -> Path:
    from coral.views import picture
    png.parent.mkdir(parents=True, exist_ok=True)
    return picture.render(GDS_DIR / f"{cell}.gds", png, width=PICTURE_WIDTH)


# --- writing -----------------------------------------------------------------------------------
def input_capacitance(cell: str, corner: str, views_dir: Path = REPO / "views") -> dict:
    """pin -> capacitance (pF) of each input in the committed Liberty of `corner`."""
    text = liberty.library_path(corner, views_dir).read_text()
    body = re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}", text, re.S)
    if not body:
        return {}
    return {p.name: float(m.group(1)) for p in cells.get(cell).inputs
            if (m := re.search(rf"pin \({p.name}\) \{{[^}}]*?\bcapacitance : ([-\d.eE+]+);", body.group(1)))}


def _fmt(v, unit=""):
    return "-" if v is None else f"{v:.3g}{unit}" if abs(v) < 100 else f"{v:.0f}{unit}"


def cell_page(c: cells.Cell, figs: dict, procs: dict) -> str:
    lines = [f"# {c.name}", "", "[all cells](README.md)", ""]
    what = {cells.UP: "Level shifter up, VDD (1.2 V) to VDDH (3.3 V)", cells.DOWN: "Level shifter down, VDDH to VDD",
            cells.ISOLATION: "Isolation cell on VDDH", cells.TAP: "Double-height well and substrate tap"}
    lines += [f"{what.get(c.kind, c.kind)}" + (f"; circuit of the converter report's deck {c.deck}" if c.deck else "")
              + ".", ""]
    if c.function:
        lines += ["Function: " + ", ".join(f"`{o} = {fn}`" for o, fn in c.function) + ".", ""]
    lines += [f"![{c.name} layout](img/{c.name}_layout.png)", ""]
    lines += ["## Pins and supplies", "", "| pin | direction | swings on |", "|---|---|---|"]
    lines += [f"| {p.name} | {p.direction}{' (enable)' if p.role else ''} | {p.supply} |" for p in c.pins]
    lines += ["| VDD | supply | the middle Metal1 rail, 1.2 V |", "| VDDH | supply | its own Metal3 track, 3.3 V |",
              "| VSS | ground | both outer Metal1 rails |", ""]
    lines += ["## Circuit", "", f"The LVS reference, `cdl/{c.name}.cdl`:", "", "```"]
    lines += [line for line in c.cdl.read_text().splitlines()] + ["```", ""]
    if not figs:
        return "\n".join(lines) + "\n"
    lines += ["## Waveform", "", f"![{c.name} at typ](img/{c.name}_wave.png)", ""]
    lines += ["## Figures per corner", "",
              "After extraction, 5 fF load, the data arc; energy per cycle under a 100 MHz pulse train on "
              f"{c.inp}.", ""]
    corners = list(figs)
    lines += ["| figure | " + " | ".join(figs[k]["corner"] for k in corners) + " |", "|---" * (len(corners) + 1) + "|"]
    rows = [("area (um2)", "area_um2", 1), ("tpLH (ps)", "tplh_ps", 1), ("tpHL (ps)", "tphl_ps", 1),
            ("rise transition 10-90 % (ps)", "trise_ps", 1), ("fall transition 90-10 % (ps)", "tfall_ps", 1)]
    for label, key, scale in rows:
        lines.append(f"| {label} | " + " | ".join(_fmt(figs[k][key] * scale) for k in corners) + " |")
    for p in c.inputs:
        lines.append(f"| input capacitance {p.name} (fF) | "
                     + " | ".join(_fmt(figs[k].get(f"cap_{p.name}_pf", 0) * 1e3) for k in corners) + " |")
    states = [bench.state_key(st) for st in logic.states([p.name for p in c.inputs])]
    for st in states:
        for s in ("vdd", "vddh"):
            lines.append(f"| static I({s.upper()}), {st} | "
                         + " | ".join(_current(figs[k][f"i_{s}_{st}_pa"] * 1e-12) for k in corners) + " |")
        lines.append(f"| {c.out} level, {st} (V) | " + " | ".join(f"{figs[k][f'v_{c.out.lower()}_{st}_v']:.3f}"
                                                                for k in corners) + " |")
    for s in ("vdd", "vddh"):
        lines.append(f"| energy per cycle from {s.upper()} (fJ) | "
                     + " | ".join(_fmt(figs[k][f"e_{s}_pj"] * 1e3) for k in corners) + " |")
        lines.append(f"| average power from {s.upper()} at 100 MHz (uW) | "
                     + " | ".join(_fmt(figs[k][f"p_{s}_uw"]) for k in corners) + " |")
    lines.append("")
    if procs:
        lines += ["## Static current over the kit's process sections", "",
                  "At VDD 1.2 V, VDDH 3.3 V, after extraction: each input state's static VDDH current and "
                  f"the level of {c.out}.", "",
                  "| process, temperature | " + " | ".join(f"I(VDDH) {st} | {c.out} {st}" for st in states) + " |",
                  "|---" * (2 * len(states) + 1) + "|"]
        for where, p in procs.items():
            lines.append(f"| {where} | " + " | ".join(f"{_current(p[f'i_vddh_{st}'])} | {p[f'v_{c.out.lower()}_{st}']:.2f} V"
                                                     for st in states) + " |")
        lines.append("")
    return "\n".join(lines) + "\n"


def _current(amps: float) -> str:
    for unit, scale in (("uA", 1e-6), ("nA", 1e-9), ("pA", 1e-12)):
        if abs(amps) >= scale:
            return f"{amps / scale:.3g} {unit}"
    return f"{amps * 1e15:.3g} fA"


def family_page(family: list, figs: dict, bench_figs: dict) -> str:
    decks = reference.decks()
    saving = reference.claimed_saving()
    lines = ["# The converter family", "", "[all cells](README.md)", "",
             "The six up-shifters of the library that come from the converter report in `../shared/reference` "
             "(a 0.35 um design, 1.8 V to 3.3 V) or sit beside them, re-sized for SG13G2 by one rule per device "
             "role (`coral/cells/family.py`). Measured after extraction, 5 fF, on the library's bench.", ""]
    for corner in ("typ", "slow"):
        lines += [f"## {ngspice.CORNERS[corner].name}", "",
                  "| cell | deck | area um2 | tpLH ps | tpHL ps | I(VDDH) A=0 | I(VDDH) A=1 | "
                  "energy per cycle VDD / VDDH fJ |", "|---|---|---|---|---|---|---|---|"]
        for c in family:
            f = figs[c.name].get(corner)
            if f:
                lines.append(f"| [{c.name}]({c.name}.md) | {c.deck or '-'} | {f['area_um2']:.1f} | {f['tplh_ps']:.0f} "
                             f"| {f['tphl_ps']:.0f} | {_current(f['i_vddh_a0_pa'] * 1e-12)} "
                             f"| {_current(f['i_vddh_a1_pa'] * 1e-12)} "
                             f"| {f['e_vdd_pj'] * 1e3:.2f} / {f['e_vddh_pj'] * 1e3:.1f} |")
        lines.append("")
    lines += ["## The report's own bench", "",
              "Its PULSE and .TRAN (10 ns period, 1 ns edges, 50 ns, no load), read from the report; its high level "
              "our VDD. Average power over the run from every source (HSPICE's `avg power`). The report's figures are "
              "for its 0.35 um process at 1.8 V in; ours at typ.", "",
              "| cell | deck | report: power uW | ours: power uW | report: rise / fall delay ps | ours ps |",
              "|---|---|---|---|---|---|"]
    for c in family:
        if not c.deck:
            continue
        d, ours = decks[c.deck], bench_figs[c.name]
        rep_delay = (f"{d.figures['tr'] * 1e12:.1f} / {d.figures['tf'] * 1e12:.1f}" if "tr" in d.figures else "-")
        lines.append(f"| {c.name} | {c.deck} | {d.figures['pwr'] * 1e6:.1f} | {ours['pwr_uw']:.2f} | {rep_delay} "
                     f"| {ours['tr_ps']:.0f} / {ours['tf_ps']:.0f} |")
    lines += ["", f"The report claims its final circuit (LC.FIX) saves {saving:.0%} or more. Between the same circuits:", "",
              "| LC.FIX against | report saving | our saving |", "|---|---|---|"]
    by_deck = {c.deck: c.name for c in family if c.deck}
    fix = by_deck.get("LC.FIX")
    for label in ("LC.FIG3", "LC.FIG5", "LC.FIG7", "LC.FIG9"):
        if fix and label in by_deck:
            rep = 1 - decks["LC.FIX"].figures["pwr"] / decks[label].figures["pwr"]
            ours = 1 - bench_figs[fix]["pwr_uw"] / bench_figs[by_deck[label]]["pwr_uw"]
            lines.append(f"| {label} ({by_deck[label]}) | {rep:.0%} | {ours:.0%} |")
    return "\n".join(lines) + "\n"


def index_page(all_cells: list, family: list) -> str:
    lines = ["# coral_sg13g2 datasheet", "", "Generated by `make datasheet` (coral/views/datasheet.py).", "",
             f"- [the converter family]({'family.md'}): {', '.join(c.name for c in family)}", ""]
    lines += [f"- [{c.name}]({c.name}.md)" for c in all_cells]
    return "\n".join(lines) + "\n"


def family_cells() -> list:
    """The up-shifters the family page compares: every characterised up-shifter."""
    return [c for c in cells.cells(cells.UP) if c.characterised]


def build(names: list, run_dir: Path, out: Path = OUT) -> Path:
    out = Path(out)
    path = out / FIGURES
    saved = json.loads(path.read_text()) if path.exists() else {}
    for name in names:
        c = cells.get(name)
        progress(f"{name}: layout picture")
        layout_picture(name, out / "img" / f"{name}_layout.png")
        figs, procs = {}, {}
        if c.characterised:
            progress(f"{name}: extraction")
            netlist = _netlist(name, run_dir)
            for corner in c.corners:
                progress(f"{name}: figures at {corner}")
                figs[corner] = corner_figures(name, netlist, corner, run_dir / name)
                figs[corner].update({f"cap_{p}_pf": v for p, v in input_capacitance(name, corner).items()})
            progress(f"{name}: waveform, static currents per process")
            waveform(name, netlist, out / "img" / f"{name}_wave.png", run_dir / name)
            procs = process_table(name, netlist, run_dir / name) if c.is_shifter else {}
            saved.setdefault("cells", {})[name] = figs
            if c.kind == cells.UP:
                saved.setdefault("report_bench", {})[name] = report_bench(name, netlist, run_dir / name)
        (out / f"{name}.md").write_text(cell_page(c, figs, procs))
    family = family_cells()
    if all(c.name in saved.get("report_bench", {}) for c in family):
        (out / "family.md").write_text(family_page(family, saved["cells"], saved["report_bench"]))
    (out / "README.md").write_text(index_page(cells.cells(), family))
    path.write_text(json.dumps(saved, indent=1, sort_keys=True) + "\n")
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--cell", action="append", help="a cell of the table (default: every cell)")
    ap.add_argument("--run-dir", type=Path, default=REPO / "build" / "run" / "datasheet")
    ap.add_argument("--out", type=Path, default=OUT)
    args = ap.parse_args(argv)
    names = [cells.get(n).name for n in args.cell] if args.cell else cells.names()
    print(build(names, args.run_dir, args.out))
    return 0


if __name__ == "__main__":
    from coral.cli import run
    run(main)
