// ============================================================================
//  config.hpp  Run configuration with base files resolved
// ============================================================================
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace uftex::config {

struct ConfigError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Family {
  std::string              name;
  std::string              nfet;
  std::string              pfet;
  std::vector<std::string> cells;
  std::vector<double>      areas;
};

// Family name of the kit cells in mappings, path files and results; no project family may take it
inline const std::string kit_family = "kit";

struct Device {
  std::string name;      // nfet_01v8
  std::string model;     // sky130_fd_pr__nfet_01v8
  bool        p_channel = false;
  double      width     = 0;   // um
  double      length    = 0;   // um
  double      supply    = 0;   // V
};

struct Config {
  std::string              source_path;
  std::string              resolved_text;
  std::vector<std::string> files;   // the named file, then its bases

  std::string                                 models_file;
  std::vector<std::string>                    corners;
  std::vector<std::pair<std::string, double>> options;
  std::string                                 temperature_mode;

  std::vector<double> qualified;
  std::vector<double> probe;

  double              supply_nominal = 0;
  std::vector<double> study_supplies;
  bool                study_enabled = false;   // solver study, with tables at the probes
  int                 jobs = 0;

  // Characterisation grids, in the kit header's units (ns, pF)
  double                   slew_first  = 0;
  double                   slew_last   = 0;
  int                      slew_points = 0;
  double                   load_first  = 0;
  int                      load_points = 0;
  double                   reference_slew = 0;
  double                   reference_load = 0;
  bool                     probe_libraries = false;   // libraries at the probe temperatures too

  // Delay and slew figures of the diff are read off every arc's tables at these points, so that
  // a change of max_capacitance does not rename them; a cell may name loads of its own
  std::vector<double>                        comparison_slews;   // ns
  std::vector<double>                        comparison_loads;   // pF
  std::map<std::string, std::vector<double>> comparison_cell_loads;
  std::vector<Family>      families;
  std::vector<Device>      devices;

  // Table checks
  std::vector<std::string> table_devices;
  std::vector<double>      table_temperatures;   // empty: the qualified ones and their midpoints
  double                   table_span = 0;       // C, widest interval that the solver interpolates across
  int           table_check_points = 0;
  unsigned long table_seed         = 0;

  // Unseen-point gate of the solver: the list and the subset of its rows that runs ("full" runs
  // every row)
  std::string gate_points;
  std::string gate_subset;

  // Current below which a device figure follows gmin, A
  double current_floor = 0;

  // Largest residual of the equation 1.7 fit per device and method, V ("nfet_01v8/vth_sd")
  std::map<std::string, double> residual_bounds;
  std::vector<std::string> exclude;

  // Kit cells by full name and the shipped corners at which they are characterised
  std::vector<std::string> kit_cells;
  std::vector<std::string> kit_corners;

  std::string pdk_root;
  std::string cell_dir;

  const Family& family(const std::string& name) const;
  const std::vector<std::string>& family_cells(const std::string& name) const;   // kit_cells for "kit"
  const Device& device(const std::string& name) const;
  bool          excluded(const std::string& cell, const std::string& library) const;
  const std::vector<double>& comparison_loads_of(const std::string& cell) const;
  std::string   options_line() const;
  double        gmin() const;   // S, ngspice's 1e-12 when the options leave it out
};

// Reads FILE, follows `base = "..."` chains and applies each file's keys over its base
Config load(const std::string& path);

// Kit-style corner name, for example tt_n40C_1v80
std::string corner_name(const std::string& process, double temperature, double supply);

std::string expand_variables(const std::string& text);

}  // namespace uftex::config
