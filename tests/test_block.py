"""The sign-off block through OpenROAD-flow-scripts, as a user runs it: block/config.mk
includes flow/coral.mk; OpenROAD places every cell; the coral sign-off (flow/checks.tcl,
flow/sta.tcl, kit DRC and NW.b1, kit LVS) passes; the SDC the flow used is the spec's.
Faults planted on copies of the finished block (tests/cases/block_fault.tcl) must be caught
by flow/checks.tcl.  The tap-reach gate has cases just inside and just past LU.a."""
import json
import os
import re
import subprocess
import sys

import pytest

from block import run as block_run, spec
from coral import cells, kit, tech
from conftest import CASES, ROOT

PLATFORM_DIR = "platforms/ihp-sg13g2"
FAULTS = {
    # fault -> (check that must report it, text its error must contain)
    "vddh_strap_removed": ("power_pins", "VDDH"),
    "vddh_pin_on_vdd": ("power_pins", "pin VDDH on net VDD"),
    "kit_buffer_on_vddh": ("supply_domains", "fault_buf"),
}


def _checks(odb, report, route_drc):
    env = dict(os.environ, CORAL_ODB=str(odb), CORAL_ROUTE_DRC=str(route_drc), CORAL_REPORT=str(report),
               CORAL_CELLS_TCL=str(ROOT / "views" / f"{tech.LIB_NAME}_cells.tcl"))
    proc = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "checks.tcl")],
                          env=env, capture_output=True, text=True)
    assert report.is_file(), proc.stdout[-3000:] + proc.stderr[-2000:]
    return proc.returncode, json.loads(report.read_text())


def _unused(names, instances) -> list:
    """Cells of `names` that no instance of the block is a copy of."""
    return sorted(set(names) - {i["master"] for i in instances})


def test_every_cell_gate_names_the_one_cell_left_out():
    names = cells.names()
    every = [{"master": n} for n in names]
    assert _unused(names, every) == []
    assert _unused(names, every[1:]) == [names[0]]


