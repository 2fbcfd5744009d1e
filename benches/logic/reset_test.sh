#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${BUILD_DIR:-${SIGNOFF_DIR:-$root/build/logic}}
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "reset_test: $tool not found" >&2; exit 1; }
done

iverilog -g2012 -Wall -Wno-timescale -o "$out/reset_test.vvp" \
  "$root/benches/logic/reset_test.sv" "$root"/rtl/*.sv > "$out/reset_test.build.log" 2>&1 || {
  cat "$out/reset_test.build.log" >&2
  echo "reset_test: build failed" >&2
  exit 1
}
if [ -s "$out/reset_test.build.log" ]; then
  cat "$out/reset_test.build.log" >&2
  echo "reset_test: the build printed the lines above" >&2
  exit 1
fi

vvp -n "$out/reset_test.vvp" > "$out/reset_test.log" 2>&1 || {
  cat "$out/reset_test.log" >&2
  echo "reset_test: simulation failed" >&2
  exit 1
}

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$out/reset_test.log")
checks=$(sed -n 's/^checks = \([0-9][0-9]*\)$/\1/p' "$out/reset_test.log")
if [ "$(printf '%s\n' "$failures" | wc -w)" != 1 ] || [ "$(printf '%s\n' "$checks" | wc -w)" != 1 ]; then
  cat "$out/reset_test.log" >&2
  echo "reset_test: no single failures and checks line in the log" >&2
  exit 1
fi
if [ "$checks" -eq 0 ]; then
  echo "reset_test: no checks ran" >&2
  exit 1
fi

grep -v -e '^failures = ' -e '^checks = ' -e '\$finish called' "$out/reset_test.log" >&2 || true
echo "failures = $failures"
echo "checks = $checks"
