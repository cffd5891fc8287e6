"""Shared fixtures: the kit (a machine without it fails with 'nokit'), built cells, and one
run folder per xdist worker so concurrent DRC/LVS/ngspice runs never share files.

Stages (scripts/test.sh): CORAL_STAGE=central runs every test that names no cell and every
test of a central cell (the cell table's `central` flag: the mission's central set); then
CORAL_STAGE=further runs the tests of the other cells, only once the central stage passed.
A test of all the cells of a stage at once has a `stage` parameter instead.
Without CORAL_STAGE everything runs.  A test "of a cell" has a `cell` parameter."""
import os
from pathlib import Path

import pytest

from coral import kit

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"


STAGES = ("central", "further")


def _stage():
    stage = os.environ.get("CORAL_STAGE", "")
    if stage and stage not in STAGES:
        raise pytest.UsageError(f"CORAL_STAGE={stage!r}: one of {', '.join(STAGES)} (or unset: every test)")
    return stage


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """Record the test's core-seconds (setup, call, teardown; its programs included) for the
    cost summary (coral.cost): CORAL_COST_DIR or build/report/cost, one file per worker.  A
    pytest that a test runs (e.g. collecting the tests) records nothing: its cost is the test's."""
    from coral import cost
    if os.environ.get("CORAL_COST_IN_TEST"):
        yield
        return
    meter = cost.Meter()
    os.environ["CORAL_COST_IN_TEST"] = item.nodeid
    try:
        yield
    finally:
        del os.environ["CORAL_COST_IN_TEST"]
    core_s, wall_s = meter.read()
    callspec = getattr(item, "callspec", None)
    cost.record(item.nodeid, callspec.params if callspec else {}, core_s, wall_s)


def pytest_configure(config):
    config.addinivalue_line("markers", "slow_flow: runs the OpenROAD block")
    _stage()


def pytest_collection_modifyitems(config, items):
    stage = _stage()
    if not stage:
        return
    from coral import cells
    central = set(cells.central())
    keep, drop = [], []
    for item in items:
        callspec = getattr(item, "callspec", None)
        params = callspec.params if callspec else {}
        cell = params.get("cell")
        if "stage" in params:                  # a test of all the cells of one stage
            wanted = params["stage"] == stage
        else:
            wanted = (cell is None or cell in central) if stage == "central" else (cell is not None and cell not in central)
        (keep if wanted else drop).append(item)
    if drop:
        config.hook.pytest_deselected(items=drop)
    items[:] = keep


@pytest.fixture(scope="session")
def stage_cells():
    """The cells signed off so far: the central set in the central stage, else every cell."""
    from coral import cells
    return cells.central() if _stage() == "central" else cells.names()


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


@pytest.fixture(scope="session")
def library_gds(gds_dir):
    """The library GDS (build/coral_sg13g2.gds) of the cells in gds_dir; rebuilt if missing."""
    from coral import cells
    from coral.build import LIBRARY_GDS, build_library
    path = ROOT / LIBRARY_GDS
    if not path.exists():
        build_library([gds_dir / f"{n}.gds" for n in cells.names()], path)
    return path
