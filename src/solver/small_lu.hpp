// ============================================================================
//  small_lu.hpp  Partial-pivoting LU of small dense matrices
// ============================================================================
#pragma once

#include <array>

namespace uftex::solver {

// LU with row pivoting of an n x n matrix, n from 1 to max_size, in the arithmetic of Eigen's
// PartialPivLU at those sizes (unblocked factorisation, one triangular panel), so a solution
// equals Eigen's to the last bit without its per-call overhead. A zero pivot is kept, as Eigen
// keeps it, and the solution then holds an infinity or NaN.
class SmallLu {
 public:
  static constexpr int max_size = 8;

  // `matrix` is column-major with n rows
  void compute(const double* matrix, int n);

  // x = A^-1 b; x may be b
  void solve(const double* b, double* x) const;

  int size() const { return size_; }

 private:
  int                                       size_ = 0;
  std::array<double, max_size * max_size>   lu_{};
  std::array<int, max_size>                 transpositions_{};
};

}  // namespace uftex::solver
