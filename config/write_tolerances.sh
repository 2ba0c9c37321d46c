#!/usr/bin/env bash
# ============================================================================
#  write_tolerances.sh  config/tolerances.toml from the measured reltol spread
# ============================================================================
# Runs the default run at reltol 1e-3 (config/default.toml) and 1e-4 (config/variants/reltol.toml),
# measures the spread of every kind of config/kinds.toml with uftex spread, and writes each
# tolerance a quarter above its spread, rounded up to two significant digits, with a relative
# floor of 1e-8 for the ten significant digits of a figure file. The default run is used rather
# than the CI sample, whose one kit corner and few gate points under-read the spread of a full
# run by up to 8.5 times. Both runs take about half an hour on eight cores.
set -euo pipefail
cd "$(dirname "$0")/.."
tool=build/cmake/uftex
jobs=$(nproc)

make --no-print-directory tool
make --no-print-directory -j "$jobs" products CONFIG=config/default.toml BUILD=build/default
make --no-print-directory -j "$jobs" products CONFIG=config/variants/reltol.toml BUILD=build/reltol
commit=$(git rev-parse --short HEAD 2>/dev/null || echo none)
"$tool" spread build/default/figures.csv build/reltol/figures.csv --tolerances config/kinds.toml \
  > build/reltol/spread.csv

awk -F, -v commit="$commit" '
  function up(x,    e, m) {
    if (x <= 0) return 0
    e = int(log(x) / log(10)); if (10 ^ e > x) e--
    m = x / 10 ^ (e - 1)
    if (m > int(m)) m = int(m) + 1
    return sprintf("%.2g", m * 10 ^ (e - 1))
  }
  FNR == 1 && NR == 1 { next }
  NR == FNR {
    count[$1] = $2; relative[$1] = $3; relative_at[$1] = $4; floor_of[$1] = $5
    absolute[$1] = $6; absolute_at[$1] = $7; tokens[$1] = $8
    next
  }
  FNR <= 3 {
    sub(/kinds.toml  Figure kinds of the regression diff/, "tolerances.toml  Diff tolerance of every figure kind")
    print; next
  }
  FNR == 4 {
    print "# Written by config/write_tolerances.sh from config/kinds.toml and the spread between make on"
    print "# config/default.toml (reltol 1e-3) and on config/variants/reltol.toml (reltol 1e-4) at commit"
    print "# " commit ". A figure moves when |B - A| > max(relative |A|, absolute). Each tolerance is its"
    print "# spread with a quarter added, rounded up to two significant digits. Figures under a tenth of"
    print "# the median |A| of their kind set the absolute part, the others the relative part. A"
    print "# relative tolerance is never under 1e-8, ten times the resolution of the ten significant"
    print "# digits that a figure file holds."
    skip = 1; next
  }
  skip && /^#/ { next }
  { skip = 0 }
  /^name / { name = $0; gsub(/.*= *"|".*/, "", name); source = name
             if (count[name] == 0 && name == "study_delay") source = "gate_delay"
             if (count[name] == 0 && name == "study_slew") source = "gate_slew" }
  /^unit / { unit = $0; gsub(/.*= *"|".*/, "", unit) }
  /^relative / { r = up(1.25 * relative[source]); if (r + 0 < 1e-8) r = "1e-08"; printf "relative = %s\n", r; next }
  /^absolute / { printf "absolute = %s\n", up(1.25 * absolute[source]); next }
  /^measured / {
    text = "reltol 1e-4 against 1e-3 on the default run at commit " commit ", " count[source] " figures"
    if (source != name) text = text " of " source ", because the run holds no " name " figure"
    text = text ": largest relative change " sprintf("%.3g", relative[source])
    if (relative_at[source] != "") text = text " (" relative_at[source] ")"
    text = text "; largest change of a figure under " sprintf("%.3g", floor_of[source]) " " unit ": "
    text = text sprintf("%.3g", absolute[source]) " " unit
    if (absolute_at[source] != "") text = text " (" absolute_at[source] ")"
    if (tokens[source] > 0) text = text "; " tokens[source] " below_floor values changed"
    printf "measured = \"%s\"\n", text; next
  }
  { print }
' build/reltol/spread.csv config/kinds.toml > config/tolerances.toml
echo "write_tolerances: config/tolerances.toml written from build/reltol/spread.csv"
