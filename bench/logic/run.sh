#!/usr/bin/env bash
# Logic bench

set -euo pipefail

root=$(pwd)
out="${SIGNOFF_DIR:-build/logic/manual}"
mkdir -p "$out"

# Compile the logic, the model and the bench
echo "compiling the logic bench into $out"
iverilog -g2012 -Wall -s logic_bench -o "$out/logic_bench.vvp" \
    rtl/sar.sv model/analog_model.sv bench/logic/reset_check.sv bench/logic/logic_bench.sv

# Run in the run folder
cd "$out"
vvp -n logic_bench.vvp \
    +model_params="$root/tests/cases/model_designed.params" \
    +noisy_params="$root/tests/cases/model_noisy.params" \
    +seed=1 | tee vvp.log

# Fail a run that ended without its figure
# vvp returns 0 after a $finish, so the last line is checked as well.
last=$(grep -v '\$finish called' vvp.log | tail -n 1)
if ! [[ "$last" =~ ^failures\ =\ [0-9]+$ ]]; then
    echo "logic bench ended without its failure count" >&2
    exit 1
fi
