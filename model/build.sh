#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/model}
mkdir -p "$out"

for tool in verilator g++; do
    command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
compgen -G "$root/rtl/*.sv" >/dev/null || { echo "missing rtl/*.sv" >&2; exit 1; }

# Plain -O2: no -march=native, which gcc 12.2 miscompiles on some hosts.
flags=(-std=c++17 -O2 -Wall -Wextra -I "$root/model")
plant_sources=("$root/model/parameters.cpp" "$root/model/plant.cpp" "$root/model/noise.cpp" "$root/model/responses.cpp")

# TESTS (no controller)
g++ "${flags[@]}" -o "$out/model_test" "$root/model/test_model.cpp" "${plant_sources[@]}"

# CONTROLLER
verilator --cc --build -j 0 -Wno-fatal --top-module abitone_ctrl -Mdir "$out/verilated" \
    -CFLAGS "-O2" "$root"/rtl/*.sv >"$out/verilator.log" 2>&1 || { cat "$out/verilator.log" >&2; exit 1; }
include=$(verilator --getenv VERILATOR_ROOT)/include
controller=(-I "$out/verilated" -isystem "$include" -isystem "$include/vltstd")
libraries=("$out/verilated/libVabitone_ctrl.a" "$out/verilated/libverilated.a" -pthread)
simulation_sources=("$root/model/simulation.cpp" "$root/model/scenarios.cpp" "$root/model/rj.cpp")

g++ "${flags[@]}" "${controller[@]}" -o "$out/abitone_model" "$root/model/main.cpp" \
    "${simulation_sources[@]}" "${plant_sources[@]}" "${libraries[@]}"
g++ "${flags[@]}" "${controller[@]}" -o "$out/logic_bench" "$root/benches/logic/logic_bench.cpp" \
    "${simulation_sources[@]}" "${plant_sources[@]}" "${libraries[@]}"
