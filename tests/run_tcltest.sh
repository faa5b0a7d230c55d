#!/bin/sh
# suwik tcltest runner

cd "$(dirname "$0")/.." || exit 1
magicrc="$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"
log=build/tcltest.log

# check tools
command -v magic >/dev/null || { echo "run_tcltest: missing tool: magic"; exit 1; }
test -f "$magicrc" || { echo "run_tcltest: missing magicrc: $magicrc"; exit 1; }

# run the cases inside Magic, which reads a script only from a .tcl file
mkdir -p build
echo "source tests/suwik.test" >build/tcltest_driver.tcl
echo "run_tcltest: tests/suwik.test in magic -dnull, log in $log"
magic -dnull -noconsole -rcfile "$magicrc" build/tcltest_driver.tcl </dev/null >"$log" 2>&1
status=$?
grep -E '^(\+\+\+\+|====|----)|^suwik.test: writing' "$log"

# Magic exits 0 when a script dies before its end, so the summary line is required too.
summary=$(grep -E '^suwik.test:[[:space:]]+Total' "$log")
if [ -z "$summary" ]; then
    echo "run_tcltest: FAILED, no tcltest summary (see $log)"
    exit 1
fi
if [ "$status" -ne 0 ] || ! echo "$summary" | grep -qE 'Failed[[:space:]]+0$'; then
    echo "run_tcltest: FAILED, exit status $status"
    echo "$summary"
    exit 1
fi
echo "$summary"