def test_block_through_orfs(library_gds, run_dir):
    out = run_dir / "block"
    # share the cores with the other test workers
    env = dict(os.environ, CORAL_THREADS=str(max(1, kit.cores() // 2)))
    proc = subprocess.run([sys.executable, "-m", "block.run", "--out", str(out), "--gds", str(library_gds)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    report_path = out / "block_report.json"
    assert report_path.exists(), proc.stdout[-3000:] + proc.stderr[-3000:]
    r = json.loads(report_path.read_text())
    assert proc.returncode == 0 and r["passed"], json.dumps({k: v for k, v in r.items() if k != "coral_instances"}, indent=1)

    # the flow: routed clean, every grid connected, every check empty
    assert r["route_violations"] == 0
    assert r["check_power_grid"] == {"VDD": "connected", "VSS": "connected", "VDDH": "connected"}
    assert r["check_errors"] == {}
    # OpenROAD placed every coral cell: the logic ones by the placer, the taps by tapcell
    ups, iso, down = block_run.coral_cells()
    insts = r["coral_instances"]
    logic = [i for i in insts if i["kind"] != cells.TAP]
    taps = [i for i in insts if i["kind"] == cells.TAP]
    want = {c.name: 0 for c in ups}
    for i in range(block_run.bits()):
        want[ups[i % len(ups)].name] += 1
    want[iso.name] = want.get(iso.name, 0) + block_run.bits()
    want[down.name] = want.get(down.name, 0) + 1
    have = {}
    for i in logic:
        have[i["master"]] = have.get(i["master"], 0) + 1
    assert have == want
    # the brief's row block_every_cell (tests/proofs.yaml): every cell of the table is in the
    # routed block, the tap included
    unused = _unused(cells.names(), insts)
    assert not unused, f"cells of the table the routed block does not use: {unused}"
    assert all(n >= block_run.PER_SHIFTER for c, n in have.items() if cells.get(c).kind == cells.UP)
    assert all(i["status"] == "PLACED" and i["orient"] in ("R0", "MY") for i in logic), logic
    assert taps and all(i["source"] == "DIST" and i["name"].startswith("TAP_") for i in taps), taps
    # sign-off
    assert r["drc_violations"] == 0, r["drc_per_rule"]
    assert r["nwb1_violations"] == 0
    assert r["lvs"] == "match"
    assert {"clk", "rst_n", "en_hv", "iso_hv", "VDD", "VDDH", "VSS"} <= set(r["lvs_pins"])
    assert r["sta_errors"] == []
    for corner in ("typ", "slow"):
        path = r["shifter_isolation_port"][corner]
        masters = [p["master"] for p in path["points"]]
        assert cells.get(masters[1]).kind == cells.UP and iso.name in masters and masters[-1] == "port", masters
        assert path["slack_ns"] >= 0 and r["worst_slack_ns"][corner]["setup"] >= 0
    assert r["spec_mismatches"] == []

    # faults on copies of the finished block: flow/checks.tcl must catch each
    results = out / "results" / "ihp-sg13g2" / block_run.TOP / "base"
    route_drc = out / "reports" / "ihp-sg13g2" / block_run.TOP / "base" / "5_route_drc.rpt"
    misses = []
    for fault, (check, text) in FAULTS.items():
        odb = run_dir / f"fault_{fault}.odb"
        env = dict(os.environ, CORAL_FAULT=fault, CORAL_ODB_IN=str(results / "6_final.odb"), CORAL_ODB_OUT=str(odb),
                   CORAL_CELLS_TCL=str(ROOT / "views" / f"{tech.LIB_NAME}_cells.tcl"))
        plant = subprocess.run([kit.tool("openroad"), "-no_init", "-no_splash", "-exit", str(CASES / "block_fault.tcl")],
                               env=env, capture_output=True, text=True)
        assert odb.is_file(), f"{fault}: not planted\n{plant.stdout[-2000:]}{plant.stderr[-1000:]}"
        rc, data = _checks(odb, run_dir / f"fault_{fault}.json", route_drc)
        errors = data["errors"][check]
        if rc == 0 or data["passed"] or not any(text in e for e in errors):
            misses.append(f"{fault}: {check} errors {errors[:3]}, exit {rc}")
    assert misses == [], misses


def _tclsh(script):
    proc = subprocess.run([kit.tool("tclsh")], input=script, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return proc.stdout.splitlines()


# (cell x0 x1, nearest tap edge left / right, reach) -> passes; each just-inside case has its
# just-past twin one layout step (5 nm) farther
TAP_REACH = [
    ("right tap only", (15.0, 20.0, "", 35.0), (15.0, 20.0, "", 35.005)),
    ("left tap only", (10.0, 30.0, 10.0, ""), (10.0, 30.005, 10.0, "")),
    ("between two taps", (18.0, 22.0, 0.0, 40.0), (18.0, 22.0, 0.0, 40.01)),
    ("midpoint left of the cell", (22.0, 25.0, 0.0, 42.0), (22.0, 25.0, 0.0, 42.005)),
]


@pytest.mark.parametrize("case", TAP_REACH, ids=[c[0] for c in TAP_REACH])
def test_tap_reach_gate_at_its_limit(case):
    reach = tech.rule("LU.a")
    _, inside, past = case
    lines = _tclsh(f"source {ROOT / 'flow' / 'checks_lib.tcl'}\n"
                   + "".join(f"puts \"<[tap_reach_problem {' '.join(repr(v) if v != '' else '{}' for v in c)} {reach}]>\"\n"
                             for c in (inside, past)))
    assert lines[0] == "<>", f"just inside LU.a: {lines[0]}"
    assert "from the nearest tap" in lines[1], f"just past LU.a: {lines[1]}"


def test_tap_reach_without_a_tap_fails():
    lines = _tclsh(f"source {ROOT / 'flow' / 'checks_lib.tcl'}\nputs [tap_reach_problem 1.0 2.0 {{}} {{}} 20.0]\n")
    assert lines == ["no coral tap in its row"]


def test_coral_mk_sets_what_a_user_needs():
    """What ORFS sees once a design's config.mk includes flow/coral.mk."""
    home = block_run.flow_home()
    names = ["ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_TYP_LIBS", "ADDITIONAL_SLOW_LIBS",
             "ADDITIONAL_GDS", "ADDITIONAL_SITES", "PDN_TCL", "TAPCELL_TCL", "DONT_BUFFER_PORTS",
             "PRE_FLOORPLAN_TCL", "DONT_USE_CELLS", "PWR_NETS_VOLTAGES"]
    proc = subprocess.run(["make", "-s", "-C", str(home), f"DESIGN_CONFIG={ROOT / 'block' / 'config.mk'}",
                           "BLOCK_RTL=/dev/null"] + [f"print-{n}" for n in names], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    seen = dict(line.split(":", 1) for line in proc.stdout.splitlines() if ":" in line)
    seen = {k.strip(): v.split() for k, v in seen.items()}
    views = ROOT / "views"
    assert str(views / f"{tech.LIB_NAME}.lef") in seen["ADDITIONAL_LEFS"]
    assert any(f.endswith("_typ_1p20V_3p30V_27C.lib") for f in seen["ADDITIONAL_TYP_LIBS"])
    assert any(f.endswith("_slow_1p08V_3p00V_125C.lib") for f in seen["ADDITIONAL_SLOW_LIBS"])
    assert seen["ADDITIONAL_LIBS"] == seen["ADDITIONAL_TYP_LIBS"]
    assert seen["ADDITIONAL_GDS"] == [str(ROOT / "build" / f"{tech.LIB_NAME}.gds")]
    assert seen["ADDITIONAL_SITES"] == ["coral_dh_site"]
    assert seen["PDN_TCL"] == [str(ROOT / "flow" / "pdn.tcl")]
    assert seen["TAPCELL_TCL"] == [str(ROOT / "flow" / "tapcell.tcl")]
    assert seen["PRE_FLOORPLAN_TCL"] == [str(ROOT / "flow" / "protect.tcl")]
    assert seen["DONT_BUFFER_PORTS"] == ["1"]
    assert "coral_*" in seen["DONT_USE_CELLS"]
    assert seen["PWR_NETS_VOLTAGES"][-2:] == ["VDDH", "3.3"]


def test_no_coral_cell_placed_by_coordinates():
    """The block's flow is ORFS's own plus flow/: nothing there places an instance by hand."""
    scripts = [*sorted((ROOT / "flow").iterdir()), *sorted((ROOT / "block").iterdir())]
    hits = [f"{p.name}: {line.strip()}" for p in scripts if p.is_file() and p.suffix in (".tcl", ".mk", ".py", "")
            for line in p.read_text().splitlines() if re.search(r"\bplace_inst\b|setLocation|setPlacementStatus", line)]
    assert hits == []


def test_block_rtl_uses_every_central_kind():
    """The RTL the block runs: both up-shifters at least twice, the isolation cell on every
    output, the down-shifter on the enable."""
    text = block_run.rtl_text()
    ups, iso, down = block_run.coral_cells()
    for c in ups:
        assert len(re.findall(rf"^\s*{c.name}\b", text, re.M)) >= block_run.PER_SHIFTER
    assert len(re.findall(rf"^\s*{iso.name}\b", text, re.M)) == block_run.bits()
    assert re.search(rf"^\s*{down.name} \w+ \(\.{down.inp}\(en_hv\), \.{down.out}\(en\)\);", text, re.M)
    assert not re.search(r"@[A-Z]+@", text)


# The spec gate: an SDC written (like write_sdc) from the spec passes; one value 1.2 % off,
# a limit one step off, a flag swapped or a port left out fails, naming what.
PORTS = {"input": ["clk", "en"], "output": ["q_hv0", "q_hv1"]}


def _sdc(s, swap_derates=False, drop_input=None):
    clk = s["clocks"][0]
    lines = [f"current_design {s['design']}",
             f"create_clock -name {clk['name']} -period {clk['period']:.4f} [get_ports {{{clk['port']}}}]",
             f"set_clock_uncertainty -setup {clk['uncertainty_setup']:.4f} {clk['name']}",
             f"set_clock_uncertainty -hold {clk['uncertainty_hold']:.4f} {clk['name']}"]
    for p in PORTS["input"]:
        if p != clk["port"] and p != drop_input:
            lines.append(f"set_input_delay {s['inputs']['delay']:.4f} -clock [get_clocks {{{clk['name']}}}] "
                         f"-add_delay [get_ports {{{p}}}]")
            lines.append(f"set_input_transition {s['inputs']['transition']:.4f} [get_ports {{{p}}}]")
    for p in PORTS["output"]:
        lines.append(f"set_output_delay {s['outputs']['delay']:.4f} -clock [get_clocks {{{clk['name']}}}] "
                     f"-add_delay [get_ports {{{p}}}]")
        lines.append(f"set_load -pin_load {s['outputs']['load']:.4f} [get_ports {{{p}}}]")
    early, late = ("-late", "-early") if swap_derates else ("-early", "-late")
    lines += [f"set_timing_derate {early} {s['derates']['early']:.4f}",
              f"set_timing_derate {late} {s['derates']['late']:.4f}"]
    lines += [f"set_{k} {v:.4f} [current_design]" for k, v in s["limits"].items()]
    return "\n".join(lines) + "\n"


def _off(path, factor):
    def change(s):
        d = s
        for k in path[:-1]:
            d = d[k]
        d[path[-1]] = d[path[-1]] * factor if isinstance(factor, float) else d[path[-1]] + factor
    return change


SPEC_CASES = {
    "period": (_off(["clocks", 0, "period"], 1.012), "clock clk period"),
    "setup_uncertainty": (_off(["clocks", 0, "uncertainty_setup"], 1.012), "setup uncertainty"),
    "hold_uncertainty": (_off(["clocks", 0, "uncertainty_hold"], 0.988), "hold uncertainty"),
    "input_delay": (_off(["inputs", "delay"], 1.012), "input en delay"),
    "input_transition": (_off(["inputs", "transition"], 1.012), "input en transition"),
    "output_delay": (_off(["outputs", "delay"], 0.988), "output q_hv0 delay"),
    "load": (_off(["outputs", "load"], 1.012), "output q_hv1 load"),
    "late_derate": (_off(["derates", "late"], 1.012), "derate late"),
    "max_fanout": (_off(["limits", "max_fanout"], 1), "limit max_fanout"),
    "max_capacitance": (_off(["limits", "max_capacitance"], 1.012), "limit max_capacitance"),
}


def _compare(tmp_path, text):
    sdc, netlist = tmp_path / "6_final.sdc", tmp_path / "6_final.v"
    sdc.write_text(text)
    ports = ", ".join(PORTS["input"] + PORTS["output"])
    decls = "".join(f" {k} {p};\n" for k, ps in PORTS.items() for p in ps)
    netlist.write_text(f"module {spec.load_spec()['design']} ({ports});\n{decls}endmodule\n")
    return spec.compare(sdc, netlist, spec.load_spec())


def test_spec_gate_passes_the_spec_itself(tmp_path):
    assert _compare(tmp_path, _sdc(spec.load_spec())) == []


@pytest.mark.parametrize("case", list(SPEC_CASES))
def test_spec_gate_catches_one_value_off(case, tmp_path):
    import copy
    change, what = SPEC_CASES[case]
    s = copy.deepcopy(spec.load_spec())
    change(s)
    problems = _compare(tmp_path, _sdc(s))
    assert any(what in p for p in problems), problems


def test_spec_gate_catches_swapped_derates(tmp_path):
    problems = _compare(tmp_path, _sdc(spec.load_spec(), swap_derates=True))
    assert any("derate early" in p for p in problems) and any("derate late" in p for p in problems), problems


def test_spec_gate_catches_a_port_without_delay(tmp_path):
    problems = _compare(tmp_path, _sdc(spec.load_spec(), drop_input="en"))
    assert any(p.startswith("input en delay: missing") for p in problems), problems
