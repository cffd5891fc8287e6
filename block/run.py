"""`make block`: the sign-off block of issue 2, step 7, from RTL to a checked, merged GDS.

    python -m block.run [--out build/block] [--views views] [--gds-dir build/gds] [--cdl-dir cdl]

The coral cells come from the cell table (coral/cells/table.py): the up-shifters (kind LH)
take the four count bits in turn, the table's tap stands between them.

Steps (each prints progress; any miss ends with exit code 1 and says why):
  0. The RTL: block/counter_ls.v.in with its shifter instances -> <out>/counter_ls_rtl.v.
  1. Yosys: that RTL against the kit's typical Liberty; coral cells stay black boxes.
  2. OpenROAD (block/flow.tcl): hybrid rows, the coral band, VDD/VSS/VDDH grid, placement,
     routing, fill; check_power_grid on VDD, VSS, VDDH; every instance's power pins;
     detailed route with zero violations; DEF, netlists, CDL (write_cdl -include_fillers).
  3. block/merge_gds.py: DEF + kit stdcell GDS + build/gds/coral_*.gds -> final.gds.
  4. Kit DRC (run_drc.py --no_density), our NW.b1 check, kit LVS (run_lvs.py --run_mode=deep)
     against write_cdl's netlist + cdl/coral_*.cdl + the kit's stdcell CDL.
A summary goes to <out>/block_report.json.
"""
import argparse
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from coral import cells, kit
from coral.tech import TEMPLATE

REPO = Path(__file__).resolve().parents[1]
HERE = Path(__file__).resolve().parent
TOP = "counter_ls"
BITS = 4                       # count bits: one up-shifter and one 3.3 V output (q_hv<i>) each
SHIFTERS_MARK = "@SHIFTERS@"   # the line of the RTL template that takes the instances
CORAL_LEF = "coral_sg13g2.lef"
CORAL_TYP_LIB = "coral_sg13g2_typ_1p20V_3p30V_27C.lib"
KIT_TYP_LIB = "sg13g2_stdcell_typ_1p20V_25C.lib"
SEED = 42


def progress(msg):
    print(f"[block] {msg}", flush=True)


class BlockError(RuntimeError):
    pass


def band_cells():
    """(the up-shifter of each count bit, the tap): the table's up-shifters in turn."""
    ups = cells.cells(cells.UP)
    if not ups:
        raise BlockError(f"the cell table has no up-shifter (kind {cells.UP}); cells: {', '.join(cells.names())}")
    return [ups[i % len(ups)] for i in range(BITS)], cells.the_tap()


def coral_masters() -> list:
    """Names of the coral cells in the block (each once)."""
    shifters, tap = band_cells()
    return list(dict.fromkeys([c.name for c in shifters] + [tap.name]))


def write_rtl(out: Path) -> Path:
    """The block's RTL: the template with one shifter instance per count bit."""
    template = (HERE / f"{TOP}.v.in").read_text()
    lines = template.splitlines()
    marks = [k for k, line in enumerate(lines) if line.strip() == SHIFTERS_MARK]
    if len(marks) != 1:
        raise BlockError(f"{HERE / f'{TOP}.v.in'}: {len(marks)} lines {SHIFTERS_MARK}, need exactly one")
    shifters, _ = band_cells()
    insts = [f"    {c.name} ls{i} (.{c.inp}(count[{i}]), .{c.out}(q_hv{i}));" for i, c in enumerate(shifters)]
    lines[marks[0]:marks[0] + 1] = insts
    rtl = out / f"{TOP}_rtl.v"
    rtl.write_text("\n".join(lines) + "\n")
    return rtl


def threads() -> int:
    """CORAL_THREADS when set (the tests share the cores among concurrent runs), else all
    cores this process may use (CI may run on 2)."""
    env = os.environ.get("CORAL_THREADS", "")
    if env:
        if not env.isdigit() or int(env) < 1:
            raise BlockError(f"CORAL_THREADS={env!r} must be a whole number >= 1")
        return int(env)
    return kit.cores()


