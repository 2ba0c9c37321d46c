// ============================================================================
//  gate.hpp  Unseen-point gate of the solver against ngspice
// ============================================================================
#pragma once

#include "char/job.hpp"
#include "config/config.hpp"

#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace uftex::solver {

struct GateError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
//  Point list
// ----------------------------------------------------------------------------
struct UnseenPoint {
  std::string cell;
  std::string input;
  bool        output_rises = false;
  double      temperature  = 0;   // C
  double      supply       = 0;   // V
  double      slew         = 0;   // ns
  double      load         = 0;   // pF
  std::string subset;
  int         line = 0;
};

// Comment lines start with #, then the header line, then one point a line; anything else throws
std::vector<UnseenPoint> read_unseen_points(const std::string& path);

// "full" takes every point
std::vector<UnseenPoint> select_subset(const std::vector<UnseenPoint>& points, const std::string& subset);

// Cells with their inputs, in port order
using CellInputs = std::vector<std::pair<std::string, std::vector<std::string>>>;

// Every point names a cell and input of `cells`, and every input of every cell has a point for
// each output edge; throws naming the first that is not so
void check_coverage(const std::vector<UnseenPoint>& points, const CellInputs& cells, const std::string& source);

std::string describe(const UnseenPoint& point);

// ----------------------------------------------------------------------------
//  Comparison
// ----------------------------------------------------------------------------
constexpr double gate_share = 0.05;    // of the ngspice value
constexpr double gate_floor = 2e-12;   // s

// Error allowed against the ngspice value: 5% or 2 ps, whichever is larger
double allowed_error(double reference);

// Error as a share of the allowed error; above 1 misses the gate
double bound_share(double value, double reference);

bool extrapolated(double temperature);

// One side state of one point, both engines
struct GateRow {
  UnseenPoint point;
  std::string arc;    // A->Y
  std::string side;   // !B, or - without a side input
  double      solver_delay       = 0;   // s
  double      ngspice_delay      = 0;
  double      solver_transition  = 0;
  double      ngspice_transition = 0;

  double delay_share() const { return bound_share(solver_delay, ngspice_delay); }
  double transition_share() const { return bound_share(solver_transition, ngspice_transition); }
  bool   passes() const { return delay_share() <= 1 && transition_share() <= 1; }
};

void                 write_gate_csv(const std::string& path, const std::vector<GateRow>& rows, const std::string& source);
std::vector<GateRow> read_gate_csv(const std::string& path);

// Row of the greatest delay share and of the greatest transition share of each cell and arc,
// in the order in which the arcs first appear
struct ArcWorst {
  std::string cell;
  std::string arc;
  std::size_t delay_row      = 0;
  std::size_t transition_row = 0;
  int         rows           = 0;
};
std::vector<ArcWorst> worst_by_arc(const std::vector<GateRow>& rows);

// One line for each row that misses the gate, worst delay or transition first
std::vector<std::string> gate_misses(const std::vector<GateRow>& rows);

// Points of the list with no row
std::vector<std::string> missing_points(const std::vector<UnseenPoint>& points, const std::vector<GateRow>& rows);

// ----------------------------------------------------------------------------
//  Runs
// ----------------------------------------------------------------------------
// Every selected point of the family's cells through the solver and the characterisation bench
// (one model load). Writes every row that ran, then throws naming each point that could not run
// or, unless flag_misses is set (a diff run), missed the gate.
void run_gate(const config::Config& config, const std::string& family, const std::string& corner,
              const characterise::JobPaths& paths, const std::string& output, bool flag_misses = false);

// Joins the family results of a corner into one CSV, writes the report and CHECKS, one line a
// miss; throws on a point of the list without a row, on a garbled result and, unless
// flag_misses is set, on a miss
void run_gate_report(const config::Config& config, const std::string& corner, const std::vector<std::string>& inputs,
                     const std::string& csv, const std::string& report, const std::string& run,
                     const std::string& checks, bool flag_misses = false);

// Worst of each cell and arc, then of each family that holds a cell of the rows
std::string write_gate_report(const std::vector<GateRow>& rows, const std::string& corner, const std::string& subset,
                              const std::string& run, const std::vector<config::Family>& families = {});

}  // namespace uftex::solver
