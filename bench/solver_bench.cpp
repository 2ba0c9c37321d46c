// ============================================================================
//  solver_bench.cpp  Solver edge time against the ngspice bench
// ============================================================================
#include "char/bench.hpp"
#include "char/logic.hpp"
#include "config/config.hpp"
#include "liberty/header.hpp"
#include "solver/cell.hpp"

#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>
#include <string>
#include <vector>

namespace {

namespace fs = std::filesystem;
namespace solver = uftex::solver;
namespace characterise = uftex::characterise;
using Clock = std::chrono::steady_clock;

const char* const usage =
    "usage: uftex_solver_bench --build DIR [--temp T] [--slew NS] [--load PF] [--supply V] [--corner K]\n"
    "                          [--family F] [--engines both|solver]\n";

struct Options {
  std::string build;
  std::string corner;
  std::string family;
  bool        ngspice     = true;     // false times the solver alone, as under callgrind
  double      temperature = 31;
  double      slew        = 0.037;    // ns
  double      load        = 0.0021;   // pF
  double      supply      = 1.62;     // V
};

double number(const std::string& key, const std::string& text) {
  std::size_t used = 0;
  double      value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception&) {
    used = 0;
  }
  if (used == 0 || used != text.size()) throw std::runtime_error("--" + key + " " + text + " is not a number");
  return value;
}

Options parse(int argc, char** argv) {
  Options options;
  for (int i = 1; i < argc; i += 2) {
    const std::string key = argv[i];
    if (key.rfind("--", 0) != 0 || i + 1 >= argc) throw std::runtime_error("bad argument " + key);
    const std::string value = argv[i + 1];
    if (key == "--build") options.build = value;
    else if (key == "--corner") options.corner = value;
    else if (key == "--family") options.family = value;
    else if (key == "--engines") {
      if (value != "both" && value != "solver") throw std::runtime_error("--engines " + value + " is not both or solver");
      options.ngspice = value == "both";
    }
    else if (key == "--temp") options.temperature = number("temp", value);
    else if (key == "--slew") options.slew = number("slew", value);
    else if (key == "--load") options.load = number("load", value);
    else if (key == "--supply") options.supply = number("supply", value);
    else throw std::runtime_error("unknown option " + key);
  }
  if (options.build.empty()) throw std::runtime_error("missing --build");
  return options;
}

double seconds_since(Clock::time_point start) { return std::chrono::duration<double>(Clock::now() - start).count(); }

// ----------------------------------------------------------------------------
//  Totals
// ----------------------------------------------------------------------------
struct Total {
  int    edges   = 0;
  double solver  = 0;   // s
  double ngspice = 0;   // s
};

void print_total(const char* label, const Total& total, bool ngspice) {
  if (!ngspice) {
    std::printf("%-24s %4d edges  solver %8.3f ms/edge\n", label, total.edges, 1e3 * total.solver / total.edges);
    return;
  }
  std::printf("%-24s %4d edges  solver %8.3f ms/edge  ngspice %8.3f ms/edge  ratio %6.1f\n", label, total.edges,
              1e3 * total.solver / total.edges, 1e3 * total.ngspice / total.edges, total.ngspice / total.solver);
}

// ----------------------------------------------------------------------------
//  One family
// ----------------------------------------------------------------------------
// One arc and side state of a cell, with both input edges
struct Case {
  std::size_t                   cell = 0;
  characterise::Arc             arc;
  characterise::Sensitisation   state{};
  std::string                   side;
  solver::EdgeResult            solved[2];
  double                        solver_time[2] = {0, 0};
  characterise::PointResult     reference;
  double                        ngspice_time = 0;   // s, each edge
  int                           runs         = 0;
};

