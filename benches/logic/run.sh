#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/../.."
out=build/logic-bench
mkdir -p "$out"

sources=(
    model/lesgain_noise.sv model/lesgain_pins_model.sv model/lesgain_driver_model.sv
    model/lesgain_array_model.sv model/lesgain_comparator_model.sv model/lesgain_model.sv
    rtl/lesgain_logic.sv
)

# compile from source, run, and insist on the figures
run_bench() {
    local top=$1
    shift
    iverilog -g2012 -Wall -Wno-timescale -Wno-sensitivity-entire-array \
        -s "$top" -o "$out/$top.vvp" "${sources[@]}" "benches/logic/$top.sv"
    vvp -n "$out/$top.vvp" | tee "$out/$top.log"
    for figure in "$@"; do
        if ! grep -Eq "^$figure = [0-9]+$" "$out/$top.log"; then
            echo "$top printed no $figure" >&2
            exit 1
        fi
    done
}

run_bench lesgain_logic_tb checks failures
run_bench lesgain_reset_tb unknown_outputs
