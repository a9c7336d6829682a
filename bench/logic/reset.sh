#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# reset.sh   Icarus reset test of reif_ctrl
# ----------------------------------------------------------------------------
# usage: bench/logic/reset.sh [RTL] [WORKDIR]
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
rtl=${1:-$here/../../rtl/reif_ctrl.sv}
work=${2:-$(mktemp -d)}

command -v iverilog >/dev/null || { echo "reset test: iverilog not found" >&2; exit 1; }
[ -f "$rtl" ] || { echo "reset test: no $rtl" >&2; exit 1; }

mkdir -p "$work"
iverilog -g2012 -o "$work/reset.vvp" "$here/reset_tb.sv" "$rtl"
vvp -n "$work/reset.vvp" > "$work/reset.log" 2>&1 || { cat "$work/reset.log" >&2; exit 1; }

line=$(grep -E '^unknown_outputs = [0-9]+$' "$work/reset.log" || true)
[ -n "$line" ] || { echo "reset test: no result" >&2; cat "$work/reset.log" >&2; exit 1; }
echo "$line"
