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
check "identical traces" "$(compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_transistor.txt" | figure model_error_step_pct)" 0.000
check "0.1 ns off is 10%" "$(compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_model.txt" | figure model_error_step_pct)" 10.000
check "0.1 ns off, other order" "$(compare "$cases/loop_trace_model.txt" "$cases/loop_trace_transistor.txt" | figure model_error_step_pct)" 10.000
check "cycles after the step" "$(compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_model.txt" | figure compared_cycles)" 11
compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_garbled.txt" >/dev/null 2>&1
check "garbled trace fails" $? 2
compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_short.txt" >/dev/null 2>&1
check "short trace fails" $? 2
compare "$cases/loop_trace_transistor.txt" "$cases/no_such_file.txt" >/dev/null 2>&1
check "missing trace fails" $? 2
"$tool" compare "$cases/loop_trace_transistor.txt" "$cases/loop_trace_model.txt" --step 1e-9 --step-at 100e-9 >/dev/null 2>&1
check "missing option fails" $? 2

# pull-in: 60 mV over 400 ns from the release, lock at 500 ns; the release
# level is each first trace's own first point
pullin() { "$tool" pullin "$cases/loop_trace_vctrl_$1.txt" "$cases/loop_trace_vctrl_$2.txt" --until 500e-9 --period 20e-9 \
               --release-v "${3:-0.98}"; }
check "identical pull-ins" "$(pullin transistor transistor | figure model_error_pullin_pct)" 0.000
check "pull-in step" "$(pullin transistor model | figure pullin_step_mv)" 60.000
check "pull-in points" "$(pullin transistor model | figure pullin_cycles)" 26
# 3 mV and the 0.5 ns grid offset on the 0.15 mV/ns slope
check "3 mV off is 5.125%" "$(pullin transistor model | figure model_error_pullin_pct)" 5.125
check "3 mV off, other order" "$(pullin model transistor 0.983 | figure model_error_pullin_pct)" 5.125
check "pull-in the wrong way" "$(pullin transistor reversed | figure model_error_pullin_pct)" 200.000
# a release level 60 mV above the first point doubles the scale, halving the share
check "release level sets the scale" "$(pullin transistor model 1.04 | figure model_error_pullin_pct)" 2.563
pullin transistor garbled >/dev/null 2>&1
check "garbled pull-in fails" $? 2
pullin transistor short >/dev/null 2>&1
check "pull-in ending before lock fails" $? 2
pullin transistor no_such_file >/dev/null 2>&1
check "missing pull-in trace fails" $? 2
"$tool" pullin "$cases/loop_trace_vctrl_transistor.txt" "$cases/loop_trace_vctrl_model.txt" --until 500e-9 \
    --period 20e-9 >/dev/null 2>&1
check "pull-in without release level fails" $? 2
pullin transistor transistor 0.92 >/dev/null 2>&1
check "pull-in with no step fails" $? 2
"$tool" pullin "$cases/loop_trace_vctrl_transistor.txt" "$cases/loop_trace_vctrl_model.txt" --period 20e-9 \
    --release-v 0.98 >/dev/null 2>&1
check "pull-in without lock time fails" $? 2

# vctrl 1 ns ahead of reference edges at 10 and 30 ns, 0.9 V + 1 mV/ns
samples() { "$tool" samples "$cases/loop_trace_vctrl_waves.txt" --vdd 1.8 --origin 10.5e-9 --before 1e-9; }
check "first sample" "$(samples | awk 'NR == 2')" "-1.500000000000e-09 9.09000000e-01"
check "second sample" "$(samples | awk 'NR == 3')" "1.850000000000e-08 9.29000000e-01"
"$tool" samples "$cases/loop_trace_transistor.txt" --vdd 1.8 --origin 0 --before 1e-9 >/dev/null 2>&1
check "samples without columns fail" $? 2
"$tool" samples "$cases/garbled_waves.txt" --vdd 1.8 --origin 0 --before 1e-9 >/dev/null 2>&1
check "samples of garbled waves fail" $? 2

