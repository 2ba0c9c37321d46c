// ============================================================================
//  test_grid.cpp  Grid refinement and edge windows of characterisation
// ============================================================================
#include "char/bench.hpp"
#include "char/job.hpp"
#include "ngspice/session.hpp"

#include <gtest/gtest.h>

#include <cmath>
#include <set>
#include <stdexcept>
#include <vector>

using namespace uftex::characterise;

// ----------------------------------------------------------------------------
//  Geometric middle and splits
// ----------------------------------------------------------------------------
// The centre check simulates the middle of a grid cell, and a split adds the same middle as an
// index value. Unless both are the same number the point is simulated twice.
TEST(Grid, CentreOfASplitIntervalIsTheAddedIndexValue) {
  for (const std::vector<double>& axis : {geometric(0.010, 1.5, 9), geometric(0.0005, 0.0813915706, 9)}) {
    for (std::size_t i = 0; i + 1 < axis.size(); ++i) {
      const double              centre = geometric_middle(axis[i], axis[i + 1]);
      const std::vector<double> split  = split_axis(axis, {i}, 16);
      ASSERT_EQ(split.size(), axis.size() + 1);
      EXPECT_EQ(split[i + 1], centre) << "interval " << i;
    }
  }
}

TEST(Grid, MiddleIsGeometricAndRounded) {
  EXPECT_EQ(geometric_middle(1, 4), 2);
  EXPECT_EQ(geometric_middle(0.01, 0.02), std::stod(format_number(std::sqrt(0.01 * 0.02))));
  EXPECT_NEAR(geometric_middle(0.01, 0.02), 0.0141421356, 1e-12);
}

TEST(Grid, BadIntervalThrows) {
  EXPECT_THROW(geometric_middle(0, 1), std::invalid_argument);
  EXPECT_THROW(geometric_middle(-1, 1), std::invalid_argument);
  EXPECT_THROW(geometric_middle(2, 1), std::invalid_argument);
  EXPECT_THROW(geometric_middle(1, 1), std::invalid_argument);
  EXPECT_THROW(geometric_middle(NAN, 1), std::invalid_argument);
}

TEST(Grid, SplitsAreAddedInOrder) {
  EXPECT_EQ(split_axis({1, 4, 9, 16}, {0, 2}, 16), (std::vector<double>{1, 2, 4, 9, 12, 16}));
  EXPECT_EQ(split_axis({1, 4, 9, 16}, {2, 0}, 16), (std::vector<double>{1, 2, 4, 9, 12, 16}));
  EXPECT_EQ(split_axis({1, 4, 9, 16}, {}, 16), (std::vector<double>{1, 4, 9, 16}));
}

TEST(Grid, SplitUpToTheLimitOnly) {
  const std::vector<double> fourteen = geometric(1, 1e4, 14);
  EXPECT_EQ(split_axis(fourteen, {0, 5}, 16).size(), 16u);
  EXPECT_EQ(split_axis(fourteen, {0, 5, 9}, 16), fourteen);
  EXPECT_EQ(split_axis(geometric(1, 1e4, 16), {3}, 16), geometric(1, 1e4, 16));
}

TEST(Grid, SplitPastTheAxisEndThrows) {
  EXPECT_THROW(split_axis({1, 4, 9}, {2}, 16), std::invalid_argument);
  EXPECT_THROW(split_axis({1}, {0}, 16), std::invalid_argument);
}

// ----------------------------------------------------------------------------
//  Edge window
// ----------------------------------------------------------------------------
namespace {

Thresholds twenty_eighty() { return {}; }

}  // namespace

// A 10 ps input (16.7 ps ramp) into a heavy load: the step follows the 0.5 ns output, and the
// ramp is cut into pieces instead
TEST(EdgeWindow, ShortRampIntoASlowOutputTakesTheOutputStep) {
  const EdgeWindow window = edge_window(10e-12, 1e-9, 0.5e-9, twenty_eighty(), true);
  EXPECT_NEAR(window.ramp, 10e-12 / 0.6, 1e-18);
  EXPECT_NEAR(window.max_step, 10e-12, 1e-18);
  EXPECT_EQ(window.ramp_segments, 40);
  EXPECT_NEAR(window.stop, 20e-12 + 10e-12 / 0.6 + 3e-9 + 20e-12, 1e-18);
}

// Two ramps is the switch: 33.3 ps is just short of it, 33.4 ps just past
TEST(EdgeWindow, OutputStepFromTwoRamps) {
  const EdgeWindow below = edge_window(10e-12, 1e-9, 33.3e-12, twenty_eighty(), false);
  EXPECT_NEAR(below.max_step, 10e-12 / 0.6 / 50, 1e-18);
  EXPECT_EQ(below.ramp_segments, 1);
  const EdgeWindow above = edge_window(10e-12, 1e-9, 33.4e-12, twenty_eighty(), false);
  EXPECT_NEAR(above.max_step, 33.4e-12 / 50, 1e-18);
  EXPECT_EQ(above.ramp_segments, 40);
}

