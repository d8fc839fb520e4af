#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
build=${1:-$root/build/tests}
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/calibrator_tb.vvp" \
  "$root/rtl/calibrator.sv" "$root/tests/calibrator_tb.sv"

# vvp exits 0 even when checks fail, so the summary line decides
vvp -n "$build/calibrator_tb.vvp" | tee "$build/calibrator.log"

summary=$(grep -E '^calibrator: [0-9]+ passed, [0-9]+ failed$' "$build/calibrator.log" | tail -n 1 || true)
if [[ -z $summary ]]; then
  echo "calibrator: summary line missing" >&2
  exit 1
fi

failed=$(sed -E 's/.* ([0-9]+) failed$/\1/' <<<"$summary")
[[ $failed -eq 0 ]]
