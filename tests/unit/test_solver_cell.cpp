// ============================================================================
//  test_solver_cell.cpp  Table transistors, grid edges and side states
// ============================================================================
#include "solver/cell.hpp"

#include "synthetic_device.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <vector>

using uftex::solver::ArcTiming;
using uftex::solver::CellSolver;
using uftex::solver::DeviceTables;
using uftex::solver::EdgeResult;
using uftex::solver::Point;
using uftex::solver::Response;
using uftex::solver::SolverError;
using uftex::solver::TableTransistor;
using uftex::solver::TerminalValues;
using uftex::table::DeviceTable;
using uftex::table::TableSet;

namespace {

// ----------------------------------------------------------------------------
//  Synthetic table
// ----------------------------------------------------------------------------
// Vgs and Vbs end at +-1.5 V and +-1 V, Vds at 2 V
DeviceTable synthetic(const std::string& device) {
  DeviceTable table;
  table.device      = device;
  table.corner      = "tt";
  table.temperature = 25;
  table.grid.vgs    = {-1.5, -0.9, -0.4, 0.0, 0.3, 0.7, 1.1, 1.5};
  table.grid.vds    = {0.0, 0.1, 0.4, 0.9, 1.4, 2.0};
  table.grid.vbs    = {-1.0, -0.4, 0.0, 0.5, 1.0};
  uftex::testing::fill_synthetic(table);
  return table;
}

TableSet set_of(const std::string& device) {
  TableSet set;
  set.add(synthetic(device));
  return set;
}

std::vector<uftex::config::Device> devices() { return uftex::testing::unit_devices(); }

// Central differences of every current and charge by every terminal voltage
void expect_exact_slopes(const TableTransistor& transistor, const TerminalValues& voltage) {
  Response at;
  transistor.evaluate(voltage, at);
  constexpr double step = 1e-6;
  for (int by = 0; by < 4; ++by) {
    TerminalValues up = voltage, down = voltage;
    up[by] += step;
    down[by] -= step;
    Response high, low;
    transistor.evaluate(up, high);
    transistor.evaluate(down, low);
    for (int terminal = 0; terminal < 4; ++terminal) {
      const double current = (high.current[terminal] - low.current[terminal]) / (2 * step);
      const double charge  = (high.charge[terminal] - low.charge[terminal]) / (2 * step);
      EXPECT_NEAR(at.current_slope[terminal][by], current, 1e-5 * std::abs(current) + 1e-12)
          << "current " << terminal << " by " << by;
      EXPECT_NEAR(at.charge_slope[terminal][by], charge, 1e-5 * std::abs(charge) + 1e-24)
          << "charge " << terminal << " by " << by;
    }
  }
}

EdgeResult timed(double delay, double transition) {
  EdgeResult result;
  result.delay      = delay;
  result.transition = transition;
  return result;
}

}  // namespace

// ----------------------------------------------------------------------------
//  Table transistor
// ----------------------------------------------------------------------------
// Terminal order drain, gate, source, bulk
TEST(SolverTransistor, SlopesAreExactInEitherPolarityAndDirection) {
  const TableSet n = set_of("nfet_01v8");
  const TableSet p = set_of("pfet_01v8");
  expect_exact_slopes(TableTransistor(n, false, 1, 25), {1.03, 0.87, 0.05, -0.21});
  expect_exact_slopes(TableTransistor(n, false, 3, 25), {0.12, 0.91, 0.66, -0.13});   // Vds < 0
  expect_exact_slopes(TableTransistor(p, true, 1, 25), {0.31, 0.17, 1.22, 1.41});
  expect_exact_slopes(TableTransistor(p, true, 2, 25), {1.37, 0.42, 0.83, 1.14});     // Vds < 0 in the mirror
}

TEST(SolverTransistor, CurrentAndChargesFollowTerminals) {
  const TableSet n = set_of("nfet_01v8");
  Response       one, two, p;
  TableTransistor(n, false, 1, 25).evaluate({1.03, 0.87, 0.05, -0.21}, one);
  TableTransistor(n, false, 2, 25).evaluate({1.03, 0.87, 0.05, -0.21}, two);
  // the channel from drain to source, and each junction from its terminal into the bulk
  const auto found  = n.at(uftex::table::id, 0.82, 0.98, -0.26, 25);
  const auto drain  = n.junction(1.03 + 0.21, 25);
  const auto source = n.junction(0.05 + 0.21, 25);
  EXPECT_GT(drain.value, source.value);
  EXPECT_DOUBLE_EQ(one.current[0], found.value + drain.value);
  EXPECT_DOUBLE_EQ(one.current[2], -found.value + source.value);
  EXPECT_EQ(one.current[1], 0);
  EXPECT_DOUBLE_EQ(one.current[3], -drain.value - source.value);
  EXPECT_DOUBLE_EQ(one.charge[1], n.at(uftex::table::qg, 0.82, 0.98, -0.26, 25).value);
  EXPECT_DOUBLE_EQ(two.current[0], 2 * one.current[0]);
  EXPECT_DOUBLE_EQ(two.charge[3], 2 * one.charge[3]);

  // the mirror of the same bias gives negated values
  TableTransistor(n, true, 1, 25).evaluate({-1.03, -0.87, -0.05, 0.21}, p);
  for (int k = 0; k < 4; ++k) {
    EXPECT_DOUBLE_EQ(p.current[k], -one.current[k]);
    EXPECT_DOUBLE_EQ(p.charge[k], -one.charge[k]);
  }
}

