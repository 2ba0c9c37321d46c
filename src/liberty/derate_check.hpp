// ============================================================================
//  derate_check.hpp  OpenSTA read-back of the temperature derate
// ============================================================================
#pragma once

#include "config/config.hpp"
#include "liberty/derate.hpp"

#include <map>
#include <ostream>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::liberty {

struct DerateCheckError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
//  derate.csv
// ----------------------------------------------------------------------------
// Rows of the fit's derate.csv; a missing or unreadable file, or any row that read_derate_csv
// refuses, throws naming the file and line
std::vector<DerateRow> load_derate_csv(const std::string& path);

// ----------------------------------------------------------------------------
//  OpenSTA output of sta/derate.tcl
// ----------------------------------------------------------------------------
struct StaValue {
  std::string conditions;     // operating_conditions name, or "default"
  std::string cell;
  std::string arc;
  std::string figure;
  double      value = 0;      // ns
};

struct StaLog {
  std::string           library;
  std::vector<StaValue> values;
};

// Any OpenSTA warning or error, any line of another form, a repeated value, no value, or an
// output that stops before its end line throws naming the source and line
StaLog parse_sta_log(const std::string& text, const std::string& source);

// As parse_sta_log; a missing or empty file throws
StaLog read_sta_log(const std::string& path);

// A value that the log lacks throws
double sta_value(const StaLog& log, const std::string& conditions, const std::string& cell, const std::string& arc,
                 const std::string& figure);

// ----------------------------------------------------------------------------
//  Temperature factors of a written library
// ----------------------------------------------------------------------------
struct LibraryFactors {
  double                                               nom_temperature = 0;
  std::map<std::string, std::map<std::string, double>> cells;   // cell, figure -> k_temp
};

// A cell's scaling_factors attribute that names no group, a garbled line inside a group, or a
// library without nom_temperature throws with the file and line
LibraryFactors read_library_factors(const std::string& path);

// ----------------------------------------------------------------------------
//  Factor check
// ----------------------------------------------------------------------------
// Liberty's linear form, value(T) = value(nom) (1 + k (T - nom)), against OpenSTA's value.
// Limit is a share of the expected value.
constexpr double factor_limit = 1e-3;

// Largest difference between k_temp of derate.csv and of the library, per C. derate.csv carries
// nine significant digits and the library ten decimals.
constexpr double k_temp_limit = 1e-9;

struct FactorCheck {
  double expected = 0;   // ns
  double error    = 0;   // (OpenSTA - expected) / expected
  bool   passes   = false;
};

FactorCheck check_factor(double sta, double nominal, double k_temp, double temperature, double nom_temperature);

// ----------------------------------------------------------------------------
//  Comparison with the library of each temperature
// ----------------------------------------------------------------------------
struct DerateComparison {
  std::string corner;
  std::string family;
  std::string cell;
  std::string figure;
  std::string arc;
  double      temperature   = 0;
  double      derated       = 0;   // ns, 25 C library under that temperature's conditions
  double      characterised = 0;   // ns, library of that temperature
  bool        extrapolated  = false;
  std::string run;
};

std::string comparison_csv(const std::vector<DerateComparison>& rows);

// derate_sta.csv as comparison_csv writes it; a garbled line throws with the file and line
std::vector<DerateComparison> read_comparison_csv(const std::string& text, const std::string& where);

// Row of the largest difference as a share of the characterised value, either sign; null when
// there is no row
const DerateComparison* largest_difference(const std::vector<DerateComparison>& rows);

// Runs OpenSTA on every qualified library of each corner under build/lib, checks the factors
// against derate.csv and writes build/lib/derate_sta.csv. Any failed read-back or factor check
// throws after every row has been tried.
void run_derate_check(const config::Config& config, const std::string& build, const std::string& sta,
                      std::ostream& out);

}  // namespace uftex::liberty
