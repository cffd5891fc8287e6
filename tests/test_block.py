"""The routed block: a 4-bit counter of kit cells drives four up-shifters of the cell table
to 3.3 V ports, with the table's tap beside them, on hybrid rows.  Placed and routed by OpenROAD; the
merged GDS passes kit DRC, our NW.b1 check and kit LVS; every power pin sits on its net."""
import json
import os
import subprocess
import sys

from coral import kit
from conftest import ROOT


def test_block_routes_and_signs_off(gds_dir, run_dir):
    out = run_dir / "block"
    # share the cores with the other test workers
    env = dict(os.environ, CORAL_THREADS=str(max(1, kit.cores() // 2)))
    proc = subprocess.run([sys.executable, "-m", "block.run", "--out", str(out), "--gds-dir", str(gds_dir)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    report_path = out / "block_report.json"
    assert report_path.exists(), proc.stdout[-3000:] + proc.stderr[-3000:]
    report = json.loads(report_path.read_text())
    assert proc.returncode == 0 and report["passed"], json.dumps(report, indent=1)
    assert report["route_violations"] == 0
    assert report["power_pin_errors"] == 0
    assert report["check_power_grid"] == {"VDD": "connected", "VSS": "connected", "VDDH": "connected"}
    assert report["drc_violations"] == 0, report["drc_per_rule"]
    assert report["nwb1_violations"] == 0
    assert report["lvs"] == "match"
    assert {"clk", "rst_n", "q_hv0", "q_hv3", "VDDH"} <= set(report["lvs_pins"])