// The step never exceeds a fiftieth of the settling time, which a retry doubles
TEST(EdgeWindow, StepIsTheShorterOfTransitionAndSettlingTime) {
  EXPECT_NEAR(edge_window(10e-12, 0.4e-9, 0.5e-9, twenty_eighty(), true).max_step, 8e-12, 1e-18);
  EXPECT_NEAR(edge_window(10e-12, 0.8e-9, 0.5e-9, twenty_eighty(), true).max_step, 10e-12, 1e-18);
}

TEST(EdgeWindow, UnknownTransitionKeepsTheRampStep) {
  const EdgeWindow window = edge_window(10e-12, 1e-9, 0, twenty_eighty(), true);
  EXPECT_NEAR(window.max_step, 10e-12 / 0.6 / 50, 1e-18);
  EXPECT_EQ(window.ramp_segments, 1);
}

TEST(EdgeWindow, LongRampStepFollowsTheSettlingTime) {
  const EdgeWindow window = edge_window(1.5e-9, 100e-12, 60e-12, twenty_eighty(), false);
  EXPECT_NEAR(window.ramp, 2.5e-9, 1e-18);
  EXPECT_NEAR(window.max_step, 2e-12, 1e-18);
  EXPECT_EQ(window.ramp_segments, 1);
  EXPECT_NEAR(window.start, 20e-12, 1e-18);
  EXPECT_NEAR(window.stop, 20e-12 + 2.5e-9 + 300e-12 + 20e-12, 1e-18);
}

TEST(EdgeWindow, StepHasAFloor) {
  EXPECT_NEAR(edge_window(10e-12, 2.4e-12, 0, twenty_eighty(), true).max_step, 0.05e-12, 1e-20);
  EXPECT_NEAR(edge_window(10e-12, 2.6e-12, 0, twenty_eighty(), true).max_step, 0.052e-12, 1e-20);
}

TEST(EdgeWindow, BadExpectedTimesThrow) {
  EXPECT_ANY_THROW(edge_window(10e-12, 0, 0, twenty_eighty(), true));
  EXPECT_ANY_THROW(edge_window(10e-12, -1e-12, 0, twenty_eighty(), true));
  EXPECT_ANY_THROW(edge_window(10e-12, NAN, 0, twenty_eighty(), true));
  EXPECT_ANY_THROW(edge_window(10e-12, 1e-9, -1e-12, twenty_eighty(), true));
  EXPECT_ANY_THROW(edge_window(10e-12, 1e-9, NAN, twenty_eighty(), true));
  EXPECT_ANY_THROW(edge_window(0, 1e-9, 0, twenty_eighty(), true));
}

// ----------------------------------------------------------------------------
//  Input wave in pieces
// ----------------------------------------------------------------------------
TEST(InputWave, PiecesLieOnTheRamp) {
  EXPECT_EQ(input_wave("@vt0_a", 0, 1.8, 20e-12, 100e-12, 1e-9, 4),
            "alter @vt0_a[pwl] = [ 0 0 2e-11 0 4.5e-11 0.45 7e-11 0.9 9.5e-11 1.35 1.2e-10 1.8 1e-09 1.8 ]");
  EXPECT_EQ(input_wave("@vt0_a", 1.8, 0, 20e-12, 100e-12, 1e-9, 2),
            "alter @vt0_a[pwl] = [ 0 1.8 2e-11 1.8 7e-11 0.9 1.2e-10 0 1e-09 0 ]");
  EXPECT_EQ(input_wave("@vt0_a", 0, 1.8, 20e-12, 100e-12, 1e-9, 1), input_wave("@vt0_a", 0, 1.8, 20e-12, 100e-12, 1e-9));
  EXPECT_ANY_THROW(input_wave("@vt0_a", 0, 1.8, 20e-12, 100e-12, 1e-9, 0));
}

// ngspice cuts a command line at about 1000 characters and would hold the ramp at a middle level
TEST(InputWave, FortyPiecesFitAndALongerLineThrows) {
  const double ramp = 31.1788547e-12;
  EXPECT_LT(input_wave("@vt2_b", 1.8, 0, 20e-12, ramp, 8.15324161e-09, 40).size(), 1000u);
  EXPECT_THROW(input_wave("@vt2_b", 1.8, 0, 20e-12, ramp, 8.15324161e-09, 50), uftex::ngspice::SimulationError);
}

// ----------------------------------------------------------------------------
//  Expected times
// ----------------------------------------------------------------------------
TEST(Expected, CautiousTakesLongerSettlingAndShorterTransitions) {
  const Expected a{100e-12, 30e-12, 50e-12};
  const Expected b{200e-12, 40e-12, 20e-12};
  for (const Expected& both : {cautious(a, b), cautious(b, a)}) {
    EXPECT_EQ(both.settle, 200e-12);
    EXPECT_EQ(both.rise_input_output, 30e-12);
    EXPECT_EQ(both.fall_input_output, 20e-12);
  }
  EXPECT_EQ(cautious(a, Expected{}).rise_input_output, 0);
}

TEST(Expected, ScaledMovesEveryTime) {
  const Expected scaled = Expected{100e-12, 30e-12, 50e-12}.scaled(2);
  EXPECT_EQ(scaled.settle, 200e-12);
  EXPECT_EQ(scaled.rise_input_output, 60e-12);
  EXPECT_EQ(scaled.fall_input_output, 100e-12);
}
