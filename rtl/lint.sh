#!/bin/sh
# Verilator lint of rtl/ with pumdq_logic on top
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
verilator --lint-only -Wall --top-module pumdq_logic "$root"/rtl/*.sv
echo "lint_warnings = 0"