def flow_home() -> Path:
    home = os.environ.get("FLOW_HOME", "")
    platform = Path(home) / "platforms" / "ihp-sg13g2"
    if not home or not platform.is_dir():
        raise kit.NoKit(f"OpenROAD-flow-scripts ihp-sg13g2 platform not found at FLOW_HOME={home!r}")
    return Path(home)


def inputs(views: Path, gds_dir: Path, cdl_dir: Path) -> dict:
    """Every file the flow reads; a clear error naming each missing one."""
    stdcell = kit.pdk_root() / "libs.ref" / "sg13g2_stdcell"
    platform = flow_home() / "platforms" / "ihp-sg13g2"
    files = {
        "tech_lef": platform / "lef" / "sg13g2_tech.lef",
        "layer_map": platform / "sg13g2.map",
        "kit_lef": stdcell / "lef" / "sg13g2_stdcell.lef",
        "kit_lib": stdcell / "lib" / KIT_TYP_LIB,
        "kit_gds": stdcell / "gds" / "sg13g2_stdcell.gds",
        "kit_cdl": stdcell / "cdl" / "sg13g2_stdcell.cdl",
        "coral_lef": views / CORAL_LEF,
        "coral_lib": views / CORAL_TYP_LIB,
    }
    for cell in coral_masters():
        files[f"gds:{cell}"] = gds_dir / f"{cell}.gds"
        files[f"cdl:{cell}"] = cdl_dir / f"{cell}.cdl"
    missing = [f"{k}: {v}" for k, v in files.items() if not Path(v).is_file()]
    if missing:
        raise BlockError("missing inputs (make cells / views first):\n  " + "\n  ".join(missing))
    return files


def run(cmd, log: Path, env=None, what=""):
    """Run a tool with its output in `log`, echoing its progress lines ([block] ...) as they
    come; on failure show the log's tail."""
    t0 = time.time()
    with open(log, "w") as fh:
        proc = subprocess.Popen(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, env=env,
                                text=True, errors="replace")
        for line in proc.stdout:
            fh.write(line)
            if line.startswith("[block]") or line.startswith("[merge_gds]"):
                print(line, end="", flush=True)
        proc.wait()
    if proc.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-25:])
        raise BlockError(f"{what or cmd[0]} failed (exit {proc.returncode}); log {log}:\n{tail}")
    return time.time() - t0


def synthesize(files, out: Path) -> Path:
    netlist = out / f"{TOP}_synth.v"
    rtl = write_rtl(out)
    env = dict(os.environ, TMPDIR="/tmp",   # yosys-abc hangs with a long TMPDIR (machine notes)
               BLOCK_RTL=str(rtl), KIT_LIB=str(files["kit_lib"]),
               CORAL_LIB=str(files["coral_lib"]), SYNTH_NETLIST=str(netlist))
    progress("synthesis (yosys)")
    s = run([kit.tool("yosys"), "-q", "-l", str(out / "yosys.log"), "-c", str(HERE / "synth.ys.tcl")],
            out / "yosys.out", env, "yosys")
    progress(f"synthesis done in {s:.1f} s: {netlist}")
    return netlist


