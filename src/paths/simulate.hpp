// ============================================================================
//  simulate.hpp  Transistor-level run of a timed path
// ============================================================================
#pragma once

#include "config/config.hpp"
#include "paths/path.hpp"

#include <map>
#include <string>
#include <vector>

namespace uftex::paths {

// Largest share by which the STA path delay may differ from the simulated one
constexpr double path_bound = 0.10;

// (STA - ngspice) / ngspice; a simulated delay that is not positive throws
double path_error(double sta_delay, double spice_delay);
bool   within_bound(double error);

struct PathResult {
  std::string family;
  std::string library;
  std::string path;           // "b[0] fall -> s[3] fall"
  std::string cells;
  double      sta_delay    = 0;   // s
  double      spice_delay  = 0;   // s
  double      error        = 0;
  std::string vector;
  int         false_paths  = 0;   // longer listed paths that no vector sensitises
  double      longest_sta  = 0;   // s, STA delay of the first listed path
  double      max_step     = 0;   // s
  double      halved_delay = 0;   // s, with half the step; 0 when not run
};

// Index of the result with the largest |error|; the first wins a tie. None throws.
std::size_t worst_result(const std::vector<PathResult>& results);

std::string result_header();
std::string result_line(const PathResult& result);
std::vector<PathResult> read_results(const std::string& file);

// ----------------------------------------------------------------------------
//  Library conditions
// ----------------------------------------------------------------------------
struct LibraryConditions {
  std::string name;          // uftex__tt_025C_1v80 or uftex_hd__tt_025C_1v80
  std::string corner;        // tt_025C_1v80
  std::string process;       // tt
  double      temperature = 0;
  double      voltage     = 0;
  bool        kit         = false;   // a library of the kit cells, uftex_hd__CORNER
};

// Library name, nom_temperature and nom_voltage, read before the first cell group. The name
// must be uftex__CORNER or uftex_hd__CORNER with the corner that the two values give.
LibraryConditions read_library_conditions(const std::string& file);

// The library must be one that the configuration builds for the family: a project library at a
// process of [models] corners and the nominal supply for a project family, or a kit library at
// one of [kit] corners for the kit family. Anything else throws.
void check_library(const config::Config& config, const LibraryConditions& library, const std::string& family);

// ----------------------------------------------------------------------------
//  Run
// ----------------------------------------------------------------------------
struct PathRun {
  std::string library;
  std::string family;
  std::string build;                // run folder; the kit cells' netlists are under its runs/
  std::string netlist;
  std::string path;
  std::string constraints;
  std::string templates;
  std::string cache_dir;
  std::string deck_copy;            // written there when not empty
  bool        step_check = false;   // a second run with half the step
};

struct PathDeck {
  std::string              text;
  std::string              start_source;   // "@vn_b_0_"
  std::string              start_node;
  std::string              end_node;
  std::vector<std::string> path_nodes;     // node of every path row, "0" or "vpwr" for a constant
};

// Every instance as its cell subcircuit from `netlists` (cell -> SPICE file), every input held
// by a source at the library's supply, the start input's source a placeholder pwl that each run
// sets, and every output loaded
PathDeck path_deck(const config::Config& config, const Logic& logic, const TimedPath& path,
                   const LibraryConditions& library, const std::string& family,
                   const std::map<std::string, std::string>& netlists, double load, std::uint64_t vector,
                   const std::string& templates);

// Simulates the path and returns its result; the bound is not applied here
PathResult simulate_path(const config::Config& config, const PathRun& run);

}  // namespace uftex::paths
