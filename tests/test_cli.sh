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
"$tool" search "$cases/short_row.txt" --target 600e6 --mid-band 18 >/dev/null 2>&1
check "short band row fails" $? 2
"$tool" search "$cases/coarse_runs.txt" --target 600e6 >/dev/null 2>&1
check "missing option fails" $? 2

# search asks for its first trial: 638 MHz at coarse 3 is nearest 600 MHz
output=$("$tool" search "$cases/coarse_runs.txt" --target 600e6 --mid-band 18)
check "first trial coarse" "$(echo "$output" | awk '$1=="need_coarse" {print $3}')" 3
check "first trial band" "$(echo "$output" | awk '$1=="need_band" {print $3}')" 26

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
