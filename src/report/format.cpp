// ============================================================================
//  format.cpp  Fixed-point numbers for report tables
// ============================================================================
#include "report/format.hpp"

#include <cstdio>

namespace uftex::report {

std::string fixed(double value, int digits) {
  char buffer[48];
  std::snprintf(buffer, sizeof buffer, "%.*f", digits, value);
  return buffer;
}

std::string signed_fixed(double value, int digits) {
  char buffer[48];
  std::snprintf(buffer, sizeof buffer, "%+.*f", digits, value);
  return buffer;
}

}  // namespace uftex::report
