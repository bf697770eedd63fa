#!/usr/bin/env bash
# ---------------------------------------------------------------
# run.sh  measurement and trim test runner
# ---------------------------------------------------------------
# Usage: tests/run.sh [prefix ...]   (no prefix runs every case)
set -u

script_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
case_dir="$script_dir/cases"

scratch=$(mktemp -d "${TMPDIR:-/tmp}/case_tests.XXXXXX") || exit 1
printf 'set num_threads=1\n' > "$scratch/.spiceinit"

passed=0
failed=0

# number check, with optional tolerance
# Prints nothing when the value matches, else the reason.
compare() {
    awk -v name="$1" -v got="$2" -v want="$3" -v tol="$4" 'BEGIN {
        number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
        if (want !~ number)   { printf "bad expect line for %s", name; exit }
        if (got == "")        { printf "%s not printed", name; exit }
        if (got !~ number)    { printf "%s = %s is not a number", name, got; exit }
        error = got - want
        if (error < 0) error = -error
        if (error > tol + 0)  { printf "%s = %s, expected %s", name, got, want }
    }'
}

# one case
# Sets reason to an empty string when the case passes.
check_case() {
    local deck=$1 out=$2 err=$3 status=$4
    local expects name want tol got
    reason=""

    expects=$(awk '/^\* expect:/ { sub(/^\* expect:[ \t]*/, ""); print }' "$deck")
    if [[ -z $expects ]]; then
        reason="no expect line in the deck"
        return
    fi
    if [[ $status -eq 127 ]]; then
        reason="ngspice did not run"
        return
    fi

    # expected failure
    # The deck must stop on its own Error line, and no figure may be
    # printed after it (a result chosen despite the error).
    if [[ $expects == fail ]]; then
        if ! grep -q '^Error:' "$out"; then
            reason="no 'Error:' line (exit status $status)"
        elif awk '/^Error:/ { seen = 1; next } seen && $2 == "=" { found = 1 } END { exit !found }' "$out"; then
            reason="a figure was printed after the error"
        elif [[ $status -eq 0 ]]; then
            reason="ngspice exited with status 0"
        fi
        return
    fi

    # expected values
    if [[ $status -ne 0 ]]; then
        reason="ngspice exited with status $status"
        return
    fi
    if grep -q '^Error' "$out" "$err"; then
        reason="error: $(grep -h -m1 '^Error' "$out" "$err")"
        return
    fi
    while read -r name _ want _ tol; do
        got=$(awk -v name="$name" '$1 == name && $2 == "=" { value = $3 } END { print value }' "$out")
        reason=$(compare "$name" "$got" "$want" "${tol:-0}")
        [[ -n $reason ]] && return
    done <<< "$expects"
}

# case list
shopt -s nullglob
decks=()
if [[ $# -eq 0 ]]; then
    decks=("$case_dir"/*.sp)
else
    for prefix in "$@"; do
        matches=("$case_dir/$prefix"*.sp)
        if [[ ${#matches[@]} -eq 0 ]]; then
            echo "FAIL  no $prefix*.sp case in $case_dir"
            failed=$((failed + 1))
        fi
        decks+=("${matches[@]}")
    done
fi
if [[ ${#decks[@]} -eq 0 && $failed -eq 0 ]]; then
    echo "FAIL  no case in $case_dir"
    failed=1
fi

for deck in "${decks[@]}"; do
    case_name=$(basename "$deck" .sp)
    out="$scratch/$case_name.out"
    err="$scratch/$case_name.err"

    (cd "$scratch" && ngspice -b "$deck" > "$out" 2> "$err")
    status=$?

    check_case "$deck" "$out" "$err" "$status"
    if [[ -z $reason ]]; then
        printf 'pass  %s\n' "$case_name"
        passed=$((passed + 1))
    else
        printf 'FAIL  %s  %s\n' "$case_name" "$reason"
        failed=$((failed + 1))
    fi
done

if [[ $failed -eq 0 ]]; then
    rm -rf "$scratch"
else
    echo "ngspice output kept in $scratch"
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
