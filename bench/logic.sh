#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic.sh   logic bench: reif_ctrl around the loop model, reset test
# ----------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-$(mktemp -d)}
mkdir -p "$work"

make -s build/logic/logic_bench >&2

# block-run tables at each corner, and hand-made ones for the special cases
args=()
for corner in tt ss ff; do
  table=tests/cases/tables_$corner.txt
  [ -f "$table" ] || { echo "logic bench: no $table" >&2; exit 1; }
  args+=(--corner "$corner=$table")
done

parameter() {
  local value
  value=$(sed -n "s/^ *parameter int $1 *= *\([0-9][0-9]*\).*/\1/p" rtl/reif_ctrl.sv)
  [ "$(printf '%s\n' "$value" | grep -c .)" = 1 ] || { echo "logic bench: no single $1 in rtl/reif_ctrl.sv" >&2; exit 1; }
  echo "$value"
}
gain_k=$(parameter GAIN_K)
preset_settle=$(parameter PRESET_SETTLE)
preset_cold=$(parameter PRESET_COLD)

build/logic/logic_bench "${args[@]}" \
  --top tests/cases/logic_top.txt --bottom tests/cases/logic_bottom.txt \
  --bottom-near tests/cases/logic_bottom_near.txt --hot tests/cases/logic_hot.txt \
  --slow tests/cases/logic_slow.txt --gain-k "$gain_k" \
  --preset-settle "$preset_settle" --preset-cold "$preset_cold" | tee "$work/logic_bench.log"
grep -Eq '^failures = [0-9]+$' "$work/logic_bench.log" || { echo "logic bench: no result" >&2; exit 1; }

bench/logic/reset.sh rtl/reif_ctrl.sv "$work/reset"
