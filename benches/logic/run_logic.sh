#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_logic.sh  Test-mode logic benches in Icarus
# ----------------------------------------------------------------------------

set -u

root=$(pwd)
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)

sources=("$root/rtl/gauq_test.sv" "$root/model/gauq_model.sv")
status=0

fail() {
  echo "error: $*"
  status=1
}

# ---- Tools and sources ------------------------------------------------------

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "error: $tool not found"; exit 1; }
done
for file in "${sources[@]}" "$root"/benches/logic/gauq_test_tb.sv \
            "$root"/benches/logic/gauq_test_reset_tb.sv; do
  [ -f "$file" ] || { echo "error: $file missing"; exit 1; }
done

# ---- Benches ----------------------------------------------------------------

# A figure is kept only from a bench that compiled, ran to its own end and
# printed the figure exactly once as a whole number.
run_bench() {
  local top=$1 figure=$2 log="$work/$1.log" code lines value
  rm -f "$work/$top.vvp" "$log" "$work/$top.compile.log"

  if ! iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" \
      -I "$root/model" -y "$root/model" -Y .sv \
      "$root/benches/logic/$top.sv" "${sources[@]}" >"$work/$top.compile.log" 2>&1; then
    cat "$work/$top.compile.log"
    fail "$top does not compile"
    return
  fi

  # Each bench stops itself on a limit of simulated time
  vvp -N "$work/$top.vvp" >"$log" 2>&1
  code=$?
  grep -E '^(PASS|FAIL|known miss:|watchdog:)' "$log"

  if [ "$code" -ne 0 ]; then
    fail "$top: vvp exited with $code (log in $log)"
    return
  fi
  if grep -q '^watchdog:' "$log"; then
    fail "$top: stopped by its watchdog"
    return
  fi
  lines=$(grep -cE "^$figure = " "$log")
  value=$(sed -nE "s/^$figure = ([0-9]+)\$/\1/p" "$log")
  if [ "$lines" -ne 1 ] || [ -z "$value" ]; then
    fail "$top: no single readable '$figure' line in $log"
    return
  fi
  figures+=("$figure = $value")
}

figures=()
run_bench gauq_test_tb failures
run_bench gauq_test_reset_tb reset_unknowns

for line in "${figures[@]}"; do
  echo "$line"
done
exit $status
