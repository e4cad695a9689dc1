#!/bin/sh
# Yosys generic synthesis of pumdq_logic: fails on any latch, prints the cell count
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/rtl/synth}
mkdir -p "$out"

# SYNTHESIS hides the simulation-only FIFO overflow check
yosys -l "$out/yosys.log" -q -p "
    read_slang -DSYNTHESIS --top pumdq_logic $root/rtl/pumdq_logic.sv $root/rtl/pumdq_regs.sv \
        $root/rtl/pumdq_seq.sv $root/rtl/pumdq_prbs.sv $root/rtl/pumdq_gear.sv
    hierarchy -top pumdq_logic
    proc
    select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr
    flatten
    opt
    synth -top pumdq_logic
    select -assert-none t:\$_DLATCH* t:\$_DLATCHSR* t:\$_SR_*
    tee -o $out/stat.txt stat
" > /dev/null || { echo "synthesis failed or inferred a latch, see $out/yosys.log" >&2; exit 1; }

cells=$(sed -n 's/^ *\([0-9][0-9]*\) cells$/\1/p' "$out/stat.txt" | tail -n 1)
[ -n "$cells" ] || { echo "no cell count in $out/stat.txt" >&2; exit 1; }
echo "logic_cells = $cells"
echo "logic_latches = 0"
