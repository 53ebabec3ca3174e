#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_model.sh  Model bench: block runs, model and transistors
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
code=${SIGNOFF_CODE:?SIGNOFF_CODE is not set}
code=${code%.*}
temp=${SIGNOFF_TEMP:?SIGNOFF_TEMP is not set}
python=${PYTHON:-python3}

# The kit's device models are OSDI modules, loaded from the run folder
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
printf "osdi '%s'\n" "$models/psp103.osdi" "$models/psp103_nqs.osdi" "$models/r3_cmc.osdi" \
  > "$work/.spiceinit"

# Title line, the corner's header and netlists, the named files, then the
# deck's own lines with project paths made absolute
compose() {
  local deck=$1 out=$2
  shift 2
  {
    head -n 1 "$deck"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    for extra in "$@"; do
      case "$extra" in
        /*) echo ".include $extra" ;;
        *)  echo ".include $root/$extra" ;;
      esac
    done
    tail -n +2 "$deck" \
      | sed -e "s|^\.include cells/|.include $root/cells/|" \
            -e "s|^\.include benches/|.include $root/benches/|" \
            -e "/^\.param code /d"
  } > "$work/$out"
}

run_spice() {
  local deck=$1 log=${1%.sp}.log
  if ! (cd "$work" && ngspice -b "$deck" > "$log" 2>&1); then
    echo "run_model.sh: ngspice failed on $deck, see $work/$log" >&2
    exit 1
  fi
  # A settling check of the transistor run may find too few rises of I and
  # go on to the next one, so its measures are allowed to fail.
  if grep -iE '^error|timestep too small|simulation\(s\) aborted' "$work/$log" \
      | grep -qvE '^Error: measure +(ra1|rb1|ra2|rb2) '; then
    echo "run_model.sh: $deck stopped with an error, see $work/$log" >&2
    exit 1
  fi
}

# ---- Block runs --------------------------------------------------------------
compose benches/model/blocks.sp blocks.sp benches/bias_harness.inc
run_spice blocks.sp

compose benches/model/squarer_delay.sp squarer_delay.sp benches/bias_harness.inc
run_spice squarer_delay.sp

# ---- Model, calibrated twice -----------------------------------------------------
# First on a sine, then on the waveforms of the model's own loop, where the
# pair tables keep their first spans
model() {
  compose benches/model/sections_tran.sp sections_tran.sp benches/bias_harness.inc "$work/drive.param"
  run_spice sections_tran.sp
  "$python" model/derive_params.py model --dir "$work" --code "$code" "$@" > "$work/params.log"
  iverilog -g2012 -o "$work/model.vvp" -Pmodel_tb.CODE="$code" $(cat "$work/model_params.args") \
    benches/model/model_tb.sv model/gauq_model.sv
  (cd "$work" && vvp -n model.vvp > model.log)
}

"$python" model/derive_params.py drive --dir "$work" --temp "$temp"
model
for file in drive.param sections_tran.dat params.log model.log; do
  mv "$work/$file" "$work/first_$file"
done
cp "$work/first_model.log" "$work/model.log"

"$python" model/derive_params.py redrive --dir "$work"
model --spans-from "$work/first_params.log"
cat "$work/model.log"

# ---- Transistors ---------------------------------------------------------------
# The macro kicked to the model's amplitude and run until its envelope
# settles, measured as the osc bench measures
amplitude=$(sed -n 's/^model_amp_i_mv = //p' "$work/model.log")
echo ".param kick_v = $(echo "$amplitude" | awk '{ print $1 / 1000 }')" > "$work/kick.param"
compose benches/model/osc_settled.sp osc_settled.sp "$work/kick.param"
run_spice osc_settled.sp
if ! grep -q '^settled = 1' "$work/osc_settled.log"; then
  echo "run_model.sh: the transistor run's envelope did not settle, see $work/osc_settled.log" >&2
  exit 1
fi
"$python" benches/measure/phases.py osc "$work/osc.dat" > "$work/osc_figures.log"

# ---- Agreement -------------------------------------------------------------------
"$python" model/compare.py --dir "$work"
