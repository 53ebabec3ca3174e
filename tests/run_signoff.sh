#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_signoff.sh  Whole sign-off run with the open list printed
# ----------------------------------------------------------------------------
set -u
cores=${1:-2}
mkdir -p build

start=$(date +%s)
signoff run signoff/gauq.toml -j "$cores" 2>&1 | tee build/signoff-run.log
status=${PIPESTATUS[0]}
echo "signoff run took $(( $(date +%s) - start )) s on $cores cores"

echo "== signoff/pending =="
cat signoff/pending

# signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR, and 0 on PASS or OPEN.
exit "$status"
