// ============================================================================
//  solver_sweep.cpp  Every solver figure over a grid, for comparing commits
// ============================================================================
#include "config/config.hpp"
#include "liberty/header.hpp"
#include "solver/cell.hpp"

#include <algorithm>
#include <cstdio>
#include <exception>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

namespace solver = uftex::solver;

const char* const usage = "usage: uftex_solver_sweep --build DIR [--temps T,T,...]\n";

// Table temperatures of the CI sample and two points between its 25 C and 37.5 C tables
const std::vector<double> default_temperatures = {31, 25, 28.3, 37.5, -40, 125};
const std::vector<double> supplies             = {0.95, 1.2, 1.62, 1.95};   // V
const std::vector<double> slews                = {0.012, 0.1, 0.6};         // ns
const std::vector<double> loads                = {0.0007, 0.01, 0.05};      // pF

std::vector<double> number_list(const std::string& text) {
  std::vector<double> values;
  std::stringstream   stream(text);
  std::string         item;
  while (std::getline(stream, item, ',')) {
    std::size_t used = 0;
    double      value = 0;
    try {
      value = std::stod(item, &used);
    } catch (const std::exception&) {
      used = 0;
    }
    if (used == 0 || used != item.size()) throw std::runtime_error("--temps: " + item + " is not a number");
    values.push_back(value);
  }
  if (values.empty()) throw std::runtime_error("--temps is empty");
  return values;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Main
// ----------------------------------------------------------------------------
// One line a side state with every digit of its delay, transition, step and iteration counts and
// output extremes, then its DC state; a run that fails prints its message in place of the lines
int main(int argc, char** argv) {
  try {
    std::string         build;
    std::vector<double> temperatures = default_temperatures;
    for (int i = 1; i < argc; i += 2) {
      const std::string key = argv[i];
      if (i + 1 >= argc) throw std::runtime_error("bad argument " + key);
      if (key == "--build") build = argv[i + 1];
      else if (key == "--temps") temperatures = number_list(argv[i + 1]);
      else throw std::runtime_error("unknown option " + key);
    }
    if (build.empty()) throw std::runtime_error("missing --build");

    const uftex::config::Config config = uftex::config::load(build + "/config.resolved.toml");
    const std::string           corner = config.corners.at(0);
    const auto thresholds = solver::thresholds_of(uftex::liberty::read_corner_header(config.pdk_root, corner));

    for (const uftex::config::Family& family : config.families) {
      std::vector<solver::CellNetlist> netlists;
      std::vector<std::string>         devices;
      for (const std::string& cell : family.cells) {
        netlists.push_back(solver::read_cell(config.cell_dir + "/" + cell + ".sp", cell, config.devices));
        for (const std::string& device : solver::devices_of(netlists.back()))
          if (std::find(devices.begin(), devices.end(), device) == devices.end()) devices.push_back(device);
      }
      for (double temperature : temperatures) {
        const solver::DeviceTables tables = solver::load_tables(config, build + "/tables", corner, devices, temperature);
        for (const solver::CellNetlist& netlist : netlists) {
          const solver::CellSolver cell(netlist, tables, thresholds);
          for (double supply : supplies)
            for (double slew : slews)
              for (double load : loads) {
                const solver::Point point{slew * 1e-9, load * 1e-12, supply, temperature};
                try {
                  for (const solver::ArcTiming& arc : cell.arcs(point))
                    for (std::size_t s = 0; s < arc.results.size(); ++s) {
                      const solver::EdgeResult& result = arc.results[s];
                      std::printf("%s %s %s %s T=%g V=%g slew=%g load=%g delay=%.17g transition=%.17g steps=%d "
                                  "iterations=%d halvings=%d low=%.17g high=%.17g\n",
                                  netlist.name.c_str(), arc.arc.c_str(), arc.output_rises ? "rise" : "fall",
                                  arc.states[s].c_str(), temperature, supply, slew, load, result.delay,
                                  result.transition, result.steps, result.iterations, result.halvings,
                                  result.output_low, result.output_high);
                      for (const auto& [node, voltage] : result.initial)
                        std::printf("  initial %s %.17g\n", node.c_str(), voltage);
                    }
                } catch (const std::exception& error) {
                  std::printf("%s T=%g V=%g slew=%g load=%g error: %s\n", netlist.name.c_str(), temperature, supply,
                              slew, load, error.what());
                }
              }
        }
      }
    }
  } catch (const std::exception& error) {
    std::fprintf(stderr, "uftex_solver_sweep: %s\n%s", error.what(), usage);
    return 1;
  }
  return 0;
}
