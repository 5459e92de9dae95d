#!/usr/bin/env bash
# Real-number model on the corner's block runs

set -euo pipefail

mode=${1:?usage: run.sh model|agreement}
root=$(pwd)
cd "${SIGNOFF_DIR:?run by signoff, which sets SIGNOFF_DIR}"

# Copy a block bench onto the netlists under test
# The block decks include the schematics from ip/, which the header and the
# netlist of this run replace, so their include lines are dropped.
block_deck() {
    local source=$1 target=$2 header=${3:-$SIGNOFF_HEADER}
    {
        echo "$(head -n 1 "$root/$source") (model parameters)"
        echo ".include $header"
        echo ".include $SIGNOFF_NETLIST"
        sed '1d; /^\.include /d' "$root/$source"
    } > "$target"
}

# Insert control lines before a deck's .endc
append_control() {
    local target=$1 lines=$2
    printf '%s\n' "$lines" > append.txt
    awk '/^\.endc/ && !done {while ((getline line < "append.txt") > 0) print line; done = 1} {print}' \
        "$target" > "$target.tmp"
    mv "$target.tmp" "$target"
    grep -q '^\.endc' "$target" || { echo "model: $target has no .endc" >&2; exit 1; }
}

# Run one deck and refuse errors and failed measures
run_deck() {
    local deck=$1 log=${1%.sp}.log
    echo "model: running $deck"
    if ! ngspice -b "$deck" > "$log" 2>&1; then
        tail -n 20 "$log"
        echo "model: $deck failed" >&2
        exit 1
    fi
    if grep -qE "^Error|meas.* failed|no balance|stopped after" "$log"; then
        grep -E "^Error|meas.* failed|no balance|stopped after" "$log" >&2
        echo "model: $deck gave an error" >&2
        exit 1
    fi
}

# Ladder transfer with its summing node
block_deck bench/linearity.sp linearity.sp
run_deck linearity.sp
[ -s transfer.txt ] || { echo "model: linearity wrote no transfer" >&2; exit 1; }

if [ "$mode" = agreement ]; then
    echo "model: agreement of the model's ladder with the transistor sweep"
    tclsh "$root/model/parameters.tcl" weights transfer.txt > weights.params
    iverilog -g2012 -Wall -s ladder_dump -o ladder_dump.vvp \
        "$root/model/analog_model.sv" "$root/bench/model/ladder_dump.sv"
    vvp -n ladder_dump.vvp +model_params=weights.params +seed=1 +out=model_transfer.txt > ladder_dump.log
    tclsh "$root/model/agreement.tcl" transfer.txt model_transfer.txt
    exit 0
fi
[ "$mode" = model ] || { echo "usage: run.sh model|agreement" >&2; exit 2; }

# Comparator input noise, and the balance of the whole input at code 0
block_deck bench/comparator_noise.sp comparator_noise.sp
append_control comparator_noise.sp '
* Find the held input that balances the comparator at code 0
foreach bit 9 8 7 6 5 4 3 2 1 0
  alter vsel$bit dc = 0
end
dc vhalf 0 0.12 0.0002
meas dc half_balance when v(preamp_difference)=0
echo balance_half_v = $&half_balance'
run_deck comparator_noise.sp

# Settling of each trial in the converter timing
block_deck bench/summing_settle.sp summing_settle.sp
append_control summing_settle.sp '
echo settled_total_a = $&itotal_settled
echo trial_bit9_a = $&iout_bit9
echo trial_bit8_a = $&iout_bit8
echo trial_bit7_a = $&iout_bit7
echo trial_bit6_a = $&iout_bit6
echo trial_bit5_a = $&iout_bit5
echo trial_bit4_a = $&iout_bit4'
run_deck summing_settle.sp

# V-I converter gain
block_deck bench/vi_dc.sp vi_dc.sp
run_deck vi_dc.sp

# Comparator threshold, nominal and with a fixed-seed mismatch draw
block_deck bench/model/comparator_offset.sp comparator_nominal.sp
run_deck comparator_nominal.sp
sed -E 's/(cornerMOSlv\.lib mos_[a-z]+)$/\1_mismatch/; s/^\.option seed=[0-9]+/.option seed=1/' \
    "$SIGNOFF_HEADER" > header_mismatch.spice
grep -q '_mismatch$' header_mismatch.spice || { echo "model: no mismatch library in the header" >&2; exit 1; }
grep -q '^\.option seed=1' header_mismatch.spice || { echo "model: no seed option in the header" >&2; exit 1; }
block_deck bench/model/comparator_offset.sp comparator_mismatch.sp header_mismatch.spice
run_deck comparator_mismatch.sp

# Hold and sharing capacitors, as the track-and-hold draws them
tclsh "$root/model/parameters.tcl" capacitors "$SIGNOFF_NETLIST" "$SIGNOFF_HEADER" > capacitors.sp
run_deck capacitors.sp

# Parameters of the model
tclsh "$root/model/parameters.tcl" model transfer.txt comparator_noise.log summing_settle.log \
    vi_dc.log comparator_nominal.log comparator_mismatch.log capacitors.log "${SIGNOFF_TEMP:-27}" \
    > model.params
echo "model: parameters"
cat model.params

# Convert a coherent sine on the model
iverilog -g2012 -Wall -s sine_bench -o sine_bench.vvp \
    "$root/rtl/sar.sv" "$root/model/analog_model.sv" "$root/bench/model/sine_bench.sv"
vvp -n sine_bench.vvp +model_params=model.params +seed=1 +out=record.txt | tee sine_bench.log
grep -q '^sine_bench: done' sine_bench.log || { echo "model: the sine bench did not finish" >&2; exit 1; }
tclsh "$root/meas/sndr.tcl" -count 4096 record.txt
