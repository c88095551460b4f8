#!/usr/bin/env bash
set -uo pipefail

out=${SIGNOFF_DIR:-build/encoder}
mkdir -p "$out"
status=0

# each bench runs even if the other failed, and any failure fails the command
run() {
    local top=$1 figure=$2
    shift 2
    if ! iverilog -g2012 -Wall -o "$out/$top.vvp" -s "$top" "$@" > "$out/$top.compile.log" 2>&1; then
        cat "$out/$top.compile.log"
        echo "$top: compile failed"
        status=1
    elif ! vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1; then
        cat "$out/$top.log"
        echo "$top: run failed"
        status=1
    elif ! grep -E "^$figure = [0-9]+$" "$out/$top.log"; then
        cat "$out/$top.log"
        echo "$top: no $figure line"
        status=1
    fi
}

run encoder_tb failures rtl/tcam_encoder.sv model/tcam_model.sv benches/encoder_tb.sv
run encoder_reset_tb reset_unknowns rtl/tcam_encoder.sv benches/encoder_reset_tb.sv
exit "$status"
