# ============================================================================
#  check_functions.sh  Open items and test counts of make check
# ============================================================================
# Sourced by run_checks.sh and by tests/shell/test_check_functions.sh
passed=0
failed=0

count() {
  local what=$1 good=$2 bad=$3
  passed=$((passed + good))
  failed=$((failed + bad))
  echo "check: $what: $good passed, $bad failed"
}

# ----------------------------------------------------------------------------
#  Open items
# ----------------------------------------------------------------------------
# A missing or unreadable list fails, a list without rows does not
print_pending() {
  local file=$1 rows status
  if [[ ! -f $file || ! -r $file ]]; then
    echo "check: $file is missing"
    return 1
  fi
  rows=$(grep -v -e '^#' -e '^[[:space:]]*$' "$file")
  status=$?
  if ((status > 1)); then
    echo "check: $file cannot be read"
    return 1
  fi
  if [[ -z $rows ]]; then echo "(no rows)"; else printf '%s\n' "$rows"; fi
}

# ----------------------------------------------------------------------------
#  Test counts
# ----------------------------------------------------------------------------
# ctest counts a skipped test as passed and leaves a disabled one out of its total, so both
# are taken from its list of tests that did not run and counted as failed by name.
count_ctest() {
  local what=$1 log=$2 summary bad total skipped=0 disabled=0 line
  summary=$(grep -E '^[0-9]+% tests passed, [0-9]+ tests failed out of [0-9]+' "$log" | tail -n 1)
  if [[ ! $summary =~ ([0-9]+)\ tests\ failed\ out\ of\ ([0-9]+) ]]; then
    count "$what (no ctest summary)" 0 1
    return
  fi
  bad=${BASH_REMATCH[1]}
  total=${BASH_REMATCH[2]}
  while IFS= read -r line; do
    [[ $line =~ ^[[:space:]]*[0-9]+\ -\ (.*)\ \((.*)\)$ ]] || continue
    echo "check: $what: ${BASH_REMATCH[1]} did not run (${BASH_REMATCH[2]}), counted as failed"
    if [[ ${BASH_REMATCH[2]} == Disabled ]]; then disabled=$((disabled + 1)); else skipped=$((skipped + 1)); fi
  done < <(sed -n '/^The following tests did not run:/,/^$/p' "$log")
  count "$what" $((total - bad - skipped)) $((bad + skipped + disabled))
}

# GoogleTest leaves skipped tests out of its PASSED and FAILED counts
count_gtest() {
  local what=$1 log=$2 good bad name skipped=0
  good=$(sed -n 's/^\[  PASSED  \] \([0-9]*\) test.*/\1/p' "$log" | tail -n 1)
  bad=$(sed -n 's/^\[  FAILED  \] \([0-9]*\) test.*/\1/p' "$log" | tail -n 1)
  if [[ -z $good && -z $bad ]]; then
    count "$what (no gtest summary)" 0 1
    return
  fi
  while IFS= read -r name; do
    echo "check: $what: $name was skipped, counted as failed"
    skipped=$((skipped + 1))
  done < <(sed -n 's/^\[  SKIPPED \] \([A-Za-z_][^ ]*\).*/\1/p' "$log" | sort -u)
  count "$what" "${good:-0}" $((${bad:-0} + skipped))
}
