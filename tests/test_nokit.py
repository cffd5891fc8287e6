"""A machine without the kit: the tests say 'nokit' and fail (never skip)."""
import os
import subprocess
import sys

from coral import cells
from conftest import ROOT


def test_missing_kit_fails_with_nokit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "no-kit-here"))
    proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:xdist", "-p", "no:cacheprovider",
                           "tests/test_cells.py::test_template"], cwd=ROOT, env=env, capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    assert proc.returncode != 0, out
    assert "nokit" in out, out
    assert "skipped" not in out, out


def test_cli_without_kit_names_it(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "no-kit-here"))
    proc = subprocess.run([sys.executable, "-m", "coral.signoff.drc", cells.names()[0], "--run-dir", str(tmp_path)],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    assert proc.returncode != 0
    assert "nokit" in proc.stdout + proc.stderr
