#!/usr/bin/env bash
# ============================================================================
#  step.sh  Benchmark of one step of the default run, empty cache
# ============================================================================
# Budgets on 8 cores: devices 2 min, tables 6 min, liberty 5 min (max_capacitance and
# characterisation of both families at the 8 qualified temperatures, then the libraries and
# Verilog models), kit 12 min (the six kit cells at the six shipped corners, one job a cell and
# corner, then one library a corner). Each run starts from an empty build folder, so every
# analysis is simulated.
# Usage: bench/step.sh devices|tables|liberty|kit [RUNS]
#
# bench/step.sh solver [OPTIONS] times every solver edge at one point at 31 C against the
# ngspice bench on the tables of BUILD (build/ci unless set), which make tables
# CONFIG=config/ci.toml BUILD=build/ci writes. OPTIONS go to uftex_solver_bench, and
# --engines solver leaves ngspice out, for a callgrind count of the solver edges.
set -euo pipefail
cd "$(dirname "$0")/.."
step=${1:?usage: bench/step.sh devices|tables|liberty|kit [RUNS] | solver [OPTIONS]}
make --no-print-directory tool > /dev/null

if [[ $step == solver ]]; then
  build=${BUILD:-build/ci}
  if [[ ! -f $build/config.resolved.toml || ! -d $build/tables ]]; then
    echo "bench/step.sh solver: no tables in $build (make tables CONFIG=config/ci.toml BUILD=$build)" >&2
    exit 1
  fi
  cmake --build build/cmake --target uftex_solver_bench > /dev/null
  echo "load: $(uptime)"
  build/cmake/uftex_solver_bench --build "$build" "${@:2}"
  exit
fi

runs=${2:-3}

echo "load: $(uptime)"
for run in $(seq 1 "$runs"); do
  folder=$(mktemp -d)
  /usr/bin/time -f "$step run $run: %e s wall, %U s user, %M kB largest process" \
    make --no-print-directory -s -j "$(nproc)" "$step" BUILD="$folder" > /dev/null
  rm -rf "$folder"
done
echo "cores: $(nproc)"
