#!/usr/bin/env bash
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${BUILD_DIR:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$out"

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

# BUILD
"$root/model/build.sh" "$out" >"$out/build.log" 2>&1 || { cat "$out/build.log" >&2; fail "build failed"; }

# PARTS
failures=0
checks=0
run_part() {
    local name=$1
    shift
    local log="$out/$name.stdout"
    local status=0
    "$@" >"$log" 2>"$out/$name.stderr" || status=$?
    [[ $status == 0 ]] || { cat "$out/$name.stderr" >&2; fail "$name exited with $status"; }
    [[ -s $out/$name.stderr ]] && cat "$out/$name.stderr" >&2
    local part_failures part_checks
    part_failures=$(grep -E '^failures = [0-9]+$' "$log" | awk '{print $3}')
    part_checks=$(grep -E '^checks = [0-9]+$' "$log" | awk '{print $3}')
    [[ $(grep -c '^failures = ' "$log") == 1 && $(grep -c '^checks = ' "$log") == 1 ]] ||
        fail "$name did not print one failures line and one checks line"
    [[ -n $part_failures && -n $part_checks ]] || fail "$name printed an unreadable count"
    [[ $part_checks -gt 0 ]] || fail "$name ran no checks"
    grep -v -E '^(failures|checks) = ' "$log"
    failures=$((failures + part_failures))
    checks=$((checks + part_checks))
}

run_part logic_bench "$out/logic_bench" "$root/tests/cases"
[[ -x $root/benches/logic/reset_test.sh ]] || fail "benches/logic/reset_test.sh is missing, so the reset test did not run"
run_part reset_test "$root/benches/logic/reset_test.sh"

echo "failures = $failures"
echo "checks = $checks"
