#!/usr/bin/env bash
# ============================================================================
#  solver_gate.sh  Unseen-point gate of one family of the CI sample
# ============================================================================
set -euo pipefail
family=$1
[[ -x build/fault-cmake/uftex ]] || bash tests/faults/fault_tool.sh
mkdir -p build/fault-gate
build/fault-cmake/uftex gate --config config/ci.toml --build build/ci --family "$family" --corner tt \
  --out "build/fault-gate/$family.csv"
