#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_cli.sh   command-line tests of reif_measure
# ----------------------------------------------------------------------------
set -u
tool=${1:?usage: test_cli.sh REIF_MEASURE}
cases=$(cd "$(dirname "$0")/cases" && pwd)
passed=0
failed=0

check() {
  if [ "$2" = "$3" ]; then passed=$((passed + 1)); echo "pass $1"
  else failed=$((failed + 1)); echo "FAIL $1 (got '$2', expected '$3')"; fi
}

# bad input must fail
"$tool" loop "$cases/garbled_waves.txt" --ratio 12 --vdd 1.8 --cycles 20 >/dev/null 2>&1
check "garbled waveform fails" $? 2
"$tool" loop "$cases/missing_out.txt" --ratio 12 --vdd 1.8 --cycles 20 >/dev/null 2>&1
check "missing column fails" $? 2
"$tool" loop "$cases/no_such_file.txt" --ratio 12 --vdd 1.8 --cycles 20 >/dev/null 2>&1
check "missing file fails" $? 2
"$tool" errors "$cases/garbled_waves.txt" --vdd 1.8 --reference-hz 50e6 >/dev/null 2>&1
check "garbled waveform fails in errors" $? 2

# model comparison: 1 ns step at 100 ns, cycles to 310 ns
compare() { "$tool" compare "$1" "$2" --step 1e-9 --step-at 100e-9 --until 310e-9 --period 20e-9; }
figure() { awk -v name="$1" '$1==name {print $3}'; }
check "identical traces" "$(compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_transistor.txt" | figure model_error_pct)" 0.000
check "0.1 ns off is 10%" "$(compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_model.txt" | figure model_error_pct)" 10.000
check "0.1 ns off, other order" "$(compare "$cases/loop_trace_model.txt" "$cases/loop_trace_transistor.txt" | figure model_error_pct)" 10.000
check "cycles after the step" "$(compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_model.txt" | figure compared_cycles)" 11
compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_garbled.txt" >/dev/null 2>&1
check "garbled trace fails" $? 2
compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_short.txt" >/dev/null 2>&1
check "short trace fails" $? 2
compare "$cases/loop_trace_transistor.txt" "$cases/no_such_file.txt" >/dev/null 2>&1
check "missing trace fails" $? 2
"$tool" compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_model.txt" --step 1e-9 --step-at 100e-9 >/dev/null 2>&1
check "missing option fails" $? 2

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
