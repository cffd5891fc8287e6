"""Shared fixtures: the kit (a machine without it fails with 'nokit'), built cells, and one
run folder per xdist worker so concurrent DRC/LVS/ngspice runs never share files."""
import os
from pathlib import Path

import pytest

from coral import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


def pytest_configure(config):
    config.addinivalue_line("markers", "slow_flow: runs the OpenROAD block")


@pytest.fixture(scope="session")
def pdk():
    """The kit root; a missing kit is a failure ('nokit'), never a skip."""
    try:
        return kit.pdk_root()
    except kit.NoKit as err:
        pytest.fail(str(err), pytrace=False)


@pytest.fixture(scope="session")
def worker_dir():
    """This worker's own run folder under build/run/<worker>."""
    worker = os.environ.get("PYTEST_XDIST_WORKER", "main")
    path = ROOT / "build" / "run" / worker
    path.mkdir(parents=True, exist_ok=True)
    return path


@pytest.fixture
def run_dir(worker_dir, request):
    """A fresh folder for one test inside this worker's run folder."""
    name = request.node.name.replace("[", "_").replace("]", "").replace("/", "_")
    path = worker_dir / name
    if path.exists():
        import shutil
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


@pytest.fixture(scope="session")
def gds_dir(pdk):
    """Cells built from source by `make cells` (build/gds); rebuilt here if missing."""
    from coral import cells
    from coral.build import build_cell
    out = ROOT / "build" / "gds"
    for name in cells.names():
        if not (out / f"{name}.gds").exists():
            build_cell(name, out)
    return out
