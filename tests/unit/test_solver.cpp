// ============================================================================
//  test_solver.cpp  Transient integration on linear elements
// ============================================================================
#include "char/measure.hpp"
#include "solver/circuit.hpp"

#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <memory>

using uftex::solver::Capacitor;
using uftex::solver::Circuit;
using uftex::solver::Conductance;
using uftex::solver::CurrentSource;
using uftex::solver::Drive;
using uftex::solver::RunLimits;
using uftex::solver::SolverError;
using uftex::solver::StepRule;
using uftex::solver::Trace;

namespace {

constexpr double capacitance = 2e-15;   // F
constexpr double conductance = 1e-4;    // S
constexpr double tau         = capacitance / conductance;

// Largest error at a time point as a share of the swing
template <typename Exact>
double worst_share(const Trace& trace, int unknown, Exact exact, double swing) {
  double worst = 0;
  for (std::size_t k = 0; k < trace.time.size(); ++k)
    worst = std::max(worst, std::abs(trace.voltage[unknown][k] - exact(trace.time[k])) / swing);
  return worst;
}

}  // namespace

// ----------------------------------------------------------------------------
//  RC discharge
// ----------------------------------------------------------------------------
// 1 V on 2 fF through 100 uS, so tau = 20 ps
TEST(SolverIntegration, RcDischargeFollowsTheClosedForm) {
  Circuit circuit;
  const int ground = circuit.add_driven("0", {});
  const int node   = circuit.add_node("out");
  circuit.add_element("C1", std::make_shared<Capacitor>(capacitance), {node, ground});
  circuit.add_element("G1", std::make_shared<Conductance>(conductance), {node, ground});

  StepRule rule;
  rule.first = tau / 100;
  RunLimits limits;
  limits.end = 5 * tau;
  const Trace trace = uftex::solver::run_transient(circuit, Eigen::VectorXd::Constant(1, 1.0), rule, limits);

  ASSERT_NEAR(trace.time.back(), 5 * tau, 1e-24);
  EXPECT_LT(worst_share(trace, 0, [](double t) { return std::exp(-t / tau); }, 1.0), 1e-3);

  const uftex::characterise::Waveform wave{trace.time, trace.voltage[0]};
  for (double level : {0.8, 0.5, 0.2}) {
    const double crossing = uftex::characterise::crossing(wave, level, false, 0, trace.time.back());
    EXPECT_NEAR(crossing, -tau * std::log(level), 1e-3 * -tau * std::log(level)) << level;
  }
}

// A conductance from a ramp: v = a (t - tau (1 - exp(-t / tau))) up to the ramp end, then an
// exponential approach to the final level
TEST(SolverIntegration, RcOnARampFollowsTheClosedForm) {
  constexpr double ramp = 3 * tau;
  Circuit          circuit;
  const int        ground = circuit.add_driven("0", {});
  const int        input  = circuit.add_driven("in", {0, 1, 0, ramp});
  const int        node   = circuit.add_node("out");
  circuit.add_element("C1", std::make_shared<Capacitor>(capacitance), {node, ground});
  circuit.add_element("G1", std::make_shared<Conductance>(conductance), {input, node});

  RunLimits limits;
  limits.end = ramp + 4 * tau;
  const Trace trace = uftex::solver::run_transient(circuit, Eigen::VectorXd::Zero(1), StepRule{}, limits);

  auto exact = [](double t) {
    const double slope = 1 / ramp;
    if (t <= ramp) return slope * (t - tau * (1 - std::exp(-t / tau)));
    const double at_end = slope * (ramp - tau * (1 - std::exp(-ramp / tau)));
    return 1 - (1 - at_end) * std::exp(-(t - ramp) / tau);
  };
  EXPECT_LT(worst_share(trace, 0, exact, 1.0), 1e-3);
  const uftex::characterise::Waveform wave{trace.time, trace.voltage[0]};
  for (double level : {0.2, 0.5, 0.8}) {
    double low = 0, high = limits.end;
    for (int k = 0; k < 60; ++k) (exact(0.5 * (low + high)) < level ? low : high) = 0.5 * (low + high);
    EXPECT_NEAR(uftex::characterise::crossing(wave, level, true, 0, trace.time.back()), low, 1e-3 * low) << level;
  }
  EXPECT_NE(std::find(trace.time.begin(), trace.time.end(), ramp), trace.time.end()) << "a step ends on the ramp end";
}