// The assembly reuses one response for every element, so the transistor overwrites all of it,
// with zero current into the gate and the reverse junction currents out of the bulk
TEST(SolverTransistor, EveryValueOfTheResponseIsSet) {
  const TableSet n = set_of("nfet_01v8");
  Response       response;
  for (auto* row : {&response.current, &response.charge}) row->fill(std::nan(""));
  for (auto* rows : {&response.current_slope, &response.charge_slope})
    for (auto& row : *rows) row.fill(std::nan(""));
  TableTransistor(n, false, 1, 25).evaluate({1.03, 0.87, 0.05, -0.21}, response);
  for (int k = 0; k < 4; ++k) {
    EXPECT_TRUE(std::isfinite(response.current[k]) && std::isfinite(response.charge[k]));
    for (int j = 0; j < 4; ++j)
      EXPECT_TRUE(std::isfinite(response.current_slope[k][j]) && std::isfinite(response.charge_slope[k][j]));
  }
  EXPECT_EQ(response.current[1], 0);
  EXPECT_LT(response.current[3], 0);
  for (int j = 0; j < 4; ++j) EXPECT_EQ(response.current_slope[1][j], 0);
}

// ----------------------------------------------------------------------------
//  Grid edge
// ----------------------------------------------------------------------------
// The pfet of the inverter sees Vgs = -supply at its DC state with A low, so a supply past
// the 1.5 V edge leaves the mirror's grid
TEST(SolverCell, PointJustOutsideATableEdgeFailsWithItsName) {
  DeviceTables tables;
  tables.emplace("nfet_01v8", set_of("nfet_01v8"));
  tables.emplace("pfet_01v8", set_of("pfet_01v8"));
  const CellSolver cell(
      uftex::solver::read_cell(UFTEX_SOURCE_DIR "/cells/uftex__inv_svt.sp", "uftex__inv_svt", devices()), tables,
      {});

  const auto table = cell.truth_table(1.49, 25);
  EXPECT_EQ(table.outputs, (std::vector<int>{1, 0}));

  try {
    cell.edge(0, 0, true, Point{0.1e-9, 5e-15, 1.51, 25});
    FAIL() << "no error";
  } catch (const SolverError& error) {
    const std::string message = error.what();
    EXPECT_NE(message.find("cell uftex__inv_svt arc A->Y input rise side - at slew 0.1 ns, load 0.005 pF, 1.51 V, 25 C"),
              std::string::npos)
        << message;
    EXPECT_NE(message.find("XMP: table pfet_01v8 tt 25 C: Vgs = 1.51 V is outside the grid [-1.5, 1.5]"),
              std::string::npos)
        << message;
  }
  EXPECT_THROW(cell.truth_table(1.51, 25), SolverError);
}

TEST(SolverCell, TemperatureOffTheTablesFails) {
  DeviceTables tables;
  tables.emplace("nfet_01v8", set_of("nfet_01v8"));
  tables.emplace("pfet_01v8", set_of("pfet_01v8"));
  const CellSolver cell(
      uftex::solver::read_cell(UFTEX_SOURCE_DIR "/cells/uftex__inv_svt.sp", "uftex__inv_svt", devices()), tables,
      {});
  EXPECT_THROW(cell.truth_table(1.2, 26), SolverError);
}

TEST(SolverCell, MissingDeviceTablesFail) {
  DeviceTables tables;
  tables.emplace("nfet_01v8", set_of("nfet_01v8"));
  EXPECT_THROW(CellSolver(uftex::solver::read_cell(UFTEX_SOURCE_DIR "/cells/uftex__inv_svt.sp", "uftex__inv_svt",
                                                   devices()),
                          tables, {}),
               SolverError);
}

// ----------------------------------------------------------------------------
//  Slowest side state
// ----------------------------------------------------------------------------
TEST(SolverSlowest, GreatestDelayAndTransitionInBothOrders) {
  ArcTiming first;
  first.results = {timed(10e-12, 30e-12), timed(12e-12, 25e-12)};
  first = uftex::solver::pick_slowest(first);
  EXPECT_EQ(first.delay_state, 1u);
  EXPECT_EQ(first.transition_state, 0u);
  EXPECT_EQ(first.delay, 12e-12);
  EXPECT_EQ(first.transition, 30e-12);

  ArcTiming second;
  second.results = {timed(12e-12, 25e-12), timed(10e-12, 30e-12)};
  second = uftex::solver::pick_slowest(second);
  EXPECT_EQ(second.delay_state, 0u);
  EXPECT_EQ(second.transition_state, 1u);
  EXPECT_EQ(second.delay, 12e-12);
  EXPECT_EQ(second.transition, 30e-12);
}

TEST(SolverSlowest, NoStateOrAMissingValueFails) {
  EXPECT_THROW(uftex::solver::pick_slowest(ArcTiming{}), std::invalid_argument);
  ArcTiming missing;
  missing.results = {timed(10e-12, 30e-12), timed(NAN, 25e-12)};
  EXPECT_THROW(uftex::solver::pick_slowest(missing), std::invalid_argument);
}
