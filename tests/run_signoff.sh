#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_signoff.sh  Whole sign-off run of every configuration
# ----------------------------------------------------------------------------
set -u
cores=${1:-2}
mkdir -p build

# Every configuration in signoff/, the locked limit files aside
status=0
for config in signoff/*.toml; do
  case "$config" in *.limits.toml) continue ;; esac
  name=$(basename "$config" .toml)
  start=$(date +%s)
  signoff run "$config" -j "$cores" 2>&1 | tee "build/signoff-$name.log"
  result=${PIPESTATUS[0]}
  echo "signoff run $config took $(( $(date +%s) - start )) s on $cores cores, exit $result"
  # signoff exits 1 on SIGNOFF FAIL and 2 on SIGNOFF ERROR, and 0 on PASS or OPEN.
  if [ "$result" -gt "$status" ]; then
    status=$result
  fi
done

echo "== signoff/pending =="
cat signoff/pending

exit "$status"
