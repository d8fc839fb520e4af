#!/usr/bin/env bash
# make check: tests, then signoff run on every configuration, then one closing count
set -uo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/.."
mkdir -p build/check
passed=0
failed=0

count() {
    passed=$((passed + $1))
    failed=$((failed + $2))
}

# build
if make -s build > build/check/build.log 2>&1; then
    count 1 0
else
    cat build/check/build.log
    echo "build: FAILED"
    count 0 1
fi

# tcl measurement tests
tclsh tests/all.tcl 2>&1 | tee build/check/tcltest.log
tcl_status=${PIPESTATUS[0]}
totals=$(grep -E 'Total[[:space:]]+[0-9]+[[:space:]]+Passed[[:space:]]+[0-9]+' build/check/tcltest.log | tail -n 1)
if [[ -n $totals ]]; then
    read -r total ok skipped bad < <(sed -E 's/.*Total[[:space:]]+([0-9]+)[[:space:]]+Passed[[:space:]]+([0-9]+)[[:space:]]+Skipped[[:space:]]+([0-9]+)[[:space:]]+Failed[[:space:]]+([0-9]+).*/\1 \2 \3 \4/' <<<"$totals")
    count "$ok" "$bad"
    # a skipped test is a failure here: nothing may be skipped silently
    count 0 "$skipped"
    # a test file that stops with an error fails the run without a failed test
    if [[ $tcl_status -ne 0 && $bad -eq 0 ]]; then count 0 1; fi
else
    echo "tcltest: no totals line"
    count 0 1
fi

# the project's own measurement of LU.b and the wide-metal spacing on block 1
if make -s rules > build/check/rules.log 2>&1; then
    count 1 0
else
    echo "rules: FAILED"
    count 0 1
fi
cat build/check/rules.log

# signoff: SIGNOFF PASS is signed off, OPEN means every failure is on the pending list
for config in $(ls signoff/*.toml | grep -v '\.limits\.toml$'); do
    signoff run "$config" -j "$(nproc)" 2>&1 | tee build/check/signoff.log
    verdict=$(tail -n 1 build/check/signoff.log)
    case $verdict in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) count 1 0 ;;
        *) echo "$config: $verdict"; count 0 1 ;;
    esac
done

echo
echo "open items (signoff/pending):"
grep -v '^[[:space:]]*$' signoff/pending | grep -v '^#' || echo "none"
echo
echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
