#!/usr/bin/env bash
# usage: rtl/tb/seqbench.sh FOLDER
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
out=${1:?usage: seqbench.sh FOLDER}
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

run() {
    local top=$1 figure=$2
    shift 2

    # the kit's models come in as libraries, as for build/seq/sequencer.vvp; their own
    # notes stay in the log
    rm -f "$out/$top.vvp"
    if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "$@" \
            -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" 2> "$out/$top.iverilog.log"; then
        grep -v -F "$cells/" "$out/$top.iverilog.log" || true
        echo "seqbench: $top did not compile"
        return 1
    fi
    grep -v -F "$cells/" "$out/$top.iverilog.log" || true

    if ! (cd "$out" && vvp -n "$top.vvp" > "$top.log" 2>&1); then
        cat "$out/$top.log"
        echo "seqbench: the simulation of $top stopped"
        return 1
    fi
    cat "$out/$top.log"
    if [ "$(grep -c -E "^$figure = [0-9]+$" "$out/$top.log")" != 1 ]; then
        echo "seqbench: $top printed no $figure"
        return 1
    fi
}

run seqbench failures "$root/rtl/tb/seqbench.sv" "$root/rtl/sequencer.sv" \
    "$root/model/trasink_model.sv"
run seqreset unknown_outputs "$root/rtl/tb/seqreset.sv" "$root/rtl/sequencer.sv"