def place_and_route(files, netlist: Path, out: Path) -> float:
    shifters, tap = band_cells()
    env = dict(os.environ,
               # the band: instance ls<i> with its output pin, the tap master between them
               LS_INSTS=" ".join(f"ls{i}" for i in range(len(shifters))),
               LS_OUT_PINS=" ".join(c.out for c in shifters), TAP_MASTER=tap.name,
               BLOCK_OUT=str(out), TECH_LEF=str(files["tech_lef"]), KIT_LEF=str(files["kit_lef"]),
               CORAL_LEF=str(files["coral_lef"]), KIT_LIB=str(files["kit_lib"]),
               CORAL_LIB=str(files["coral_lib"]), NETLIST=str(netlist),
               SDC=str(HERE / f"{TOP}.sdc"), KIT_CDL=str(files["kit_cdl"]),
               CORAL_CDLS=" ".join(str(files[f"cdl:{c}"]) for c in coral_masters()),
               THREADS=str(threads()), SEED=str(SEED), RAIL_W=str(TEMPLATE.rail_w),
               VDDH_Y=str(TEMPLATE.vddh_y), VDDH_W=str(TEMPLATE.vddh_w),
               # OpenMP threads spin while waiting: on a loaded machine global placement
               # of this tiny block took 47 s with 8 spinning threads, 0.1 s passive
               OMP_WAIT_POLICY="PASSIVE")
    progress(f"place and route (openroad, {threads()} threads)")
    return run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(HERE / "flow.tcl")],
               out / "openroad.log", env, "openroad flow")


def flow_figures(log: Path) -> dict:
    """Route violations, check_power_grid verdicts and power-pin errors from the flow's log."""
    figures = {}
    if not log.is_file():
        return figures
    net = None
    grid = {}
    for line in log.read_text(errors="replace").splitlines():
        m = re.search(r"detailed route violations: (\d+)", line)
        if m:
            figures["route_violations"] = int(m.group(1))
        m = re.search(r"DRT-0199\]\s+Number of violations = (\d+)", line)
        if m:   # the router's own count after each iteration; the last one stands
            figures["router_last_iteration_violations"] = int(m.group(1))
        m = re.search(r"check_power_grid -net (\S+)", line)
        if m:
            net = m.group(1)
            grid[net] = "no verdict"
        if net and "All shapes on net" in line and "are connected" in line:
            grid[net] = "connected"
        elif net and re.search(r"\[(ERROR|WARNING) PSM", line):
            grid[net] = line.strip()
        m = re.search(r"instance power pins: (\d+) errors over (\d+) instances", line)
        if m:
            figures["power_pin_errors"] = int(m.group(1))
            figures["instances"] = int(m.group(2))
    if grid:
        figures["check_power_grid"] = grid
    return figures


def lvs_netlist(files, out: Path) -> Path:
    """write_cdl's top netlist after the masters' subckts it instantiates."""
    path = out / f"{TOP}_lvs.cdl"
    parts = [Path(files["kit_cdl"]).read_text()]
    parts += [Path(files[f"cdl:{c}"]).read_text() for c in coral_masters()]
    parts.append((out / f"{TOP}.cdl").read_text())
    path.write_text("\n".join(parts))
    return path


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="build and check the sign-off block")
    ap.add_argument("--out", default=str(REPO / "build" / "block"))
    ap.add_argument("--views", default=str(REPO / "views"), help="folder of the coral LEF and Liberty")
    ap.add_argument("--gds-dir", default=str(REPO / "build" / "gds"))
    ap.add_argument("--cdl-dir", default=str(REPO / "cdl"))
    ap.add_argument("--no-signoff", action="store_true", help="stop after final.gds (iteration aid)")
    a = ap.parse_args(argv)
    out = Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    t_start = time.time()
    report = {"top": TOP, "threads": threads(), "seed": SEED, "passed": False}
    failures = []
    try:
        files = inputs(Path(a.views).resolve(), Path(a.gds_dir).resolve(), Path(a.cdl_dir).resolve())
        netlist = synthesize(files, out)
        try:
            report["pnr_seconds"] = round(place_and_route(files, netlist, out), 1)
        finally:
            report.update(flow_figures(out / "openroad.log"))
        # a second opinion on the route: the router's log, besides flow.tcl's report count
        if report.get("router_last_iteration_violations", -1) != 0:
            raise BlockError("detailed route: the router's last iteration reports "
                             f"{report.get('router_last_iteration_violations', 'no count')} violations")

        progress("merge GDS")
        final = out / "final.gds"
        cmd = [sys.executable, "-m", "block.merge_gds", "--def", str(out / f"{TOP}.def"),
               "--lef", str(files["tech_lef"]), "--lef", str(files["kit_lef"]),
               "--lef", str(files["coral_lef"]), "--gds", str(files["kit_gds"])]
        for c in coral_masters():
            cmd += ["--gds", str(files[f"gds:{c}"])]
        cmd += ["--map", str(files["layer_map"]), "--top", TOP, "--out", str(final)]
        run(cmd, out / "merge_gds.log", dict(os.environ, PYTHONPATH=str(REPO)), "merge_gds")
        progress(f"wrote {final}")
        if not a.no_signoff:
            failures += signoff(files, final, out, report)
    except (BlockError, kit.NoKit) as err:
        failures.append(str(err))
    report["seconds"] = round(time.time() - t_start, 1)
    report["failures"] = failures
    report["passed"] = not failures
    (out / "block_report.json").write_text(json.dumps(report, indent=2) + "\n")
    for f in failures:
        progress(f"FAIL: {f}")
    verdict = "FAIL" if failures else ("PASS (sign-off skipped)" if a.no_signoff else "PASS")
    progress(f"{verdict} in {report['seconds']:.0f} s; report {out / 'block_report.json'}")
    return 0 if not failures else 1


