#!/usr/bin/env bash
# ============================================================================
#  test_derate_check.sh  OpenSTA read-back of the derate on test libraries
# ============================================================================
# Usage: test_derate_check.sh TOOL. Runs uftex derate-check, and so OpenSTA, on the libraries
# of tests/cases/liberty/derate and on copies with a planted fault of tests/faults.
set -u
tool=$1
root=$(cd "$(dirname "$0")/../.." && pwd)
cases=$root/tests/cases/liberty/derate
config=$root/tests/cases/config/derate.toml
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
misses=0

expect() {
  local what=$1
  shift
  if "$@"; then echo "ok: $what"; else echo "MISS: $what"; misses=$((misses + 1)); fi
}

holds() { grep -qF -- "$2" "$1"; }

# Fresh build folder with the case files, less a fault patch when one is named
prepare() {
  local build=$scratch/$1 patch=${2:-}
  rm -rf "$build"
  mkdir -p "$build/lib"
  cp "$cases"/*.lib "$cases/derate.csv" "$build/lib/"
  if [[ -n $patch ]]; then
    if ! patch -s -p1 -d "$build/lib" < "$root/tests/faults/$patch"; then
      echo "MISS: $patch does not apply"
      misses=$((misses + 1))
    fi
  fi
}

check() {
  local build=$scratch/$1
  shift
  "$tool" derate-check --config "$config" --build "$build" "$@" > "$build/out" 2>&1
}

# ----------------------------------------------------------------------------
#  Test libraries as written
# ----------------------------------------------------------------------------
prepare good
check good
expect "the test libraries pass" test $? -eq 0
expect "the hand calculation is printed" \
  holds "$scratch/good/out" "hand calculation uftex__inv_svt cell_rise A->Y at -40 C"
expect "derate_sta.csv holds 16 rows" test "$(tail -n +2 "$scratch/good/lib/derate_sta.csv" | wc -l)" -eq 16
expect "the netlist holds both cells" \
  holds "$scratch/good/sta/derate.tt_025C_1v80.v" "uftex__nand2_svt u_uftex__nand2_svt"
# A->Y of uftex__nand2_svt has the slower rise_transition at -40 C in the test library, so a slew
# read from the output pin instead of the arc fails the run above
expect "the rise_transition row names B->Y" \
  holds "$scratch/good/lib/derate_sta.csv" "tt,svt,uftex__nand2_svt,rise_transition,B->Y,-40,"

# ----------------------------------------------------------------------------
#  Planted faults
# ----------------------------------------------------------------------------
prepare double derate_k_double.patch
check double
expect "a doubled factor fails" test $? -ne 0
expect "a doubled factor is named" \
  holds "$scratch/double/out" "uftex__inv_svt cell_rise: k_temp -0.0027908612 in the library"

prepare sign derate_k_sign.patch
check sign
expect "a flipped sign fails" test $? -ne 0
expect "a flipped sign is named" holds "$scratch/sign/out" "k_temp 0.0013954306 in the library"

prepare group derate_missing_group.patch
check group
expect "an OpenSTA warning fails" test $? -ne 0
expect "the warning is quoted" holds "$scratch/group/out" "scaling_factors uftex__nand2_svt_derate not found"

# ----------------------------------------------------------------------------
#  Missing inputs
# ----------------------------------------------------------------------------
prepare nocell
grep -v uftex__nand2_svt "$cases/derate.csv" > "$scratch/nocell/lib/derate.csv"
check nocell
expect "a cell without derate rows fails" test $? -ne 0
expect "the cell is named" holds "$scratch/nocell/out" "cell uftex__nand2_svt has no row"

prepare nolibrary
rm "$scratch/nolibrary/lib/uftex__tt_125C_1v80.lib"
check nolibrary
expect "a missing library fails" test $? -ne 0
expect "the library is named" \
  holds "$scratch/nolibrary/out" "missing library $scratch/nolibrary/lib/uftex__tt_125C_1v80.lib"

prepare nosta
check nosta --sta "$scratch/no-sta"
expect "a missing OpenSTA fails" test $? -ne 0

echo "$misses misses"
[[ $misses -eq 0 ]]
