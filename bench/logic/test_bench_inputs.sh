#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_bench_inputs.sh   logic bench refuses missing and garbled inputs
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
bench=$root/build/logic/logic_bench
cases=$root/tests/cases
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
[ -x "$bench" ] || { echo "FAIL: $bench not built" >&2; exit 1; }

sed '0,/^ *27 /s/^\( *27 *[0-9]* *[0-9]* *[0-9.]*\) *[0-9.e+]*/\1 fast/' "$cases/tables_tt.txt" > "$work/garbled.txt"
grep -q ' fast ' "$work/garbled.txt" || { echo "FAIL: garbled table not made" >&2; exit 1; }

fails=0
expect_refusal() {
  local what=$1; shift
  if "$bench" "$@" > "$work/out.txt" 2>&1; then
    echo "FAIL: $what was accepted"; fails=$((fails + 1))
  elif grep -q '^failures = ' "$work/out.txt"; then
    echo "FAIL: $what gave a result"; fails=$((fails + 1))
  fi
}
others=(--top "$cases/logic_top.txt" --bottom "$cases/logic_bottom.txt"
        --bottom-near "$cases/logic_bottom_near.txt" --hot "$cases/logic_hot.txt" --slow "$cases/logic_slow.txt")

waits=(--preset-settle 50 --preset-cold 175)

expect_refusal "a garbled table" --corner "tt=$work/garbled.txt" "${others[@]}" --gain-k 290 "${waits[@]}"
expect_refusal "a missing table" --corner "tt=$work/none.txt" "${others[@]}" --gain-k 290 "${waits[@]}"
expect_refusal "no gain constant" --corner "tt=$cases/tables_tt.txt" "${others[@]}" "${waits[@]}"
expect_refusal "no preset waits" --corner "tt=$cases/tables_tt.txt" "${others[@]}" --gain-k 290
expect_refusal "no special tables" --corner "tt=$cases/tables_tt.txt" --gain-k 290 "${waits[@]}"

[ $fails -eq 0 ] || exit 1
echo "logic bench inputs: garbled, missing and incomplete inputs refused"
