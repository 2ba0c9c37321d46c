#!/usr/bin/env bash
# ============================================================================
#  run_checks.sh  Test command: unit tests, CI sample, sign-off
# ============================================================================
set -u
cd "$(dirname "$0")/.."
jobs=$(nproc)
source tests/check_functions.sh

# ----------------------------------------------------------------------------
#  Open items
# ----------------------------------------------------------------------------
echo "---- signoff/pending: unmet figures and parts not built yet ----"
print_pending signoff/pending || exit 1
echo "----"

# ----------------------------------------------------------------------------
#  Unit tests
# ----------------------------------------------------------------------------
make --no-print-directory tool || { echo "check: build failed"; exit 1; }
(cd build/cmake && ctest --output-on-failure -j "$jobs") 2>&1 | tee build/ctest.log
count_ctest "unit tests" build/ctest.log

# ----------------------------------------------------------------------------
#  CI sample and its cross-checks
# ----------------------------------------------------------------------------
if make --no-print-directory -j "$jobs" products CONFIG=config/ci.toml BUILD=build/ci; then
  count "CI sample" 1 0
  UFTEX_BUILD=build/ci build/cmake/uftex_crosscheck 2>&1 | tee build/crosscheck.log
  count_gtest "cross-checks" build/crosscheck.log
else
  count "CI sample" 0 1
fi

# ----------------------------------------------------------------------------
#  Baseline diff of the CI figures
# ----------------------------------------------------------------------------
echo "---- baseline diff: tests/cases/baseline/figures.csv against build/ci/figures.csv ----"
if build/cmake/uftex diff tests/cases/baseline/figures.csv build/ci/figures.csv --out build/ci/baseline.diff; then
  count "baseline diff" 1 0
else
  count "baseline diff" 0 1
fi

# ----------------------------------------------------------------------------
#  Sign-off of every configuration directly under signoff/
# ----------------------------------------------------------------------------
for config in signoff/*.toml; do
  if signoff run "$config"; then count "signoff $config" 1 0; else count "signoff $config" 0 1; fi
done

# ----------------------------------------------------------------------------
#  Kit-cell error report of the CI sample
# ----------------------------------------------------------------------------
if build/cmake/uftex kit-report --signoff build/signoff/kit --corners tt_025C_1v80 --build build/ci \
     --run "make on config/ci.toml at commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"; then
  count "kit report" 1 0
else
  count "kit report" 0 1
fi

echo "$passed passed, $failed failed"
[[ $failed -eq 0 ]]
