#!/usr/bin/env bash
# Run every sign-off step as tests (nproc workers, one run folder each), then print the
# per-cell figures and the unmet list.  Exit status: pytest's.
set -uo pipefail
cd "$(dirname "$0")/.."
workers=$(nproc)
export TMPDIR=${TMPDIR:-/tmp}        # Yosys' abc hangs on long TMPDIR paths
echo "[test] pytest with $workers workers"
# the routed block is the longest test: list it first so a worker starts it at once
.venv/bin/python -m pytest -n "$workers" --dist worksteal -p no:cacheprovider -ra \
    tests/test_block.py tests
rc=$?
echo
.venv/bin/python -m coral.report
echo
echo "== UNMET.md =="
cat UNMET.md
exit $rc