// ----------------------------------------------------------------------------
//  Constant current
// ----------------------------------------------------------------------------
TEST(SolverIntegration, CapacitorChargedByAConstantCurrent) {
  constexpr double current = 20e-6;   // A, so 10 mV a ps on 2 fF
  Circuit          circuit;
  const int        ground = circuit.add_driven("0", {});
  const int        node   = circuit.add_node("out");
  circuit.add_element("C1", std::make_shared<Capacitor>(capacitance), {node, ground});
  circuit.add_element("I1", std::make_shared<CurrentSource>(current), {ground, node});

  StepRule rule;
  rule.first = 1e-13;
  rule.swing = 1;
  RunLimits limits;
  limits.watch  = node;
  limits.level  = 1.5;
  limits.rising = true;
  const Trace trace = uftex::solver::run_transient(circuit, Eigen::VectorXd::Zero(1), rule, limits);

  ASSERT_TRUE(trace.stopped);
  for (std::size_t k = 0; k < trace.time.size(); ++k)
    EXPECT_NEAR(trace.voltage[0][k], current * trace.time[k] / capacitance,
                1e-3 * current * trace.time[k] / capacitance + 1e-12);
  const double crossing =
      uftex::characterise::crossing({trace.time, trace.voltage[0]}, 1.0, true, 0, trace.time.back());
  EXPECT_NEAR(crossing, capacitance / current, 1e-3 * capacitance / current);
}

// ----------------------------------------------------------------------------
//  Limits
// ----------------------------------------------------------------------------
TEST(SolverIntegration, RunStopsAtTheStepLimit) {
  Circuit   circuit;
  const int ground = circuit.add_driven("0", {});
  const int node   = circuit.add_node("out");
  circuit.add_element("C1", std::make_shared<Capacitor>(capacitance), {node, ground});
  circuit.add_element("I1", std::make_shared<CurrentSource>(1e-9), {ground, node});

  StepRule rule;
  rule.first  = 1e-15;
  rule.growth = 1.0001;
  RunLimits limits;
  limits.watch = node;
  limits.level = 1.0;
  const Trace trace = uftex::solver::run_transient(circuit, Eigen::VectorXd::Zero(1), rule, limits);
  EXPECT_FALSE(trace.stopped);
  EXPECT_EQ(trace.steps, uftex::solver::step_limit);
}

// A node held by capacitors alone has no DC solution
TEST(SolverIntegration, DcWithoutAPathFails) {
  Circuit   circuit;
  const int ground = circuit.add_driven("0", {});
  const int node   = circuit.add_node("out");
  circuit.add_element("C1", std::make_shared<Capacitor>(capacitance), {node, ground});
  EXPECT_THROW(uftex::solver::solve_dc_from_rails(circuit, 0, 0, 1), SolverError);
}

TEST(SolverIntegration, DcOfADivider) {
  Circuit   circuit;
  const int ground = circuit.add_driven("0", {});
  const int supply = circuit.add_driven("vdd", {1.8, 1.8, 0, 0});
  const int node   = circuit.add_node("out");
  circuit.add_element("G1", std::make_shared<Conductance>(3e-4), {supply, node});
  circuit.add_element("G2", std::make_shared<Conductance>(1e-4), {node, ground});
  const Eigen::VectorXd state = uftex::solver::solve_dc_from_rails(circuit, 0, 0, 1.8);
  EXPECT_NEAR(state[0], 1.35, 1e-9);
}

// ----------------------------------------------------------------------------
//  Element responses
// ----------------------------------------------------------------------------
// The assembly reuses one response for every element, so each element overwrites all of it
TEST(SolverElements, EveryValueOfTheResponseIsSet) {
  const Capacitor     capacitor(capacitance);
  const Conductance   resistor(conductance);
  const CurrentSource source(1e-6);
  for (const uftex::solver::Element* element :
       std::initializer_list<const uftex::solver::Element*>{&capacitor, &resistor, &source}) {
    uftex::solver::Response response;
    for (auto* row : {&response.current, &response.charge}) row->fill(std::nan(""));
    for (auto* rows : {&response.current_slope, &response.charge_slope})
      for (auto& row : *rows) row.fill(std::nan(""));
    element->evaluate({0.7, 0.2, 0, 0}, response);
    for (int k = 0; k < uftex::solver::max_terminals; ++k) {
      EXPECT_TRUE(std::isfinite(response.current[k]) && std::isfinite(response.charge[k]));
      for (int j = 0; j < uftex::solver::max_terminals; ++j)
        EXPECT_TRUE(std::isfinite(response.current_slope[k][j]) && std::isfinite(response.charge_slope[k][j]));
    }
  }
}
