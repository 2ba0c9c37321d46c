#!/usr/bin/env bash
# ============================================================================
#  caught_twice.sh  Own check and baseline diff of a fault
# ============================================================================
# Usage: caught_twice.sh device|solver. The command fails only when both the fault's own check
# and the baseline diff catch it, so that signoff counts the fault caught only then. When one
# alone catches it the command passes, and signoff reports the fault as missed.
set -uo pipefail
mode=$1
tool=build/fault-cmake/uftex

# Own check
case $mode in
  device) bash tests/faults/device_check.sh nfet_01v8 ;;
  solver) bash tests/faults/solver_gate.sh lvt ;;
  *) echo "caught_twice: unknown mode $mode"; exit 2 ;;
esac
own=$?

# Step outputs of the copy for the figure file
case $mode in
  device)
    $tool device-report --config config/ci.toml --build build/ci --corner tt --in build/ci/devices/tt \
      --out build/ci/devices --run "planted-fault copy of the CI sample" || exit 2 ;;
  solver)
    cp build/fault-gate/lvt.csv build/ci/gate/tt/lvt.csv || exit 2 ;;
esac

bash tests/faults/baseline_diff.sh > build/fault-baseline.diff 2>&1
baseline=$?
grep -v '^moved\|^added\|^removed\|^flagged' build/fault-baseline.diff
grep -m 5 '^moved\|^added\|^removed\|^flagged' build/fault-baseline.diff

if [[ $own -ne 0 && $baseline -eq 1 ]]; then
  echo "caught twice: the own check failed and the baseline diff moved"
  exit 1
fi
if [[ $own -ne 0 || $baseline -ne 0 ]]; then
  echo "caught once only: own check status $own, baseline diff status $baseline"
fi
exit 0
