#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_flow.sh  gauq_test through ORFS, slack and routing figures
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
base=$work/logs/ihp-sg13g2/gauq_test/base
results=$work/results/ihp-sg13g2/gauq_test/base

if [[ -z "${FLOW_HOME:-}" || ! -f "$FLOW_HOME/Makefile" ]]; then
  echo "run_flow: no ORFS Makefile under FLOW_HOME" >&2
  exit 1
fi

# ---- Environment ------------------------------------------------------------

# The machine is shared, so the flow gets two cores at most.
cores=$(nproc)
if (( cores > 2 )); then
  cores=2
fi

# Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb.
export TMPDIR=/tmp

# The flow's Python scripts would leave caches in the ORFS tree.
export PYTHONDONTWRITEBYTECODE=1

# ---- Flow -------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
log=${SIGNOFF_DIR:-$work}/flow.log
mkdir -p "$(dirname "$log")"

start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" finish) > "$log" 2>&1; then
  tail -n 30 "$log" >&2
  echo "run_flow: the flow failed, log in $log" >&2
  exit 1
fi
echo "run_flow: flow took $((SECONDS - start)) s with NUM_CORES=$cores, log in $log" >&2

# ---- Figures ----------------------------------------------------------------

# The final SDC must still carry the derate, or the slacks would lack it.
for sense in early late; do
  if ! grep -q "^set_timing_derate -$sense" "$results/6_final.sdc"; then
    echo "run_flow: no $sense derate in $results/6_final.sdc" >&2
    exit 1
  fi
done

python3 - "$base/6_report.json" "$base/5_2_route.json" "$base/5_2_route.log" <<'EOF'
import json
import math
import re
import sys

final_path, route_path, route_log = sys.argv[1:4]


def fail(message):
    sys.exit(f"run_flow: {message}")


def metric(path, key):
    try:
        with open(path) as handle:
            value = json.load(handle)[key]
    except (OSError, ValueError, KeyError) as error:
        fail(f"{key} not read from {path}: {error!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        fail(f"{key} in {path} is not a number: {value!r}")
    return value


# Worst slack over both corners, as the final report's STA gives it
setup = metric(final_path, "finish__timing__setup__ws")
hold = metric(final_path, "finish__timing__hold__ws")
for name, value in (("setup", setup), ("hold", hold)):
    if not math.isfinite(value) or abs(value) > 1e3:
        fail(f"{name} slack {value!r} is no path's slack")

# The router's last count, in its metrics and its log
violations = metric(route_path, "detailedroute__route__drc_errors")
try:
    with open(route_log) as handle:
        counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", handle.read())
except OSError as error:
    fail(f"{route_log} not read: {error!r}")
if not counts:
    fail(f"no violation count in {route_log}")
if int(counts[-1]) != violations or violations < 0:
    fail(f"route violations disagree: metric {violations}, log {counts[-1]}")

print(f"setup_slack_ns = {setup:.4f}")
print(f"hold_slack_ns = {hold:.4f}")
print(f"route_violations = {int(violations)}")
EOF
