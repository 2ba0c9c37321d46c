// ============================================================================
//  solver_crosscheck.cpp  Table-model solver on the tables of the sample
// ============================================================================
#include "common.hpp"

#include "char/job.hpp"
#include "config/config.hpp"
#include "liberty/header.hpp"
#include "solver/cell.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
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
