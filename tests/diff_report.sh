#!/usr/bin/env bash
# ============================================================================
#  diff_report.sh  reports/diff.md: the CI sample against each variant
# ============================================================================
# Usage: diff_report.sh [VARIANT...]. Each variant is config/variants/ci_VARIANT.toml; without
# arguments every one of them runs. Each diff runs make on both configurations with the value
# checks flagged, so a variant that fails a value check still reports its figures.
set -uo pipefail
cd "$(dirname "$0")/.."
tool=build/cmake/uftex
variants=("$@")
if [[ ${#variants[@]} -eq 0 ]]; then
  for file in config/variants/ci_*.toml; do
    name=$(basename "$file" .toml)
    variants+=("${name#ci_}")
  done
fi

make --no-print-directory tool || exit 2
mkdir -p build/diff
commit=$(git rev-parse --short HEAD 2>/dev/null || echo none)
failed=0
for variant in "${variants[@]}"; do
  start=$(date +%s)
  "$tool" diff config/ci.toml "config/variants/ci_$variant.toml" --out "build/diff/$variant.txt" \
    --markdown "build/diff/$variant.md" --largest 3 --title "$variant" > "build/diff/$variant.log" 2>&1
  status=$?
  echo "diff_report: $variant exit $status in $(($(date +%s) - start)) s, $(tail -n 1 "build/diff/$variant.log")"
  if [[ $status -eq 2 ]]; then
    failed=$((failed + 1))
    { echo "## $variant"; echo; echo "The run failed (exit 2):"; echo; echo '```'
      tail -n 20 "build/diff/$variant.log"; echo '```'; echo; } > "build/diff/$variant.md"
  fi
done

{
  echo "# Regression diff of the CI sample against each variant"
  echo
  echo "Written by tests/diff_report.sh at commit $commit. Each section is \`uftex diff config/ci.toml"
  echo "config/variants/ci_VARIANT.toml\` with the tolerances of config/tolerances.toml. Every moved,"
  echo "added, removed and flagged figure of a variant is in build/diff/VARIANT.txt; the sections below"
  echo "give their count per kind and the three largest moves of each kind against its tolerance."
  echo
  for variant in "${variants[@]}"; do cat "build/diff/$variant.md"; done
} > build/diff/diff.md
echo "diff_report: build/diff/diff.md, $failed failed runs"
((failed == 0))
