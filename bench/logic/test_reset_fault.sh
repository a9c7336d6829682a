#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_reset_fault.sh   reset test passes clean, fails on its planted bug
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
patch_file=$root/tests/faults/logic_reset_missing.patch
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

command -v patch >/dev/null || { echo "FAIL: patch not found" >&2; exit 1; }

clean=$("$root/bench/logic/reset.sh" "$root/rtl/reif_ctrl.sv" "$work/clean")
[ "$clean" = "unknown_outputs = 0" ] || { echo "FAIL: clean reif_ctrl gave '$clean'" >&2; exit 1; }

mkdir -p "$work/copy/rtl"
cp "$root/rtl/reif_ctrl.sv" "$work/copy/rtl/"
patch -s -d "$work/copy" -p1 < "$patch_file" || { echo "FAIL: fault patch does not apply" >&2; exit 1; }
faulty=$("$root/bench/logic/reset.sh" "$work/copy/rtl/reif_ctrl.sv" "$work/faulty")
count=${faulty#unknown_outputs = }
[[ $count =~ ^[0-9]+$ ]] || { echo "FAIL: patched copy gave '$faulty'" >&2; exit 1; }
[ "$count" -gt 0 ] || { echo "FAIL: reset test missed the planted reset bug" >&2; exit 1; }

echo "reset test: clean 0, planted bug $count unknown outputs"
