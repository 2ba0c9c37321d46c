// ============================================================================
//  study.hpp  Solver delay and slew over supply and temperature
// ============================================================================
#pragma once

#include "config/config.hpp"
#include "solver/cell.hpp"

#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::solver {

struct StudyError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// One arc and output edge at one supply and temperature. `state` is a side state ("!B", "-"
// without side inputs) or "slowest", whose delay and slew are each the greatest over the states.
struct StudyRow {
  std::string cell;
  std::string corner;
  std::string arc;    // A->Y
  std::string edge;   // output edge, rise or fall
  std::string state;
  double      supply       = 0;   // V
  double      temperature  = 0;   // C
  double      delay        = 0;   // s
  double      slew         = 0;   // s
  bool        extrapolated = false;
};

constexpr const char* slowest_state = "slowest";

// Qualified and probe temperatures, rising
std::vector<double> study_temperatures(const config::Config& config);

// Rows of every side state, then the slowest row, of one arc and edge
std::vector<StudyRow> study_rows(const std::string& corner, const std::string& cell, const ArcTiming& timing,
                                 const Point& point, bool extrapolated);

// Every arc and edge of one cell at each supply, at one temperature; a point that the solver
// cannot run throws
std::vector<StudyRow> study_cell(const CellSolver& solver, const std::string& corner,
                                 const std::vector<double>& supplies, const Point& reference, bool extrapolated);

// Every cell of one family at one corner, reading the tables under tables_dir
std::vector<StudyRow> run_study(const config::Config& config, const std::string& family, const std::string& corner,
                                const std::string& tables_dir);

// ----------------------------------------------------------------------------
//  Files
// ----------------------------------------------------------------------------
// CSV in V, C and ns; reading a missing file, another header, a short row, a bad number or an
// extrapolation mark other than yes or no throws naming the file and line
std::string           study_csv(const std::vector<StudyRow>& rows);
std::vector<StudyRow> read_study_csv(const std::string& path);

// Figure lines of the slowest rows (name,value,unit,temperature,extrapolated,run)
std::string study_figures(const std::vector<StudyRow>& rows, const std::string& run);

// Supplies that the report tabulates: the first, the last and two evenly between them
std::vector<double> report_supplies(std::vector<double> supplies);

// Merged CSV of each corner (study_dir/CORNER.csv), gnuplot files of delay against temperature
// (study_dir/study.CELL.gp, drawing report_dir/study.CELL.png) and report_dir/study.md, from
// the family CSVs; returns the gnuplot files
std::vector<std::string> write_study_report(const std::vector<std::string>& inputs, const std::string& study_dir,
                                            const std::string& report_dir, const std::string& run);

}  // namespace uftex::solver
