// ============================================================================
//  small_lu.cpp  Partial-pivoting LU of small dense matrices
// ============================================================================
#include "solver/small_lu.hpp"

#include "solver/circuit.hpp"

#include <cmath>
#include <string>

namespace uftex::solver {

void SmallLu::compute(const double* matrix, int n) {
  if (n < 1 || n > max_size) throw SolverError("LU: size " + std::to_string(n) + " is outside 1 to 8");
  size_ = n;
  double* lu = lu_.data();
  for (int k = 0; k < n * n; ++k) lu[k] = matrix[k];

  for (int k = 0; k < n; ++k) {
    // first row of the greatest magnitude at or below the diagonal
    int    pivot   = k;
    double biggest = std::abs(lu[k + k * n]);
    for (int row = k + 1; row < n; ++row)
      if (std::abs(lu[row + k * n]) > biggest) {
        biggest = std::abs(lu[row + k * n]);
        pivot   = row;
      }
    transpositions_[k] = pivot;

    if (biggest != 0) {
      if (pivot != k)
        for (int column = 0; column < n; ++column) std::swap(lu[k + column * n], lu[pivot + column * n]);
      for (int row = k + 1; row < n; ++row) lu[row + k * n] /= lu[k + k * n];
    }

    // rank-one update of the trailing block, column by column
    for (int column = k + 1; column < n; ++column)
      for (int row = k + 1; row < n; ++row) lu[row + column * n] -= lu[k + column * n] * lu[row + k * n];
  }
}

void SmallLu::solve(const double* b, double* x) const {
  const int     n  = size_;
  const double* lu = lu_.data();
  if (x != b)
    for (int k = 0; k < n; ++k) x[k] = b[k];

  for (int k = 0; k < n; ++k) std::swap(x[k], x[transpositions_[k]]);

  // unit lower, then upper, each column by column
  for (int column = 0; column < n; ++column)
    for (int row = column + 1; row < n; ++row) x[row] -= x[column] * lu[row + column * n];
  for (int column = n - 1; column >= 0; --column) {
    x[column] /= lu[column + column * n];
    for (int row = 0; row < column; ++row) x[row] -= x[column] * lu[row + column * n];
  }
}

}  // namespace uftex::solver
