#!/usr/bin/env bash
# ============================================================================
#  char_step.sh  Rebuild the tool, redo the 125 C library of the CI sample
# ============================================================================
# The cell jobs run two at a time, one ngspice process each.
set -euo pipefail
corner=tt_125C_1v80
tool=build/fault-cmake/uftex
bash tests/faults/fault_tool.sh

jobs=()
for family in svt lvt; do
  for cell in inv nand2 nor2; do jobs+=("$family uftex__${cell}_$family"); done
done
printf '%s\n' "${jobs[@]}" | xargs -P 2 -L 1 bash -c '
  run=build/ci/runs/char_$1_'$corner'
  mkdir -p "$run"
  '$tool' characterise --config config/ci.toml --build build/ci --family $0 --cell $1 --corner tt --temp 125 \
    --maxcap build/ci/char/tt/$0.maxcap --out build/ci/char/'$corner' > "$run/log" 2>&1 || { tail -n 20 "$run/log"; exit 255; }'

$tool liberty --config config/ci.toml --build build/ci --corner tt --temp 125 --char build/ci/char/$corner \
  --derate build/ci/lib/derate.csv --out build/ci/lib/uftex__$corner.lib
