// ============================================================================
//  bench.hpp  Direct ngspice bench for cell characterisation
// ============================================================================
#pragma once

#include "char/measure.hpp"
#include "ngspice/cache.hpp"
#include "ngspice/runner.hpp"

#include <optional>

#include <cstdint>
#include <string>
#include <vector>

namespace uftex::characterise {

struct CellPorts {
  std::string              name;
  std::string              netlist;
  std::vector<std::string> ports;
  std::vector<std::string> inputs;
  std::string              output;
};

// Port order from the .subckt line. VPWR, VPB, VGND and VNB are supplies, Y or X is the output.
CellPorts read_cell_ports(const std::string& netlist, const std::string& cell);

struct BenchSetup {
  std::string family;
  std::string corner;
  std::string models_file;
  std::string options_line;
  std::string temperature_mode;   // "temp" or "tnom"
  std::string template_dir;
  std::string cache_dir;
  Thresholds  thresholds;
};

struct DcResult {
  double output;           // V
  double supply_current;   // A drawn from the supply
};

struct EdgeResult {
  bool   output_rises = false;
  double delay        = 0;   // s
  double transition   = 0;   // s
  double energy       = 0;   // J from the supply over the edge window
  double charge       = 0;   // C into the switching pin over the edge window
  double window       = 0;   // s
};

// First edge: the input rises. Second edge: it falls. Each is a transient of its own.
struct PointResult {
  EdgeResult first;
  EdgeResult second;
};

struct Condition {
  double temperature = 25;   // C
  double supply      = 1.8;  // V
};

// Expected times of a point, carried from a neighbouring one
struct Expected {
  double settle            = 20e-12;  // s, input to settled output, the longer edge
  double rise_input_output = 0;       // s, output transition after the input rises, 0 unknown
  double fall_input_output = 0;       // s, after the input falls

  // Every time scaled, as from one load to a heavier one
  Expected scaled(double factor) const;
};

// Longer settle time and shorter transitions of two neighbours, so that the window is long enough
// for either and the step short enough for either
Expected cautious(const Expected& a, const Expected& b);

class Bench {
 public:
  Bench(const BenchSetup& setup, std::vector<CellPorts> cells);

  DcResult operating_point(std::size_t cell, std::uint32_t vector, const Condition& condition);

  // `scale` is the expected time from input to settled output; it is raised on a retry and
  // returned as measured, so the next point starts from it. Each edge starts from the DC
  // operating point of its own initial input vector.
  PointResult transient(std::size_t cell, int input, std::uint32_t side_state, double slew, double load,
                        const Condition& condition, double& scale);
  PointResult transient(std::size_t cell, int input, std::uint32_t side_state, double slew, double load,
                        const Condition& condition, Expected& expected);

  // One edge of a transient alone, from the DC operating point of its initial input vector.
  // `transition` is the expected output transition of the edge, 0 when unknown.
  EdgeResult edge(std::size_t cell, int input, std::uint32_t side_state, double slew, double load,
                  const Condition& condition, bool input_rises, double scale, double transition = 0);

  const std::vector<CellPorts>& cells() const { return cells_; }
  const std::string&            deck() const { return deck_; }

  double simulation_seconds = 0;   // inside ngspice analyses
  int    simulations        = 0;
  int    cache_hits         = 0;

 private:
  ngspice::Vectors         run(std::vector<std::string> commands, const std::vector<std::string>& names);
  std::vector<std::string> state(std::size_t cell, std::uint32_t vector, const Condition& condition,
                                 double load) const;
  std::string              tag(std::size_t cell) const;

  BenchSetup             setup_;
  std::vector<CellPorts> cells_;
  std::string                    deck_;
  std::optional<ngspice::Runner> runner_;
};

std::string format_number(double value);

// Time frame of one edge transient. `scale` is the expected time from input to settled output,
// `transition` the expected output transition of the edge (0 when unknown).
struct EdgeWindow {
  double start         = 0;   // s, input ramp begins
  double ramp          = 0;   // s, full-swing input ramp
  double stop          = 0;   // s, end of the analysis
  double max_step      = 0;   // s
  int    ramp_segments = 1;   // straight pieces of the ramp, each corner a breakpoint
};

EdgeWindow edge_window(double slew, double scale, double transition, const Thresholds& thresholds,
                       bool input_rises);

// alter command of a pwl source that holds `from_level` until `start`, ramps to `to_level` in
// `segments` equal straight pieces and holds it until `stop`
std::string input_wave(const std::string& source, double from_level, double to_level, double start, double ramp,
                       double stop, int segments = 1);

}  // namespace uftex::characterise
