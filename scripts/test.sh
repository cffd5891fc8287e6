#!/usr/bin/env bash
# Run every sign-off step as tests (nproc workers, one run folder each), then print the
# per-cell figures and the unmet list.  Exit status: pytest's.
set -uo pipefail
cd "$(dirname "$0")/.."
workers=$(nproc)
export TMPDIR=${TMPDIR:-/tmp}        # Yosys' abc hangs on long TMPDIR paths
echo "[test] pytest with $workers workers"
# each test's core-seconds (tests/conftest.py), summed per step at the end (coral.cost)
export CORAL_COST_DIR=${CORAL_COST_DIR:-build/report/cost}
rm -rf "$CORAL_COST_DIR"
# Stage 1: the central cells (cell table `central`) and every test that names no cell (the
# routed block among them); stage 2, the further cells, only once stage 1 passed.
# The routed block is the longest test: list it first so a worker starts it at once.
run_stage() {
  CORAL_STAGE=$1 .venv/bin/python -m pytest -n "$workers" --dist worksteal -p no:cacheprovider -ra --durations=15 \
      tests/test_block.py tests
}
echo "[test] stage 1: central cells ($(.venv/bin/python -m coral.cells --central | tr '\n' ' '))and the block"
run_stage central
rc=$?
further=$(.venv/bin/python -m coral.cells --further)
if [ $rc -ne 0 ]; then
  echo "[test] stage 1 failed: the further cells are not signed off"
elif [ -z "$further" ]; then
  echo "[test] stage 2: no further cells in the cell table"
else
  echo "[test] stage 2: further cells ($(echo $further | tr '\n' ' '))"
  run_stage further
  rc=$?
fi
echo
echo "== core-seconds of this run per step, and the projection for the brief =="
.venv/bin/python -m coral.cost || true
echo
.venv/bin/python -m coral.report
echo
echo "== UNMET.md =="
# the counts (tests/test_unmet.py is the gate that UNMET.md is up to date)
.venv/bin/python -m coral.unmet --check --counts || true
cat UNMET.md
exit $rc
