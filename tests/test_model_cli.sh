#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_model_cli.sh   reif_model command-line checks
# ----------------------------------------------------------------------------
set -u
model=${1:?usage: test_model_cli.sh REIF_MODEL CASES}
cases=${2:?usage: test_model_cli.sh REIF_MODEL CASES}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

fail() {
    echo "FAIL $1"
    failures=$((failures + 1))
}

# must fail with a message
refuses() {
    local what=$1
    shift
    if "$@" >"$work/out" 2>"$work/err"; then
        fail "$what: exit 0"
    elif ! grep -q "reif_model" "$work/err"; then
        fail "$what: no message"
    fi
}

refuses "missing table"   "$model" startup "$cases/model_no_such_table.txt"
refuses "short row"       "$model" startup "$cases/model_short_row.txt"
refuses "garbled number"  "$model" startup "$cases/model_garbled.txt"
refuses "ratio 13"        "$model" startup "$cases/model_tt_hand.txt" --ratio 13
refuses "figures from one temperature" "$model" figures "$cases/model_flat_ring.txt"
refuses "figures without bank rows" "$model" figures "$cases/model_tt_hand.txt"
grep -q "no bank table" "$work/err" || fail "figures without bank rows: message names the bank table"
refuses "unknown option"  "$model" startup "$cases/model_tt_hand.txt" --speed 2
refuses "step without vctrl" "$model" step "$cases/model_tt_hand.txt" --ratio 12 --coarse 1 --band 2 \
    --icp-sel 5 --step-s 1e-9 --step-at-s 1e-6 --stop-s 2e-6 --trace "$work/trace.txt"
refuses "garbled vctrl"   "$model" step "$cases/model_tt_hand.txt" --ratio 12 --coarse 1 --band 2 \
    --icp-sel 5 --vctrl 0.9x --step-s 1e-9 --step-at-s 1e-6 --stop-s 2e-6 --trace "$work/trace.txt"

# start-up prints every preset
if "$model" startup "$cases/model_tt_hand.txt" --ratio 12 >"$work/startup" 2>&1; then
    for name in preset_coarse preset_band preset_icp_sel preset_vctrl_v lock_time_us; do
        grep -Eq "^$name = [0-9.]+$" "$work/startup" || fail "startup prints $name"
    done
else
    fail "startup on the hand table"
fi

# a step trace has a header and one line a reference cycle
if "$model" step "$cases/model_tt_hand.txt" --ratio 12 --coarse 1 --band 2 --icp-sel 5 --vctrl 0.884 \
    --step-s 1e-9 --step-at-s 1.93e-6 --stop-s 3.93e-6 --trace "$work/trace.txt" >"$work/step" 2>&1; then
    [ "$(head -1 "$work/trace.txt")" = "time_s phase_error_s" ] || fail "trace header"
    lines=$(($(wc -l <"$work/trace.txt") - 1))
    [ "$lines" -ge 195 ] && [ "$lines" -le 197 ] || fail "trace has $lines cycles, 196 expected"
    # the cycle after the step is about 1 ns earlier than the one before
    awk 'NR > 1 && $1 > 1.90e-6 && $1 < 1.95e-6 { print $2 }' "$work/trace.txt" >"$work/around"
    awk 'NR == 1 { a = $1 } NR == 2 { d = $1 - a } END { exit !(NR == 2 && d < -0.9e-9 && d > -1.1e-9) }' \
        "$work/around" || fail "step of 1 ns seen as -1 ns of phase error"
else
    fail "step on the hand table"
fi

echo "test_model_cli: $failures failures"
[ "$failures" -eq 0 ]
