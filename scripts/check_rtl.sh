#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/rtl"
mkdir -p "$out"
sources=("$root"/rtl/*.sv)

for tool in verilator yosys; do
  command -v "$tool" > /dev/null || { echo "check_rtl: $tool not found" >&2; exit 1; }
done

# LINT
verilator --lint-only -Wall --top-module abitone_ctrl "${sources[@]}" > "$out/lint.log" 2>&1 || {
  cat "$out/lint.log" >&2
  echo "check_rtl: verilator lint failed" >&2
  exit 1
}
if grep -q '%Warning' "$out/lint.log"; then
  grep '%Warning' "$out/lint.log" >&2
  echo "check_rtl: verilator lint warnings" >&2
  exit 1
fi

# SYNTHESIS
# check -assert stops on multiple drivers, undriven inputs and loops, and the select stops on any latch cell.
yosys -q -l "$out/yosys.log" -p "read_slang ${sources[*]} --top abitone_ctrl; synth -top abitone_ctrl; \
  check -assert; select -assert-none t:\$*latch* t:\$_DLATCH*; stat" > /dev/null 2>&1 || {
  tail -n 20 "$out/yosys.log" >&2
  echo "check_rtl: yosys failed" >&2
  exit 1
}
# ABC warns whenever it is handed purely combinational logic, so that one line is allowed.
if grep -i -E 'warning|latch inferred|conflicting driver|multiple driver' "$out/yosys.log" |
   grep -v -e ' 0 warnings' -e 'ABC: Warning: The network is combinational' > "$out/yosys_findings.log"; then
  cat "$out/yosys_findings.log" >&2
  echo "check_rtl: yosys reported the lines above" >&2
  exit 1
fi
grep -q 'Found and reported 0 problems' "$out/yosys.log" || {
  echo "check_rtl: no check result in the yosys log" >&2
  exit 1
}

echo "check_rtl: lint clean, synthesis clean, no latches, no multiple drivers"
