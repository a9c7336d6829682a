#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# check.sh   logic bench verdict on named checks
# ----------------------------------------------------------------------------
# usage: bench/logic/check.sh CHECK...
set -euo pipefail
cd "$(dirname "$0")/../.."
[ $# -gt 0 ] || { echo "usage: bench/logic/check.sh CHECK..." >&2; exit 2; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
log=$work/logic.log
SIGNOFF_DIR=$work bash bench/logic.sh > "$log"

status=0
for name in "$@"; do
  line=$(grep -E "^(pass|FAIL) $name:" "$log" || true)
  case $line in
    "pass $name:"*) echo "$line" ;;
    "FAIL $name:"*) echo "$line"; status=1 ;;
    *) echo "FAIL $name: not run"; status=1 ;;
  esac
done
exit $status
