#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_logic_fault.sh   logic bench catches its planted tracking bug
# ----------------------------------------------------------------------------
# usage: bench/logic/test_logic_fault.sh [PATCH] [CHECK]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
patch_file=${1:-$root/tests/faults/logic_track_direction.patch}
check=${2:-stuck_hi_end_code}
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

for tool in rsync patch make; do
  command -v $tool >/dev/null || { echo "FAIL: $tool not found" >&2; exit 1; }
done

# clean design
SIGNOFF_DIR=$work/clean bash "$root/bench/logic.sh" > "$work/clean.log"
grep -q "^pass $check:" "$work/clean.log" || { echo "FAIL: $check does not pass on the clean design" >&2; exit 1; }

# patched copy, built from scratch
rsync -a --exclude /build --exclude /.git "$root/" "$work/copy/"
patch -s -d "$work/copy" -p1 < "$patch_file" || { echo "FAIL: fault patch does not apply" >&2; exit 1; }
SIGNOFF_DIR=$work/faulty bash "$work/copy/bench/logic.sh" > "$work/faulty.log" 2> "$work/faulty.err" \
  || { cat "$work/faulty.err" >&2; echo "FAIL: the bench did not run on the patched copy" >&2; exit 1; }
grep -Eq '^failures = [0-9]+$' "$work/faulty.log" || { echo "FAIL: no result from the patched copy" >&2; exit 1; }
grep -q "^FAIL $check:" "$work/faulty.log" || { echo "FAIL: $check missed the planted bug" >&2; exit 1; }

echo "logic fault: $(grep "^FAIL $check:" "$work/faulty.log")"
echo "logic fault: clean $(grep '^failures' "$work/clean.log"), patched $(grep '^failures' "$work/faulty.log")"
