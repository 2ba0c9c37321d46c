#!/usr/bin/env bash
# ============================================================================
#  test_derate_check.sh  OpenSTA read-back of the derate on written test libraries
# ============================================================================
# Usage: test_derate_check.sh TOOL. The tool fits the derate and writes the libraries of the
# hand-made characterisation outputs in tests/cases/liberty/derate, then uftex derate-check, and
# so OpenSTA, runs on them and on copies with a planted fault of tests/faults.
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

# ----------------------------------------------------------------------------
#  Libraries written by the project's own steps
# ----------------------------------------------------------------------------
written=$scratch/written
mkdir -p "$written/lib"
cp -r "$cases/char" "$written/"
"$tool" derate --config "$config" --build "$written" --out "$written/lib/derate.csv" --run "test_derate_check.sh" \
  > "$scratch/write.log" 2>&1
status=$?
for name in tt_n40C_1v80:-40 tt_025C_1v80:25 tt_125C_1v80:125; do
  "$tool" liberty --config "$config" --build "$written" --corner tt --temp "${name#*:}" \
    --char "$written/char/${name%%:*}" --derate "$written/lib/derate.csv" \
    --out "$written/lib/uftex__${name%%:*}.lib" >> "$scratch/write.log" 2>&1 || status=1
done
expect "the fit and the libraries are written" test $status -eq 0
[[ $status -eq 0 ]] || cat "$scratch/write.log"

# Fresh build folder with the written libraries, with a fault patch applied when one is named
prepare() {
  local build=$scratch/$1 patch=${2:-}
  rm -rf "$build"
  mkdir -p "$build"
  cp -r "$written/lib" "$build/"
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
#  Libraries as written
# ----------------------------------------------------------------------------
prepare good
check good
expect "the written libraries pass" test $? -eq 0
expect "the hand calculation is printed" \
  holds "$scratch/good/out" "hand calculation uftex__inv_svt cell_rise A->Y at -40 C"
expect "derate_sta.csv holds 16 rows" test "$(tail -n +2 "$scratch/good/lib/derate_sta.csv" | wc -l)" -eq 16
expect "the netlist holds both cells" \
  holds "$scratch/good/sta/derate.tt_025C_1v80.v" "uftex__nand2_svt u_uftex__nand2_svt"
# A->Y of uftex__nand2_svt has the slower rise_transition at -40 C in the test cases, so a slew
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
grep -v uftex__nand2_svt "$written/lib/derate.csv" > "$scratch/nocell/lib/derate.csv"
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
