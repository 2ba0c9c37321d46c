#!/usr/bin/env bash
# ============================================================================
#  test_check_functions.sh  Open-item list and test counts of make check
# ============================================================================
set -u
source "$(dirname "$0")/../check_functions.sh"
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
misses=0

expect() {
  local what=$1
  shift
  if "$@"; then echo "ok: $what"; else echo "MISS: $what"; misses=$((misses + 1)); fi
}

holds() { grep -qF -- "$2" "$1"; }

# ----------------------------------------------------------------------------
#  Open items
# ----------------------------------------------------------------------------
printf '# ====\n#  pending  Unmet figures\n# ====\n# group\n' > "$scratch/empty"
print_pending "$scratch/empty" > "$scratch/out"
expect "a list without rows passes" test $? -eq 0
expect "a list without rows prints as empty" holds "$scratch/out" "(no rows)"

printf '# group\nmission:solver    Not built yet.\n' > "$scratch/rows"
print_pending "$scratch/rows" > "$scratch/out"
expect "a list with rows passes" test $? -eq 0
expect "a list with rows prints them" holds "$scratch/out" "mission:solver    Not built yet."
expect "a list with rows prints no heading" test "$(wc -l < "$scratch/out")" -eq 1

print_pending "$scratch/nofile" > "$scratch/out"
expect "a missing list fails" test $? -ne 0
expect "a missing list is named" holds "$scratch/out" "$scratch/nofile is missing"

# ----------------------------------------------------------------------------
#  GoogleTest counts
# ----------------------------------------------------------------------------
cat > "$scratch/gtest.log" <<'LOG'
[==========] Running 3 tests from 1 test suite.
[ RUN      ] Devices.VthLinear
[       OK ] Devices.VthLinear (12 ms)
[ RUN      ] Devices.IoffSigned
[  SKIPPED ] Devices.IoffSigned (0 ms)
[ RUN      ] Devices.SubthresholdSwing
[       OK ] Devices.SubthresholdSwing (8 ms)
[==========] 3 tests from 1 test suite ran. (20 ms total)
[  PASSED  ] 2 tests.
[  SKIPPED ] 1 test, listed below:
[  SKIPPED ] Devices.IoffSigned
LOG
passed=0 failed=0
count_gtest "cross-checks" "$scratch/gtest.log" > "$scratch/out"
expect "a skipped gtest counts as failed" test "$passed $failed" = "2 1"
expect "a skipped gtest is named once" test "$(grep -c 'Devices.IoffSigned' "$scratch/out")" -eq 1

printf '[==========] Running 2 tests from 1 test suite.\n[  PASSED  ] 2 tests.\n' > "$scratch/gtest.log"
passed=0 failed=0
count_gtest "cross-checks" "$scratch/gtest.log" > /dev/null
expect "a clean gtest run passes" test "$passed $failed" = "2 0"

printf '[ RUN      ] Devices.VthLinear\nSegmentation fault\n' > "$scratch/gtest.log"
passed=0 failed=0
count_gtest "cross-checks" "$scratch/gtest.log" > /dev/null
expect "a gtest run without a summary fails" test "$passed $failed" = "0 1"

# ----------------------------------------------------------------------------
#  ctest counts
# ----------------------------------------------------------------------------
cat > "$scratch/ctest.log" <<'LOG'
1/4 Test #1: Config.Default ...................   Passed    0.01 sec
2/4 Test #2: Cache.Key ........................***Skipped   0.01 sec
3/4 Test #3: Fit.Bound ........................***Failed    0.01 sec
4/4 Test #4: Deck.Render ......................   Passed    0.01 sec

75% tests passed, 1 tests failed out of 4

Total Test time (real) =   0.05 sec

The following tests did not run:
	  2 - Cache.Key (Skipped)

The following tests FAILED:
	  3 - Fit.Bound (Failed)
LOG
passed=0 failed=0
count_ctest "unit tests" "$scratch/ctest.log" > "$scratch/out"
expect "a skipped ctest counts as failed" test "$passed $failed" = "2 2"
expect "a skipped ctest is named" holds "$scratch/out" "Cache.Key did not run (Skipped)"

printf '100%% tests passed, 0 tests failed out of 3\n\nThe following tests did not run:\n\t  4 - Deck.Old (Disabled)\n' \
  > "$scratch/ctest.log"
passed=0 failed=0
count_ctest "unit tests" "$scratch/ctest.log" > "$scratch/out"
expect "a disabled ctest counts as failed" test "$passed $failed" = "3 1"

printf 'Errors while running CTest\n' > "$scratch/ctest.log"
passed=0 failed=0
count_ctest "unit tests" "$scratch/ctest.log" > /dev/null
expect "a ctest run without a summary fails" test "$passed $failed" = "0 1"

echo "$misses missed"
((misses == 0))
