#!/usr/bin/env bash
# ============================================================================
#  test_stamps.sh  Steps that make reruns after each change
# ============================================================================
# Usage: test_stamps.sh TOOL SCRATCH. The CI sample is copied to SCRATCH with a stand-in
# model tree, every job is marked done with make -t, and make -n then names the steps that
# each change would rerun. No job is run.
set -u
unset MAKEFLAGS MFLAGS MAKELEVEL
tool=$1
scratch=$2
root=$(cd "$(dirname "$0")/../.." && pwd)
misses=0

rm -rf "$scratch"
mkdir -p "$scratch/config"
cp "$tool" "$scratch/uftex"
cp -r "$root/tests/cases/stamps/models" "$scratch/models"
cp "$root/config/default.toml" "$root/config/ci.toml" "$scratch/config/"
base=$scratch/config/default.toml
sample=$scratch/config/ci.toml
build=$scratch/build

flow() {
  make --no-print-directory -C "$root" CONFIG="$sample" BUILD="$build" UFTEX="$scratch/uftex" "$@"
}

# Replaces the one line that matches; any other count is a miss
replace_line() {
  local file=$1 pattern=$2 line=$3
  if [[ $(grep -cE "$pattern" "$file") -ne 1 ]]; then
    echo "MISS: $pattern is not one line of $file"
    misses=$((misses + 1))
    return 1
  fi
  sed -i -E "s|$pattern.*|$line|" "$file"
}

# Steps with a job that make -n would run, in flow order
rerun_steps() {
  local printed steps=""
  printed=$(flow -n products 2>&1)
  grep -qE "uftex (device|device-report) " <<< "$printed" && steps+="devices "
  grep -qE "uftex (tables|table-check|table-report) " <<< "$printed" && steps+="tables "
  grep -qE "uftex (maxcap|characterise|liberty|verilog) " <<< "$printed" && steps+="characterise "
  grep -qE "uftex (study|study-report) " <<< "$printed" && steps+="study "
  grep -qE "uftex (gate|gate-report) " <<< "$printed" && steps+="gate "
  echo "${steps% }"
}

expect_rerun() {
  local what=$1 expected=$2 actual
  actual=$(rerun_steps)
  if [[ $actual == "$expected" ]]; then
    echo "ok: $what reruns [$actual]"
  else
    echo "MISS: $what reruns [$actual], expected [$expected]"
    misses=$((misses + 1))
  fi
  flow -t products > /dev/null 2>&1
}

# ----------------------------------------------------------------------------
#  Every job marked done
# ----------------------------------------------------------------------------
replace_line "$base" '^file *=' "file = \"$scratch/models/fake.lib.spice\""
flow "$build/jobs.mk" > /dev/null || { echo "MISS: no jobs.mk"; exit 1; }
grep -oE "^$build/[^:]+:" "$build/jobs.mk" | sed 's/:$//' | xargs -n 1 dirname | sort -u | xargs mkdir -p
flow -t products > /dev/null 2>&1 || { echo "MISS: make -t failed"; exit 1; }

# ----------------------------------------------------------------------------
#  Changes
# ----------------------------------------------------------------------------
expect_rerun "no change" ""

touch "$scratch/models/parameters/common.spice"
expect_rerun "a touched model file" ""

replace_line "$base" '^options *=' 'options = { reltol = 2e-3, abstol = 1e-12, gmin = 1e-12 }'
expect_rerun "reltol in the base" "devices tables characterise gate"
if grep -q 'reltol = 0.002' "$build/config.resolved.toml"; then
  echo "ok: the resolved configuration follows the base"
else
  echo "MISS: the resolved configuration misses the new reltol"
  misses=$((misses + 1))
fi

replace_line "$base" '^slew_points *=' 'slew_points = 7'
expect_rerun "liberty.slew_points" "characterise"

echo ".param threshold_shift = 0.01" >> "$scratch/models/parameters/common.spice"
expect_rerun "an included model file" "devices tables characterise gate"

replace_line "$base" '^study *=' 'study = { first = 0.90, last = 1.90, step = 0.05 }'
expect_rerun "supply.study" ""

replace_line "$base" '^probe *=' 'probe = [-55, 155]'
expect_rerun "temperatures.probe" "devices"

replace_line "$base" '^seed *=' 'seed = 131'
expect_rerun "tables.seed" "tables gate"

replace_line "$base" '^qualified *=' 'qualified = [-40, 0, 125]'
expect_rerun "qualified of the base, held by the sample" ""

replace_line "$sample" '^subset *=' 'subset = "full"'
expect_rerun "gate.subset of the sample" "gate"

echo "jobs = 1" | cat - "$sample" > "$sample.new" && mv "$sample.new" "$sample"
expect_rerun "jobs in the sample" ""

# The sample runs no study; with it switched on, only the study's own keys reach it
replace_line "$sample" '^enabled *=' 'enabled = true'
expect_rerun "the study switched on in the sample" "study"

replace_line "$base" '^study *=' 'study = { first = 0.90, last = 1.85, step = 0.05 }'
expect_rerun "supply.study with the study on" "study"

replace_line "$base" '^seed *=' 'seed = 132'
expect_rerun "tables.seed with the study on" "tables study gate"

# ----------------------------------------------------------------------------
#  Value checks: make stops on them, a diff run leaves them flagged
# ----------------------------------------------------------------------------
rm -f "$build"/devices/checks.*.ok "$build"/gate/checks.*.ok "$build"/inversion/checks.ok
for file in devices/checks.tt.txt gate/checks.tt.txt inversion/checks.txt; do
  if flow -n products 2>&1 | grep -q "uftex checks --in $build/$file "; then
    echo "ok: make stops on $file"
  else
    echo "MISS: make does not stop on $file"
    misses=$((misses + 1))
  fi
done
if flow -n products CHECKS=flag 2>&1 | grep -q "uftex checks "; then
  echo "MISS: a diff run (CHECKS=flag) stops on the checks"
  misses=$((misses + 1))
else
  echo "ok: a diff run (CHECKS=flag) leaves the checks flagged"
fi
if flow -n products CHECKS=maybe > /dev/null 2>&1; then
  echo "MISS: CHECKS=maybe is taken"
  misses=$((misses + 1))
else
  echo "ok: CHECKS=maybe fails"
fi

echo "$misses missed"
((misses == 0))
