// ============================================================================
//  solver_crosscheck.cpp  Table-model solver on the tables of the sample
// ============================================================================
#include "common.hpp"

#include "char/job.hpp"
#include "config/config.hpp"
#include "liberty/header.hpp"
#include "solver/cell.hpp"
#include "table/sweep.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <random>
#include <string>
#include <vector>

namespace {

using namespace uftex_crosscheck;
namespace solver = uftex::solver;

// The CI sample's tables are at 25 C and 37.5 C, so 31 C lies between them
constexpr double temperature = 31;
constexpr double ns          = 1e-9;
constexpr double pf          = 1e-12;

// ----------------------------------------------------------------------------
//  Sample
// ----------------------------------------------------------------------------
struct SolverSample {
  uftex::config::Config    config;
  uftex::liberty::KitHeader header;
  solver::DeviceTables     tables;
};

SolverSample load_sample() {
  const std::string build = build_dir();
  SolverSample      sample;
  sample.config = uftex::config::load(build + "/config.resolved.toml");
  sample.header = uftex::liberty::read_corner_header(sample.config.pdk_root, "tt");
  sample.tables = solver::load_tables(sample.config, build + "/tables", "tt", {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"},
                                      temperature);
  return sample;
}

solver::CellSolver cell_solver(const SolverSample& sample, const std::string& cell) {
  return solver::CellSolver(
      solver::read_cell(sample.config.cell_dir + "/" + cell + ".sp", cell, sample.config.devices), sample.tables,
      solver::thresholds_of(sample.header));
}

// Worst error allowed against ngspice: 5% or 2 ps, whichever is larger
double allowed(double reference) { return std::max(0.05 * std::abs(reference), 2e-12); }

void report(const std::string& what, double solver_value, double reference_value, const char* reference) {
  std::printf("[ crosscheck ] %s: solver %.6g ps, %s %.6g ps, difference %+.3f %%\n", what.c_str(),
              solver_value * 1e12, reference, reference_value * 1e12,
              100 * relative_difference(solver_value, reference_value));
}

}  // namespace

// ----------------------------------------------------------------------------
//  Tables blended at the nodes
// ----------------------------------------------------------------------------
// The solver blends the two tables at every grid node once. Where |Id| is above 1 uA, the band
// that the table checks gate, its Id must stay within 1e-5 of the pair lookup, and its charges
// within 1e-12 of the largest charge of the tables, at random points in both Vds directions.
// The worst Id from 1 nA to 1 uA is reported.
TEST(SolverCrosscheck, BlendedTablesFollowThePairLookup) {
  REQUIRE_ONCE(SolverSample, load_sample, sample);
  const std::string build = build_dir();
  for (const std::string device : {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"}) {
    const std::string      folder = build + "/tables/" + device + "/tt";
    uftex::table::TableSet pair;
    pair.add(uftex::table::read_table(uftex::table::table_path(folder, 25), device, "tt", 25));
    pair.add(uftex::table::read_table(uftex::table::table_path(folder, 37.5), device, "tt", 37.5));
    const uftex::table::TableSet& blended = sample->tables.at(device);
    const uftex::table::Grid&     grid    = pair.tables().front().grid;

    double largest_charge = 0;
    for (const uftex::table::DeviceTable& table : pair.tables())
      for (int q = uftex::table::qg; q < uftex::table::quantity_count; ++q)
        for (double charge : table.values[q]) largest_charge = std::max(largest_charge, std::abs(charge));

    std::mt19937                           random(31);
    std::uniform_real_distribution<double> gate(grid.vgs.front(), grid.vgs.back());
    std::uniform_real_distribution<double> drain(-grid.vds.back(), grid.vds.back());
    std::uniform_real_distribution<double> body(grid.vbs.front(), grid.vbs.back());
    double worst_current = 0, worst_small = 0, worst_charge = 0;
    int    compared = 0, gated = 0;
    for (int n = 0; n < 20000; ++n) {
      const double vgs = gate(random), vds = drain(random), vbs = body(random);
      uftex::table::Lookups reference;
      try {
        reference = pair.at_all(vgs, vds, vbs, temperature);
      } catch (const uftex::table::TableError&) {
        EXPECT_THROW(blended.at_all(vgs, vds, vbs, temperature), uftex::table::TableError);
        continue;
      }
      const uftex::table::Lookups found   = blended.at_all(vgs, vds, vbs, temperature);
      const double                current = std::abs(reference[uftex::table::id].value);
      const double error = std::abs(found[uftex::table::id].value / reference[uftex::table::id].value - 1);
      if (current > 1e-6) {
        worst_current = std::max(worst_current, error);
        ++gated;
      } else if (current > 1e-9) {
        worst_small = std::max(worst_small, error);
      }
      for (int q = uftex::table::qg; q < uftex::table::quantity_count; ++q)
        worst_charge = std::max(worst_charge, std::abs(found[q].value - reference[q].value) / largest_charge);
      ++compared;
    }
    std::printf("[ crosscheck ] %s at %g C, %d points: Id within %.3g of the pair lookup above 1 uA (%d points) and "
                "%.3g from 1 nA to 1 uA, charges within %.3g of the largest charge\n",
                device.c_str(), temperature, compared, worst_current, gated, worst_small, worst_charge);
    EXPECT_GT(gated, 1000) << device;
    EXPECT_LE(worst_current, 1e-5) << device;
    EXPECT_LE(worst_charge, 1e-12) << device;
  }
}

// ----------------------------------------------------------------------------
//  Grid coverage at the highest supply (design review DR2)
// ----------------------------------------------------------------------------
// The fastest input on the smallest load overshoots the rails most; a bias off any table grid
// fails the run, so both edges must end with a measurement
TEST(SolverCrosscheck, SvtInverterStaysInsideTheGridAtTheHighestSupply) {
  REQUIRE_ONCE(SolverSample, load_sample, sample);
  const solver::CellSolver cell = cell_solver(*sample, "uftex__inv_svt");
  const solver::Point      point{0.010 * ns, 0.0005 * pf, 1.95, temperature};

  for (bool input_rises : {true, false}) {
    solver::EdgeResult result;
    ASSERT_NO_THROW(result = cell.edge(0, 0, input_rises, point));
    std::printf("[ crosscheck ] uftex__inv_svt input %s at %s: output from %.4f V to %.4f V, delay %.4g ps\n",
                input_rises ? "rise" : "fall", solver::describe(point).c_str(), result.output_low,
                result.output_high, result.delay * 1e12);
    // the Miller overshoot must be in the run, above the supply or below ground
    if (input_rises) EXPECT_GT(result.output_high, point.supply);
    else EXPECT_LT(result.output_low, 0.0);
  }
}

// ----------------------------------------------------------------------------
//  One inverter point against the characterisation bench
// ----------------------------------------------------------------------------
// Supply, slew and load lie off the study and Liberty grids
TEST(SolverCrosscheck, InverterAgainstNgspice) {
  REQUIRE_ONCE(SolverSample, load_sample, sample);
  const solver::CellSolver cell = cell_solver(*sample, "uftex__inv_svt");
  const solver::Point      point{0.037 * ns, 0.0021 * pf, 1.62, temperature};

  uftex::characterise::Bench bench = uftex::characterise::make_bench(
      sample->config, sample->config.family("svt"), "tt", sample->header, {build_dir(), UFTEX_SOURCE_DIR "/spice"});
  double     scale     = 1e-10;
  const auto reference = bench.transient(0, 0, 0, point.slew, point.load, {temperature, point.supply}, scale);

  for (bool input_rises : {true, false}) {
    const solver::EdgeResult                 result = cell.edge(0, 0, input_rises, point);
    const uftex::characterise::EdgeResult& spice  = input_rises ? reference.first : reference.second;
    ASSERT_EQ(result.output_rises, spice.output_rises);
    const std::string what = std::string("uftex__inv_svt input ") + (input_rises ? "rise" : "fall") + " at " +
                             solver::describe(point);
    report(what + " delay", result.delay, spice.delay, "ngspice");
    report(what + " transition", result.transition, spice.transition, "ngspice");
    EXPECT_LE(std::abs(result.delay - spice.delay), allowed(spice.delay)) << what;
    EXPECT_LE(std::abs(result.transition - spice.transition), allowed(spice.transition)) << what;
  }
}

// ----------------------------------------------------------------------------
//  Step halving
// ----------------------------------------------------------------------------
// Every step halved must move no delay or transition by more than 0.2%. The slow input on the
// smallest load at the lowest study supply is the point where the step rule leaves most.
namespace {

constexpr double halving_bound = 0.002;

void expect_halving_holds(const std::string& cell_name, const solver::Point& point) {
  REQUIRE_ONCE(SolverSample, load_sample, sample);
  const solver::CellSolver cell = cell_solver(*sample, cell_name);
  solver::StepRule         halved;
  halved.scale = 0.5;

  const std::vector<solver::ArcTiming> normal = cell.arcs(point);
  const std::vector<solver::ArcTiming> finer  = cell.arcs(point, halved);
  ASSERT_EQ(normal.size(), finer.size());
  ASSERT_FALSE(normal.empty());
  for (std::size_t a = 0; a < normal.size(); ++a) {
    ASSERT_EQ(normal[a].results.size(), finer[a].results.size());
    for (std::size_t s = 0; s < normal[a].results.size(); ++s) {
      const solver::EdgeResult& one = normal[a].results[s];
      const solver::EdgeResult& two = finer[a].results[s];
      const std::string what = cell_name + " " + normal[a].arc + " " + (normal[a].output_rises ? "rise" : "fall") +
                               " side " + normal[a].states[s] + " at " + solver::describe(point);
      const double delay      = relative_difference(one.delay, two.delay);
      const double transition = relative_difference(one.transition, two.transition);
      std::printf("[ crosscheck ] %s: halving moves delay %+.4f %%, transition %+.4f %% (%d and %d steps)\n",
                  what.c_str(), 100 * delay, 100 * transition, one.steps, two.steps);
      EXPECT_LE(std::abs(delay), halving_bound) << what;
      EXPECT_LE(std::abs(transition), halving_bound) << what;
    }
  }
}

}  // namespace

TEST(SolverCrosscheck, StepHalvingInverter) {
  expect_halving_holds("uftex__inv_svt", {1.5 * ns, 0.0005 * pf, 0.90, temperature});
}

TEST(SolverCrosscheck, StepHalvingNand2) {
  expect_halving_holds("uftex__nand2_svt", {0.010 * ns, 0.0005 * pf, 1.95, temperature});
}

TEST(SolverCrosscheck, StepHalvingNor2) {
  expect_halving_holds("uftex__nor2_svt", {1.5 * ns, 0.0005 * pf, 0.90, temperature});
}

TEST(SolverCrosscheck, StepHalvingInverterLvt) {
  expect_halving_holds("uftex__inv_lvt", {1.5 * ns, 0.0005 * pf, 0.90, temperature});
}

TEST(SolverCrosscheck, StepHalvingNand2Lvt) {
  expect_halving_holds("uftex__nand2_lvt", {0.010 * ns, 0.0005 * pf, 1.95, temperature});
}

TEST(SolverCrosscheck, StepHalvingNor2Lvt) {
  expect_halving_holds("uftex__nor2_lvt", {1.5 * ns, 0.0005 * pf, 0.90, temperature});
}

// ----------------------------------------------------------------------------
//  Stack nodes against the ngspice operating point
// ----------------------------------------------------------------------------
// With A high and B low the NAND2 stack node is held by leakage alone, as the NOR2 node is with A
// low and B high. Each must start every edge where the ngspice operating point puts it, at both
// inversion temperatures and between two tables. At -40 C and 31 C gmin across the junctions
// carries most of the NAND2 node's current, and doubling it must move the ngspice node by more
// than the bound, so that a junction current off by a factor of 2 fails the check.
namespace {

constexpr double stack_node_bound = 0.005;   // V

struct StackNode {
  const char* cell;
  const char* tag;
  bool        nand;   // A high and B low, else A low and B high
};

constexpr StackNode stack_nodes[] = {{"uftex__nand2_svt", "nand2_svt", true},
                                     {"uftex__nand2_lvt", "nand2_lvt", true},
                                     {"uftex__nor2_svt", "nor2_svt", false},
                                     {"uftex__nor2_lvt", "nor2_lvt", false}};

constexpr double stack_temperatures[] = {-40, temperature, 125};

std::string temperature_tag(double celsius) {
  return celsius < 0 ? "m" + spice_number(-celsius) : spice_number(celsius);
}

// One model load for every cell and temperature; each node is printed as CELL_T, and the NAND2
// nodes at -40 C and 31 C with gmin doubled as CELL_T_gmin2
std::map<std::string, double> ngspice_stack_nodes(const uftex::config::Config& config) {
  const std::string build = build_dir();
  std::string       deck  = "* UFTEX cross-check: stack nodes held by leakage\n.lib \"" + config.models_file +
                     "\" tt\n" + config.options_line() + "\nVpwr vpwr 0 1.8\nVhigh high 0 1.8\nVlow low 0 0\n";
  std::vector<std::string> names;
  for (const StackNode& node : stack_nodes) {
    deck += ".include \"" + config.cell_dir + "/" + node.cell + ".sp\"\n";
    deck += std::string("X") + node.tag + (node.nand ? " high low" : " low high") + " 0 0 vpwr vpwr y_" + node.tag +
            " " + node.cell + "\n";
  }
  deck += ".control\n";
  for (double celsius : stack_temperatures) {
    deck += "option temp=" + spice_number(celsius) + "\nop\n";
    for (const StackNode& node : stack_nodes) {
      const std::string name = std::string(node.tag) + "_" + temperature_tag(celsius);
      deck += "let " + name + " = v(x" + node.tag + ".mid)\nprint " + name + "\n";
      names.push_back(name);
    }
    deck += "destroy all\n";
  }
  deck += "option gmin=" + spice_number(2 * config.gmin()) + "\n";
  for (double celsius : {-40.0, temperature}) {
    deck += "option temp=" + spice_number(celsius) + "\nop\n";
    for (const StackNode& node : stack_nodes) {
      if (!node.nand) continue;
      const std::string name = std::string(node.tag) + "_" + temperature_tag(celsius) + "_gmin2";
      deck += "let " + name + " = v(x" + node.tag + ".mid)\nprint " + name + "\n";
      names.push_back(name);
    }
    deck += "destroy all\n";
  }
  deck += ".endc\n.end\n";

  const std::string deck_path = build + "/crosscheck_stack_nodes.sp";
  const std::string log_path  = build + "/crosscheck_stack_nodes.log";
  std::ofstream(deck_path) << deck;
  run_ngspice(deck_path, log_path);
  return read_measurements(log_path, names);
}

}  // namespace

TEST(SolverCrosscheck, StackNodesStartAtTheNgspiceOperatingPoint) {
  REQUIRE_ONCE(SolverSample, load_sample, sample);
  const std::map<std::string, double> reference = ngspice_stack_nodes(sample->config);

  for (double celsius : stack_temperatures) {
    const solver::DeviceTables tables = solver::load_tables(
        sample->config, build_dir() + "/tables", "tt", {"nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"}, celsius);
    for (const StackNode& node : stack_nodes) {
      const solver::CellSolver cell(solver::read_cell(sample->config.cell_dir + "/" + node.cell + ".sp", node.cell,
                                                      sample->config.devices),
                                    tables, solver::thresholds_of(sample->header));

      // B is input 1; the edge starts from the DC state of its first level
      const solver::Point      point{0.1 * ns, 0.005 * pf, 1.8, celsius};
      const solver::EdgeResult result = cell.edge(1, node.nand ? 1u : 0u, node.nand, point);
      ASSERT_EQ(result.initial.count("mid"), 1u) << node.cell;
      const double solved = result.initial.at("mid");
      const double spice  = reference.at(std::string(node.tag) + "_" + temperature_tag(celsius));
      std::printf("[ crosscheck ] %s stack node at 1.8 V and %g C: solver %.4f V, ngspice %.4f V, difference %+.2f mV\n",
                  node.cell, celsius, solved, spice, 1e3 * (solved - spice));
      EXPECT_LE(std::abs(solved - spice), stack_node_bound) << node.cell << " at " << celsius << " C";

      if (node.nand && celsius < 100) {
        const double doubled = reference.at(std::string(node.tag) + "_" + temperature_tag(celsius) + "_gmin2");
        std::printf("[ crosscheck ] %s stack node at 1.8 V and %g C: doubling gmin moves ngspice by %+.2f mV\n",
                    node.cell, celsius, 1e3 * (doubled - spice));
        EXPECT_GT(std::abs(doubled - spice), stack_node_bound) << node.cell << " at " << celsius << " C";
      }
    }
  }
}
