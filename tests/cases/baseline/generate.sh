#!/usr/bin/env bash
# ============================================================================
#  generate.sh  Baseline figures of the CI sample
# ============================================================================
# Writes tests/cases/baseline/figures.csv from make on config/ci.toml. Every CI run diffs its
# own figures against this file with the tolerances of config/tolerances.toml, so it is written
# again only when a figure is meant to move, and the commit says why.
set -euo pipefail
cd "$(dirname "$0")/../../.."
make --no-print-directory tool
make --no-print-directory -j "$(nproc)" products CONFIG=config/ci.toml BUILD=build/ci
commit=$(git rev-parse --short HEAD 2>/dev/null || echo none)
{
  echo "# Written by tests/cases/baseline/generate.sh from make on config/ci.toml at commit $commit"
  cat build/ci/figures.csv
} > tests/cases/baseline/figures.csv
echo "generate: tests/cases/baseline/figures.csv written, $(($(wc -l < build/ci/figures.csv) - 1)) figures"
