#!/bin/sh
# Sequencer bench around the model, and the reset test: failures and unknown outputs
# Logs go to $SIGNOFF_DIR (or build/seq). A run that did not end in its own PASS
# or FAIL line, with a figure that agrees, fails the command.

set -u
cd "$(dirname "$0")/.."
logs=${SIGNOFF_DIR:-build/seq}
mkdir -p "$logs"

make -s build/seq/wake_model_tb.vvp build/seq/reset_tb.vvp >&2 || exit 1

status=0

# run TEST FIGURE
run() {
    log=$logs/$1.log
    vvp -n "build/seq/$1_tb.vvp" > "$log" 2>&1
    result=$?
    lines=$(grep -c "^$2 = [0-9][0-9]*\$" "$log")
    if [ "$lines" -ne 1 ]; then
        echo "$1: $lines lines of $2 in $log" >&2
        status=1
        return
    fi
    value=$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$log")
    if [ "$result" -eq 0 ] && [ "$value" -eq 0 ] && grep -q "^PASS $1\$" "$log"; then
        :
    elif [ "$result" -ne 0 ] && [ "$value" -gt 0 ] && grep -q "FAIL $1\$" "$log"; then
        # the log's own verdict line would read as a crash of this command
        echo "$1: $value failed checks, see $log" >&2
    else
        echo "$1: exit $result, $2 $value, no matching verdict in $log" >&2
        status=1
        return
    fi
    echo "$2 = $value"
}

run wake_model failures
run reset unknown_outputs
exit $status
