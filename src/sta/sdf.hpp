// ============================================================================
//  sdf.hpp  IOPATH delays of an SDF file
// ============================================================================
#pragma once

#include "sta/path.hpp"

#include <string>
#include <vector>

namespace uftex::sta {

// Worst (max) value of each edge, and the step of the last printed digit
struct IoPath {
  std::string instance;
  std::string from_pin;
  std::string to_pin;
  double      rise = 0;
  double      fall = 0;
  double      step = 0;
};

// Every IOPATH of every CELL; unbalanced parentheses, an IOPATH without both edges or an
// unreadable value throw with the label
std::vector<IoPath> read_iopaths(const std::string& text, const std::string& label);

// The largest printed step among the IOPATHs
double printed_step(const std::vector<IoPath>& iopaths);

// Each cell arc of the path against its IOPATH at the arc's output edge, within the SDF's
// printed step; a missing IOPATH or a larger difference throws
void check_iopaths(const TimedPath& path, const std::vector<IoPath>& iopaths);

}  // namespace uftex::sta
