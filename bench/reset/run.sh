#!/bin/sh
# Icarus reset test of pumdq_logic, after the PRBS known-answer check; prints unknown_outputs
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/rtl/reset}}
mkdir -p "$out"

fail() {
    echo "reset test: $1" >&2
    exit 1
}

iverilog -g2012 -o "$out/prbs.vvp" "$root/bench/reset/prbs_tb.sv" "$root/rtl/pumdq_prbs.sv" \
    || fail "PRBS bench does not build"
vvp -n "$out/prbs.vvp" > "$out/prbs.log" 2>&1 || { cat "$out/prbs.log" >&2; fail "PRBS bench did not run"; }
grep -qx 'prbs self-check passed' "$out/prbs.log" || { cat "$out/prbs.log" >&2; fail "PRBS known answers wrong"; }

iverilog -g2012 -o "$out/reset.vvp" "$root/bench/reset/reset_tb.sv" "$root"/rtl/*.sv \
    || fail "reset bench does not build"
vvp -n "$out/reset.vvp" > "$out/reset.log" 2>&1 || { cat "$out/reset.log" >&2; fail "reset bench did not run"; }
grep '^unknown output: ' "$out/reset.log" >&2 || true
figure=$(grep -E '^unknown_outputs = [0-9]+$' "$out/reset.log") || { cat "$out/reset.log" >&2; fail "no unknown_outputs line"; }
echo "$figure"
