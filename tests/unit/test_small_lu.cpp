// ============================================================================
//  test_small_lu.cpp  Small LU against Eigen's PartialPivLU
// ============================================================================
#include "solver/circuit.hpp"
#include "solver/small_lu.hpp"

#include <Eigen/Dense>
#include <gtest/gtest.h>

#include <cmath>
#include <cstring>
#include <random>

using uftex::solver::SmallLu;
using uftex::solver::SolverError;

namespace {

// Eigen's solution and the small LU's, compared bit by bit so that NaNs and zero signs count
void expect_same_solution(const Eigen::MatrixXd& matrix, const Eigen::VectorXd& rhs) {
  const Eigen::PartialPivLU<Eigen::MatrixXd> reference(matrix);
  const Eigen::VectorXd                      expected = reference.solve(rhs);

  SmallLu lu;
  lu.compute(matrix.data(), static_cast<int>(matrix.rows()));
  Eigen::VectorXd solved(rhs.size());
  lu.solve(rhs.data(), solved.data());
  for (int k = 0; k < rhs.size(); ++k)
    EXPECT_EQ(std::memcmp(&solved[k], &expected[k], sizeof(double)), 0)
        << "size " << rhs.size() << " row " << k << ": " << solved[k] << " against " << expected[k];
}

}  // namespace

TEST(SmallLu, EqualsEigenToTheLastBitAtEverySize) {
  std::mt19937                           random(20250101);
  std::uniform_real_distribution<double> entry(-1.0, 1.0), scale(-15.0, -12.0);
  for (int n = 1; n <= SmallLu::max_size; ++n)
    for (int trial = 0; trial < 200; ++trial) {
      Eigen::MatrixXd matrix(n, n);
      Eigen::VectorXd rhs(n);
      for (int column = 0; column < n; ++column) {
        // columns of unequal magnitude, as charge slopes and conductances give them
        const double size = std::pow(10.0, scale(random));
        for (int row = 0; row < n; ++row) matrix(row, column) = size * entry(random);
      }
      for (int row = 0; row < n; ++row) rhs[row] = 1e-18 * entry(random);
      expect_same_solution(matrix, rhs);
    }
}

TEST(SmallLu, PivotsOnTheFirstOfEqualMagnitudesInBothOrders) {
  Eigen::MatrixXd matrix(3, 3);
  matrix << 1, 2, 3, -1, 5, 7, 0.5, 1, 9;
  expect_same_solution(matrix, Eigen::Vector3d(1, 2, 3));
  matrix << -1, 2, 3, 1, 5, 7, 0.5, 1, 9;
  expect_same_solution(matrix, Eigen::Vector3d(1, 2, 3));
  matrix << 0.5, 2, 3, 1, 5, 7, -1, 1, 9;
  expect_same_solution(matrix, Eigen::Vector3d(1, 2, 3));
}

TEST(SmallLu, SingularMatrixGivesANonFiniteSolution) {
  Eigen::MatrixXd matrix(2, 2);
  matrix << 1e-15, 2e-15, 2e-15, 4e-15;
  SmallLu lu;
  lu.compute(matrix.data(), 2);
  double x[2] = {1e-18, 1e-18};
  lu.solve(x, x);
  EXPECT_FALSE(std::isfinite(x[0]) && std::isfinite(x[1]));
  expect_same_solution(matrix, Eigen::Vector2d(1e-18, 1e-18));

  matrix << 0, 0, 0, 1;
  expect_same_solution(matrix, Eigen::Vector2d(1, 1));
}

TEST(SmallLu, SizeOutsideOneToEightFails) {
  const double matrix[81] = {1};
  SmallLu      lu;
  EXPECT_THROW(lu.compute(matrix, 0), SolverError);
  EXPECT_THROW(lu.compute(matrix, SmallLu::max_size + 1), SolverError);
  EXPECT_NO_THROW(lu.compute(matrix, 1));
}
