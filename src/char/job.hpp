// ============================================================================
//  job.hpp  Characterisation, max_capacitance and library jobs
// ============================================================================
#pragma once

#include "char/bench.hpp"
#include "char/logic.hpp"
#include "liberty/header.hpp"
#include "config/config.hpp"
#include "config/stamp.hpp"
#include "kit/corner.hpp"
#include "kit/netlist.hpp"
#include "liberty/model.hpp"

#include <set>
#include <string>
#include <vector>

namespace uftex::characterise {

struct JobPaths {
  std::string build;      // build directory
  std::string templates;  // spice/
};

// Geometric series of `points` values from first to last
std::vector<double> geometric(double first, double last, int points);

// Geometric middle of an interval, rounded as index values are written. A grid-cell centre and
// the index value that a split of its interval adds are the same number, so a centre that is
// simulated once serves as a grid point after the split.
double geometric_middle(double low, double high);

// Axis with each listed interval split at its geometric middle, sorted; unchanged when the
// splits would take it past `limit` points. An interval that does not exist throws.
std::vector<double> split_axis(const std::vector<double>& axis, const std::set<std::size_t>& intervals,
                               std::size_t limit);

// Worst of the sensitising side states, point by point. Tables must share their shape.
liberty::Table greatest_of(const std::vector<liberty::Table>& tables);

// Bench of one family's cells at one corner, with the header's thresholds
Bench make_bench(const config::Config& config, const config::Family& family, const std::string& corner,
                 const liberty::KitHeader& header, const JobPaths& paths);

// Bench of the given cells on the models section of `process`; `title` names the deck
Bench make_bench(const config::Config& config, const std::string& title, const std::string& process,
                 const std::vector<CellPorts>& cells, const liberty::KitHeader& header, const JobPaths& paths);

// Output level at every input vector by DC operating point; an output that is not within 10%
// of a rail throws
TruthTable truth_table(Bench& bench, std::size_t cell, const Condition& condition);

// Load (F) at which the slower output transition of the cell reaches `target` (s) with a `slew`
// (s) input, least over every arc, side state and condition; `unit` (F) sets the first guesses
double least_max_capacitance(Bench& bench, std::size_t cell, const std::vector<Condition>& conditions,
                             double target, double slew, double unit);

// Load at which the slowest output transition reaches default_max_transition, over every
// temperature of the configuration; writes "cell value" lines in the header's capacitance unit
void run_max_capacitance(const config::Config& config, const std::string& family, const std::string& corner,
                         const JobPaths& paths, const std::string& output);

// One cell of a family at one corner and temperature; writes CELL.cell (a Liberty cell group),
// CELL.figures.csv, CELL.specify, CELL.arcs, CELL.reference and CELL.timing into the output folder.
// The bench deck holds that cell alone, because the idle cells of a family deck are solved at
// every time step too and double the cost of an analysis.
void run_characterise(const config::Config& config, const std::string& family, const std::string& cell,
                      const std::string& corner, double temperature, const std::string& max_capacitance_file,
                      const JobPaths& paths, const std::string& output_dir);

// Library of every configured cell that is not excluded, from the cell groups of one corner.
// An arc whose CELL.arcs error exceeds the arcs bound is left out and named in the header
// comment; one without its row on the pending list stops the step. Each cell carries its
// temperature derate from derate.csv, and the library an operating_conditions group for every
// other library temperature.
void run_library(const config::Config& config, const std::string& corner, double temperature,
                 const std::string& char_dir, const std::string& derate_path, const std::string& pending_path,
                 const std::string& output);

// Verilog models with a specify block from the reference-condition delays of one corner
void run_verilog(const config::Config& config, const std::string& char_dir, const std::string& output_dir);

// ----------------------------------------------------------------------------
//  Kit cells
// ----------------------------------------------------------------------------
// One kit cell at one shipped corner. The models section, temperature and supply come from the
// corner's name, never from the configuration's supply or temperatures.
struct KitJob {
  kit::KitCorner corner;
  kit::KitCell   cell;
  Condition      condition;
  std::string    header_path;   // the kit's Liberty file of the corner
  double         area = 0;      // um2, SIZE of the kit's LEF macro
};

// A corner that the kit does not ship, a cell that its SPICE lacks and a device outside the
// bench's kit flavours throw; no other corner or cell is taken in their place
KitJob plan_kit_job(const config::Config& config, const std::string& cell, const std::string& corner);

// Writes the cell's .subckt to NETLIST_DIR/CELL.sp, finds its max_capacitance at the corner
// (CELL.maxcap) and characterises it as run_characterise does a project cell, into output_dir
void run_kit_cell(const config::Config& config, const std::string& cell, const std::string& corner,
                  const JobPaths& paths, const std::string& netlist_dir, const std::string& output_dir);

// Name of the kit-cell library of one corner, uftex_hd__tt_025C_1v80
std::string kit_library_name(const std::string& corner);

std::string kit_library_path(const std::string& build, const std::string& corner);

// Run folder of one kit-cell job, which also holds the cell's netlist as CELL.sp
std::string kit_run_dir(const std::string& build, const std::string& cell, const std::string& corner);

// Library of the configured kit cells at one corner, with the header of the kit's own library of
// that corner. Missed arcs and excluded cells are left out as in run_library.
void run_kit_library(const config::Config& config, const std::string& corner, const std::string& char_dir,
                     const std::string& pending_path, const std::string& output);

// Make fragment with one rule per job
std::string job_rules(const config::Config& config, const std::string& config_path, const std::string& build,
                      const std::string& tool);

}  // namespace uftex::characterise
