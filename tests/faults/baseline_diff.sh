#!/usr/bin/env bash
# ============================================================================
#  baseline_diff.sh  CI-sample figures of a copy against the baseline
# ============================================================================
# The figure file is collected again from the step outputs that build/ci/jobs.mk names, with
# the tool of the planted fault, and diffed against tests/cases/baseline/figures.csv.
set -euo pipefail
tool=build/fault-cmake/uftex
[[ -x $tool ]] || bash tests/faults/fault_tool.sh
inputs=$(sed -n 's/.* figures --in \([^ ]*\) .*/\1/p' build/ci/jobs.mk)
if [[ -z $inputs ]]; then
  echo "baseline_diff: build/ci/jobs.mk names no figure inputs"
  exit 2
fi
$tool figures --in "$inputs" --out build/ci/figures.csv --run "planted-fault copy of the CI sample"
$tool diff tests/cases/baseline/figures.csv build/ci/figures.csv
