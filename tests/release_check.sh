#!/usr/bin/env bash
# ============================================================================
#  release_check.sh  Release sign-off of every written library
# ============================================================================
# Runs signoff --release on each configuration under signoff/release/ and writes the verdicts to
# reports/release-check.md with the run that made the libraries. A configuration whose run
# fails, or whose log lacks a verdict line, fails the check.
set -u
cd "$(dirname "$0")/.."
run=${RUN:-"make on config/default.toml at commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"}
logs=build/release-check
report=reports/release-check.md
mkdir -p "$logs"

# ----------------------------------------------------------------------------
#  Sign-off runs
# ----------------------------------------------------------------------------
configs=(signoff/release/*.toml)
if [[ ! -f ${configs[0]} ]]; then
  echo "release-check: no configuration under signoff/release/"
  exit 1
fi
failed=0
declare -A verdict
for config in "${configs[@]}"; do
  name=$(basename "$config" .toml)
  signoff run "$config" --release 2>&1 | tee "$logs/$name.log"
  status=${PIPESTATUS[0]}
  verdict[$name]=$(grep -E '^SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)' "$logs/$name.log" | tail -n 1)
  if [[ $status -ne 0 || ${verdict[$name]} != "SIGNOFF PASS"* ]]; then
    failed=$((failed + 1))
    [[ -n ${verdict[$name]} ]] || verdict[$name]="no verdict line (exit status $status)"
  fi
done

# ----------------------------------------------------------------------------
#  Kit-cell error report
# ----------------------------------------------------------------------------
if ! build/cmake/uftex kit-report --signoff build/signoff/kit \
       --corners tt_025C_1v80,tt_100C_1v80,ss_n40C_1v60,ss_100C_1v60,ff_n40C_1v95,ff_100C_1v95 \
       --build build/default --run "$run"; then
  echo "release-check: kit report failed"
  failed=$((failed + 1))
fi

# ----------------------------------------------------------------------------
#  Report
# ----------------------------------------------------------------------------
{
  echo "# Release check"
  echo
  echo "Written by tests/release_check.sh (make release-check) on $(date -u +%Y-%m-%d) from the libraries of run $run."
  echo "Each configuration under signoff/release/ was run whole with signoff run --release, and only SIGNOFF PASS is signed off."
  echo
  echo "## 1. Verdicts"
  echo
  echo "The last line of each run is given in the following table."
  echo
  echo "| Configuration | Verdict |"
  echo "|---|---|"
  for config in "${configs[@]}"; do
    name=$(basename "$config" .toml)
    echo "| $config | ${verdict[$name]} |"
  done
  section=1
  for config in "${configs[@]}"; do
    name=$(basename "$config" .toml)
    section=$((section + 1))
    echo
    echo "## $section. $config"
    echo
    echo "The check lines of the run are given below as signoff printed them, less the N/A line of the lock check,"
    echo "which names a folder outside the project."
    echo
    echo '```'
    grep -E '^(PASS|FAIL|OPEN|N/A|ERROR) |^ +note:|^SIGNOFF ' "$logs/$name.log" | grep -v -E '^N/A +lock '
    echo '```'
  done
} > "$report"
echo "release-check: $report written, $failed of ${#configs[@]} configurations failed"
[[ $failed -eq 0 ]]