def signoff(files, final: Path, out: Path, report: dict) -> list:
    """Kit DRC, our NW.b1 check and kit LVS on final.gds; returns the failures."""
    from coral.signoff import drc, lvs, nwb1
    failures = []
    progress("DRC (kit run_drc.py --no_density)")
    d = drc.run_drc(final, out / "drc", TOP)
    print(d.summary(), flush=True)
    report["drc_violations"] = d.total
    report["drc_per_rule"] = dict(d.per_rule)
    if not d.clean:
        failures.append(f"DRC: {d.total} violations")

    progress("NW.b1 (coral.signoff.nwb1)")
    n = nwb1.check_gds(final, TOP)
    print(n.summary(), flush=True)
    report["nwb1_violations"] = len(n.violations)
    if not n.clean:
        failures.append(f"NW.b1: {len(n.violations)} violations")

    progress("LVS (kit run_lvs.py --run_mode=deep)")
    cdl = lvs_netlist(files, out)
    from block.merge_gds import flatten_cells
    lvs_gds = out / "final_lvs.gds"
    flat = flatten_cells(final, lvs_gds, TOP)
    progress(f"LVS layout {lvs_gds.name}: final.gds with {', '.join(flat)} flattened "
             "(tapless cells join their wells and rails only through neighbours)")
    v = lvs.run_lvs(lvs_gds, cdl, out / "lvs", TOP)
    print(v.summary(), flush=True)
    report["lvs"] = "match" if v.passed else "FAIL"
    report["lvs_pins"] = sorted(v.layout_pins)
    if not v.passed:
        bad = lvs_circuit_misses(out / "lvs")
        report["lvs_circuits_not_matching"] = bad
        failures.append("LVS: " + v.summary() + (f"; circuits not matching: {bad}" if bad else ""))
    return failures


def lvs_circuit_misses(run_dir: Path) -> dict:
    """Circuit -> status for every layout/schematic circuit pair that did not match (from the
    kit LVS database): tells a cell's own mismatch from a block-level one."""
    import klayout.db as kdb
    misses = {}
    for path in sorted(run_dir.glob("*.lvsdb")):
        lvsdb = kdb.LayoutVsSchematic()
        lvsdb.read(str(path))
        for pair in lvsdb.xref().each_circuit_pair():
            status = str(pair.status())
            if "Match" not in status or "NoMatch" in status:
                a, b = pair.first(), pair.second()
                misses[(a or b).name] = status
    return misses


if __name__ == "__main__":
    sys.exit(main())
