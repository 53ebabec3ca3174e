#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_signoff.sh  Whole sign-off run with the open list printed
# ----------------------------------------------------------------------------
set -u
cores=${1:-2}
log=build/signoff-run.log
mkdir -p build

start=$(date +%s)
signoff run signoff/gauq.toml -j "$cores" 2>&1 | tee "$log"
status=${PIPESTATUS[0]}
echo "signoff run took $(( $(date +%s) - start )) s on $cores cores"

echo "== signoff/pending =="
cat signoff/pending

# SIGNOFF OPEN exits 0 and is accepted while rows stand on the pending list.
verdict=$(tail -n 1 "$log")
case "$verdict" in
  "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
  *) echo "verdict: $verdict"; exit 1 ;;
esac
exit "$status"
