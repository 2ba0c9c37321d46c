// ============================================================================
//  inversion.hpp  Temperature-inversion supply of every arc
// ============================================================================
#pragma once

#include "char/job.hpp"
#include "config/config.hpp"

#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace uftex::solver {

struct InversionError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
//  Gate bounds
// ----------------------------------------------------------------------------
// doc/inversion.rst gives the measurement behind each bound
constexpr int    bisection_steps  = 12;
constexpr double steep_slope      = 10e-12;    // s/V, least |dD/dV| of a root that the voltage bound judges
constexpr double difference_bound = 77e-12;    // s, solver D against ngspice D at every study supply
constexpr double root_bound       = 0.005;     // V, solver root against the ngspice root

// ----------------------------------------------------------------------------
//  Root search
// ----------------------------------------------------------------------------
struct Root {
  double supply = 0;   // V, middle of the last bracket, or the scan supply where D is exactly 0
  double low    = 0;   // V, last bracket
  double high   = 0;
  double slope  = 0;   // s/V, secant of D over the scan interval that holds the root
};

struct RootSearch {
  std::vector<double> supplies;   // scan, rising
  std::vector<double> values;     // D at each scan supply, s
  std::vector<Root>   roots;
};

using Difference = std::function<double(double supply)>;

// D at every scan supply, then `steps` bisection steps in each interval whose ends differ in
// sign. A scan supply where D is exactly 0 is a root of its own. D that is not finite throws.
RootSearch find_roots(const std::vector<double>& supplies, const Difference& difference,
                      int steps = bisection_steps);

// "1.1734 V (+20.6 ps/V)" for each root, or "none in 0.90 V to 1.95 V (D -78.7 ps at 0.90 V,
// +5.7 ps at 1.95 V)"
std::string describe_roots(const RootSearch& search);

// ----------------------------------------------------------------------------
//  Arc results
// ----------------------------------------------------------------------------
struct ArcDelays {
  double cold = 0;   // s, slowest side state
  double hot  = 0;
};

struct ArcInversion {
  std::string engine;   // solver or ngspice
  std::string cell;
  std::string corner;
  std::string arc;      // A->Y
  std::string edge;     // output edge, rise or fall
  std::map<double, ArcDelays> delays;   // every supply run, scan and bisection
  RootSearch search;

  std::string name() const { return cell + " " + arc + " " + edge; }
};

// Scan and bisection of one arc and edge from the slowest delay at the cold and hot ends; a
// failed run at any supply throws naming the arc, the engine and the supply
ArcInversion invert_arc(const std::string& engine, const std::string& cell, const std::string& corner,
                        const std::string& arc, const std::string& edge, const std::vector<double>& supplies,
                        const std::function<ArcDelays(double supply)>& delays);

// CSV in V and ps; reading a missing file, another header, a short row or a bad number throws
// naming the file and line
std::string               inversion_csv(const std::vector<ArcInversion>& arcs);
std::vector<ArcInversion> read_inversion_csv(const std::string& path);

// ----------------------------------------------------------------------------
//  Gates
// ----------------------------------------------------------------------------
struct Bounds {
  double difference = difference_bound;   // s
  double root       = root_bound;         // V
  double steep      = steep_slope;        // s/V
};

struct ArcComparison {
  std::string cell, corner, arc, edge;
  double      worst_difference = 0;   // s, solver D less ngspice D with the greatest magnitude
  double      worst_supply     = 0;   // V
  std::vector<double>      root_errors;   // V, solver less ngspice, root by root when the counts agree
  std::vector<std::string> misses;        // one line a missed gate, naming the arc
  std::vector<std::string> shallow;       // ngspice roots below the steep slope

  std::string name() const { return cell + " " + arc + " " + edge; }
};

// The three gates on one arc: the same number of roots, D within the difference bound at every
// scan supply (each engine must hold every one), and each steep ngspice root matched within the
// root bound
ArcComparison compare_arc(const ArcInversion& solver, const ArcInversion& ngspice,
                          const std::vector<double>& supplies, const Bounds& bounds = {});

// Pairs the arcs of both engines; an arc of one engine without the other, or a configured cell
// without an arc, is a miss naming it
std::vector<ArcComparison> compare_all(const std::vector<ArcInversion>& arcs, const std::vector<double>& supplies,
                                       const std::vector<std::string>& cells, const Bounds& bounds = {});

// ----------------------------------------------------------------------------
//  Runs
// ----------------------------------------------------------------------------
// Every arc and output edge of the family's cells by one engine: "solver" on the tables under
// the build, or "ngspice" through the characterisation bench (one model load). Writes the arcs
// that ran, then throws naming each that failed.
void run_inversion(const config::Config& config, const std::string& family, const std::string& corner,
                   const std::string& engine, const characterise::JobPaths& paths, const std::string& output);

// Joins the results of both engines into inversion_dir/inversion.csv, writes report_dir/inversion.md,
// one gnuplot file a cell (inversion_dir/inversion.CELL.gp drawing report_dir/inversion.CELL.png),
// the figures of the comparison (inversion_dir/comparison.figures.csv, a missed arc flagged) and
// inversion_dir/checks.txt with one line a miss. Then throws on any miss unless flag_misses is
// set (a diff run); returns the gnuplot files.
std::vector<std::string> run_inversion_report(const config::Config& config, const std::vector<std::string>& inputs,
                                              const std::string& inversion_dir, const std::string& report_dir,
                                              const std::string& run, bool flag_misses = false);

std::string write_inversion_report(const std::vector<ArcInversion>& arcs,
                                   const std::vector<ArcComparison>& comparisons,
                                   const std::vector<double>& supplies, const std::string& run,
                                   const Bounds& bounds = {});

}  // namespace uftex::solver
