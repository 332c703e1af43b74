#!/usr/bin/env bash
# logic bench: the self-checking bench around the loop model, then the reset test in icarus.
# both are built here from the sources of this tree, so a patched copy is tested as patched.
set -euo pipefail
root=$(pwd)
mkdir -p build/logic
dir=build/logic/cmake

# a build folder copied from another tree would build that tree's sources
if [ -f "$dir/CMakeCache.txt" ] && ! grep -qx "CMAKE_HOME_DIRECTORY:INTERNAL=$root" "$dir/CMakeCache.txt"; then
  rm -rf "$dir"
fi
cmake -S . -B "$dir" -DCMAKE_BUILD_TYPE=Release >"$root/build/logic/cmake.log" 2>&1 ||
  { echo "logic: configure failed, see build/logic/cmake.log" >&2; exit 1; }
cmake --build "$dir" --target logic_bench -j2 >>"$root/build/logic/cmake.log" 2>&1 ||
  { echo "logic: build failed, see build/logic/cmake.log" >&2; exit 1; }

"$dir/bin/logic_bench" --params tests/cases/model_tt_bench.txt --netlist spice/lpf.sp
make -s logic-reset