// Every solver edge of the family runs first and then every ngspice edge, as each engine runs
// its edges in characterisation. The bench runs the two edges of an arc and side state as two
// transients, so each edge is given half of the analysis time of the pair. Its window starts
// from the solver's delay and transition, as a neighbouring point would set it, and every retry
// that it still needs is counted in the time.
Total run_family(const uftex::config::Config& config, const uftex::config::Family& family, const Options& options,
                 const std::string& corner, const std::string& cache) {
  const uftex::liberty::KitHeader header     = uftex::liberty::read_corner_header(config.pdk_root, corner);
  const characterise::Thresholds  thresholds = solver::thresholds_of(header);
  const solver::Point point{options.slew * 1e-9, options.load * 1e-12, options.supply, options.temperature};

  // netlists, tables and the ngspice deck
  std::vector<solver::CellNetlist>     netlists;
  std::vector<characterise::CellPorts> ports;
  std::vector<std::string>             devices;
  for (const std::string& cell : family.cells) {
    const std::string path = config.cell_dir + "/" + cell + ".sp";
    netlists.push_back(solver::read_cell(path, cell, config.devices));
    ports.push_back(characterise::read_cell_ports(path, cell));
    for (const std::string& device : solver::devices_of(netlists.back()))
      if (std::find(devices.begin(), devices.end(), device) == devices.end()) devices.push_back(device);
  }
  const solver::DeviceTables tables =
      solver::load_tables(config, options.build + "/tables", corner, devices, options.temperature);

  characterise::BenchSetup setup;
  setup.family           = family.name;
  setup.corner           = corner;
  setup.models_file      = config.models_file;
  setup.options_line     = config.options_line();
  setup.temperature_mode = config.temperature_mode;
  setup.template_dir     = UFTEX_SOURCE_DIR "/spice";
  setup.cache_dir        = cache;
  setup.thresholds       = thresholds;
  characterise::Bench bench(setup, ports);

  // solver
  std::vector<solver::CellSolver> cells;
  for (const solver::CellNetlist& netlist : netlists) cells.emplace_back(netlist, tables, thresholds);
  std::vector<Case> cases;
  for (std::size_t c = 0; c < cells.size(); ++c)
    for (const characterise::Arc& arc : characterise::find_arcs(cells[c].truth_table(options.supply, options.temperature)))
      for (const characterise::Sensitisation& state : arc.states) {
        Case one;
        one.cell  = c;
        one.arc   = arc;
        one.state = state;
        one.side  = cells[c].side_label(arc.input_index, state.side_state);
        cases.push_back(one);
      }
  for (Case& one : cases)
    for (int e = 0; e < 2; ++e) {
      const Clock::time_point start = Clock::now();
      one.solved[e]      = cells[one.cell].edge(one.arc.input_index, one.state.side_state, e == 0, point);
      one.solver_time[e] = seconds_since(start);
    }

  // ngspice, after the model load at the first analysis, which is left out of the time
  const characterise::Condition condition{options.temperature, options.supply};
  if (options.ngspice) {
    bench.operating_point(0, 0, condition);
    for (Case& one : cases) {
      double scale = std::max({one.solved[0].delay, one.solved[1].delay, 1e-12}) +
                     1.5 * std::max(one.solved[0].transition, one.solved[1].transition);
      const double analyses_before = bench.simulation_seconds;
      const int    runs_before     = bench.simulations;
      one.reference = bench.transient(one.cell, one.arc.input_index, one.state.side_state, point.slew, point.load,
                                      condition, scale);
      one.ngspice_time = (bench.simulation_seconds - analyses_before) / 2;
      one.runs         = bench.simulations - runs_before;
    }
  }
  if (bench.cache_hits != 0)
    throw std::runtime_error("family " + family.name + ": " + std::to_string(bench.cache_hits) +
                             " cache hits in a fresh cache folder");

  // edges and totals
  Total family_total;
  for (std::size_t c = 0; c < cells.size(); ++c) {
    Total cell_total;
    for (const Case& one : cases) {
      if (one.cell != c) continue;
      for (int e = 0; e < 2; ++e) {
        const characterise::EdgeResult& reference = e == 0 ? one.reference.first : one.reference.second;
        if (!options.ngspice)
          std::printf("%-18s %s->%s %-6s %-4s  solver %7.3f ms %4d steps %5d iterations  delay %8.3f ps\n",
                      family.cells[c].c_str(), one.arc.related_pin.c_str(), netlists[c].output.c_str(),
                      one.side.c_str(), e == 0 ? "rise" : "fall", 1e3 * one.solver_time[e], one.solved[e].steps,
                      one.solved[e].iterations, one.solved[e].delay * 1e12);
        else
          std::printf("%-18s %s->%s %-6s %-4s  solver %7.3f ms %4d steps %5d iterations  ngspice %7.3f ms %d runs"
                      "  delay %8.3f / %8.3f ps  transition %8.3f / %8.3f ps\n",
                      family.cells[c].c_str(), one.arc.related_pin.c_str(), netlists[c].output.c_str(),
                      one.side.c_str(), e == 0 ? "rise" : "fall", 1e3 * one.solver_time[e], one.solved[e].steps,
                      one.solved[e].iterations, 1e3 * one.ngspice_time, one.runs, one.solved[e].delay * 1e12,
                      reference.delay * 1e12, one.solved[e].transition * 1e12, reference.transition * 1e12);
        ++cell_total.edges;
        cell_total.solver += one.solver_time[e];
        cell_total.ngspice += one.ngspice_time;
      }
    }
    print_total(family.cells[c].c_str(), cell_total, options.ngspice);
    family_total.edges += cell_total.edges;
    family_total.solver += cell_total.solver;
    family_total.ngspice += cell_total.ngspice;
  }
  return family_total;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Main
// ----------------------------------------------------------------------------
int main(int argc, char** argv) {
  std::string cache;
  try {
    const Options                options = parse(argc, argv);
    const uftex::config::Config  config  = uftex::config::load(options.build + "/config.resolved.toml");
    const std::string corner = options.corner.empty() ? config.corners.at(0) : options.corner;

    // Every analysis must run, so the bench gets an empty cache of its own
    std::string pattern = (fs::temp_directory_path() / "uftex-solver-bench-XXXXXX").string();
    if (!mkdtemp(pattern.data())) throw std::runtime_error("cannot create a cache folder");
    cache = pattern;

    std::printf("point: slew %g ns, load %g pF, %g V, %g C, corner %s, tables %s/tables\n", options.slew,
                options.load, options.supply, options.temperature, corner.c_str(), options.build.c_str());
    Total total;
    for (const uftex::config::Family& family : config.families) {
      if (!options.family.empty() && family.name != options.family) continue;
      const Total part = run_family(config, family, options, corner, cache);
      total.edges += part.edges;
      total.solver += part.solver;
      total.ngspice += part.ngspice;
    }
    if (total.edges == 0) throw std::runtime_error("no family " + options.family);
    print_total("all", total, options.ngspice);
    fs::remove_all(cache);
  } catch (const std::exception& error) {
    if (!cache.empty()) fs::remove_all(cache);
    std::fprintf(stderr, "uftex_solver_bench: %s\n%s", error.what(), usage);
    return 1;
  }
  return 0;
}
