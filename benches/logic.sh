#!/usr/bin/env bash
# logic bench: the self-checking bench around the loop model and the search self-check in icarus, whose
# failed checks add into `failures`, then the reset test in icarus.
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

fail() { echo "logic: $*" >&2; exit 1; }

# the count of failed checks in a log's one line `NAME = N`
count_of() {
  local name=$1 log=$2 lines
  lines=$(grep -c "^$name = " "$log") || true
  [ "$lines" = 1 ] || fail "$log holds $lines lines '$name = ', not one"
  sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log" | grep . || fail "$log: '$name' is not a count"
}

# the self-checking bench around the loop model
bench_log=build/logic/bench.log
bench_status=0
"$dir/bin/logic_bench" --params tests/cases/model_tt_bench.txt --netlist spice/lpf.sp --tables rtl/trim \
  >"$bench_log" || bench_status=$?
[ "$bench_status" = 0 ] || { cat "$bench_log" >&2; fail "logic_bench exited $bench_status"; }
bench_failures=$(count_of failures "$bench_log")

# the search self-check in icarus (REF stopped within 80 ns, PERR in 4 of 16, the band cases): it exits
# non-zero when a check fails, so its status counts only with its count of failures
search_log=build/logic/search.log
search_status=0
make -s logic-search >"$search_log" 2>&1 || search_status=$?
# its lines for the log, without its count (signoff would read it as one more figure) and without the $fatal
# line that ends a self-check with failures (they are counted below, and the status was checked against them)
grep -Ev '^[A-Za-z_][A-Za-z0-9_.]* = |^FATAL: rtl/bench/search_tb\.sv:[0-9]+: search self-check failed$' "$search_log" >&2 || true
search_failures=$(count_of search_failures "$search_log")
[ "$search_status" = 0 ] || [ "$search_failures" -gt 0 ] || fail "logic-search exited $search_status with no failure counted"
[ "$search_status" != 0 ] || [ "$search_failures" = 0 ] || fail "logic-search counted failures and exited 0"

grep -v "^failures = " "$bench_log"
echo "failures = $((bench_failures + search_failures))"
make -s logic-reset