# short run in lock: tones over a 50 ps quadratic drift, ten cycles
waves=$(mktemp -d)
trap 'rm -rf "$waves"' EXIT
python3 "$cases/spur_waves.py" "$waves"
check "spur and settling waves written" $? 0
spur() { "$tool" spur "$1" --ratio 12 --vdd 1.8 --cycles "${2:-10}"; }
within() { awk -v got="$2" -v want="$3" -v tolerance="$4" 'BEGIN {d = got - want; exit !(got != "" && d <= tolerance && -d <= tolerance)}'
  check "$1" $? 0; }
within "-60 dBc tone over drift" "$(spur "$waves/spur_tone_60.txt" | figure spur_dbc)" -60 0.5
within "-40 dBc tone over drift" "$(spur "$waves/spur_tone_40.txt" | figure spur_dbc)" -40 0.5
single=$(spur "$waves/spur_tone_60.txt" | figure spur_dbc)
twice=$(spur "$waves/spur_tone_54.txt" | figure spur_dbc)
within "twice the tone is 6 dB up" "$(awk -v a="$single" -v b="$twice" 'BEGIN {print b - a}')" 6.02 0.1
check "spur edge count" "$(spur "$waves/spur_tone_60.txt" | figure output_edges)" 120
check "spur power" "$(spur "$waves/spur_tone_60.txt" | figure power_mw)" 9.0000
# 600 MHz less the 50 ps drift over 119 periods
within "spur output frequency" "$(spur "$waves/spur_tone_60.txt" | figure output_mhz)" 599.849 0.01
spur "$waves/spur_dropped.txt" >"$waves/dropped.out" 2>"$waves/dropped.err"
check "dropped output edge exits 3" $? 3
check "no spur for a dropped edge" "$(figure spur_dbc <"$waves/dropped.out")" ""
check "the reason goes to stderr" "$(grep -c "119 output edges" "$waves/dropped.err")" 1
spur "$waves/spur_no_isupply.txt" >/dev/null 2>&1
check "spur without isupply fails" $? 2
spur "$waves/spur_garbled.txt" >/dev/null 2>&1
check "garbled spur run fails" $? 2
spur "$waves/spur_tone_60.txt" 11 >/dev/null 2>&1
check "spur over too many cycles fails" $? 2
spur "$cases/no_such_file.txt" >/dev/null 2>&1
check "spur of a missing file fails" $? 2

# settling run with no output nets, against the full command on the same ref and fb
settle() { "$tool" loop "$1" --ratio 12 --vdd 1.8 --cycles "${3:-20}" $2; }
for name in mean_error_before_ps mean_error_last_ps lock_error_ps; do
  check "no-output $name as loop" "$(settle "$waves/settling_lock.txt" --no-output | figure $name)" \
    "$(settle "$waves/settling_full.txt" "" | figure $name)"
done
check "no-output mean before" "$(settle "$waves/settling_lock.txt" --no-output | figure mean_error_before_ps)" -30.00
check "no-output mean last" "$(settle "$waves/settling_lock.txt" --no-output | figure mean_error_last_ps)" 15.00
check "no-output lock error" "$(settle "$waves/settling_lock.txt" --no-output | figure lock_error_ps)" 20.00
check "no-output prints no output figures" \
  "$(settle "$waves/settling_lock.txt" --no-output | grep -cE 'output_edges|output_mhz|spur_dbc|power_mw')" 0
settle "$waves/settling_lock.txt" "" >/dev/null 2>&1
check "loop without out fails" $? 2
settle "$waves/spur_tone_60.txt" --no-output >/dev/null 2>&1
check "no-output without fb fails" $? 2
settle "$cases/garbled_waves.txt" --no-output >/dev/null 2>&1
check "garbled settling run fails" $? 2
settle "$waves/settling_lock.txt" --no-output 30 >/dev/null 2>&1
check "no-output over too many cycles fails" $? 2
settle "$cases/no_such_file.txt" --no-output >/dev/null 2>&1
check "no-output of a missing file fails" $? 2

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
