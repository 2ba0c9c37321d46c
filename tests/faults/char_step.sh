#!/usr/bin/env bash
# ============================================================================
#  char_step.sh  Rebuild the tool, redo the 125 C library of the CI sample
# ============================================================================
# The two families run side by side, one ngspice process each.
set -euo pipefail
corner=tt_125C_1v80
tool=build/fault-cmake/uftex
bash tests/faults/fault_tool.sh

declare -A jobs
for family in svt lvt; do
  mkdir -p "build/ci/runs/char_${family}_$corner"
  $tool characterise --config config/ci.toml --build build/ci --family $family --corner tt --temp 125 \
    --maxcap build/ci/char/tt/$family.maxcap --out build/ci/char/$corner > "build/ci/runs/char_${family}_$corner/log" 2>&1 &
  jobs[$family]=$!
done
failed=0
for family in svt lvt; do
  wait "${jobs[$family]}" || { tail -n 20 "build/ci/runs/char_${family}_$corner/log"; failed=1; }
done
(( failed == 0 ))

$tool liberty --config config/ci.toml --build build/ci --corner tt --temp 125 --char build/ci/char/$corner \
  --derate build/ci/lib/derate.csv --out build/ci/lib/uftex__$corner.lib
