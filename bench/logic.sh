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

gain_k=$(sed -n 's/^ *parameter int GAIN_K *= *\([0-9][0-9]*\).*/\1/p' rtl/reif_ctrl.sv)
[ -n "$gain_k" ] || { echo "logic bench: no GAIN_K in rtl/reif_ctrl.sv" >&2; exit 1; }

build/logic/logic_bench "${args[@]}" \
  --top tests/cases/logic_top.txt --bottom tests/cases/logic_bottom.txt \
  --bottom-near tests/cases/logic_bottom_near.txt --hot tests/cases/logic_hot.txt \
  --slow tests/cases/logic_slow.txt --gain-k "$gain_k" | tee "$work/logic_bench.log"
grep -Eq '^failures = [0-9]+$' "$work/logic_bench.log" || { echo "logic bench: no result" >&2; exit 1; }

bench/logic/reset.sh rtl/reif_ctrl.sv "$work/reset"
