// ============================================================================
//  format.hpp  Fixed-point numbers for report tables
// ============================================================================
#pragma once

#include <string>

namespace uftex::report {

// value with the given number of decimals, and with its sign always written
std::string fixed(double value, int digits);
std::string signed_fixed(double value, int digits);

}  // namespace uftex::report
