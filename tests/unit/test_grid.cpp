// ============================================================================
//  test_grid.cpp  Grid refinement of characterisation
// ============================================================================
#include "char/job.hpp"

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
